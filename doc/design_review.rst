Design review
=============

The design review of the plan raised 35 findings. Findings 1 to 11 came from
the first review of the whole plan, 12 to 16 from later reads of changes to it,
17 and 18 from a study of the LNTA output node in ngspice, and 19 to 22 from
reviews of the revised LNTA section. Findings 23 and 24 came from a proxy of
the block, an ideal transconductor with the extracted tgate cells and
``mimarray_c0``. Findings 25 to 29 came from a review after the LNTA and the
block were built at schematic level, 30 to 34 from a review of the revised
LNTA section, and 35 from a feasibility study of its common-mode feedback. The plan carries a fix for each. The table gives, for each
finding, the case that fails without the fix, its severity, the fix as the
project carries it, and the test or run that covers it. Where the part is not
built yet, the last column says so and names its row in ``signoff/pending``.

The severity is judged from the failing case:

* **high**: a block that misses the specification could pass sign-off, or a
  block that passes would fail on silicon;
* **medium**: a sound block would fail a row or a check, or a figure reads wrong
  in a way that a run shows;
* **low**: a budget or a bookkeeping rule that fails loudly and costs no row.

.. list-table::
   :header-rows: 1
   :widths: 3 14 26 7 25 25

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - 1
     - The planted guard-ring fault could not be caught
     - The patch deletes the ring around the whole LNTA, but every LNTA
       transistor still sits within 5 µm of the ring of its own ``ccpair`` or
       ``mirror``, so a check for some ring near each device passes. One ring
       of one tap type cannot guard the n and p transistors of a ``tgate``.
     - high
     - The guard-ring check compares the GDS with a list of required rings
       that is written apart from the generators. Mixed primitives get one
       ring per device type. The patch deletes the ring around the LNTA input
       pair, and the check must name it.
     - One ring per device type is built: the ``tgate`` generator draws a
       p-tap ring to ``vss`` around the n row and an n-tap ring to ``vdd``
       around the p row.
       ``tests/test_tgate.py::test_rings_enclose_their_devices`` checks this on
       ``tgate_np``. The ``mirror`` and ``ccpair`` cells hold one device type
       each, inside one ring of their own (``tests/test_mirror.py`` and
       ``tests/test_ccpair.py::test_ring_is_the_body``). The check, its list
       and the fault are not built yet (``fault:delete_guard_ring``).
   * - 2
     - Faults would be judged on a stale build
     - ``signoff`` copies the project with its existing build, so a patch to a
       schematic or a generator is judged on the old GDS and netlists and the
       fault is never planted. ``make signoff`` as the build step would start
       a whole sign-off inside each fault.
     - medium
     - ``make views`` builds every GDS and netlist and nothing else,
       ``make signoff`` depends on it, and every ``[[fault]]`` has
       ``build = "make views"``.
     - The ``Makefile`` targets are built: ``views`` builds only views, and
       ``signoff`` depends on it. The faults ``drop_unit_cap_path_b`` and
       ``swap_path_phases`` have ``build = "make views"``, and ``signoff run``
       at commit e02a91c reports both caught on the rebuilt schematic. The
       guard-ring fault has no entry yet (``fault:delete_guard_ring``).
   * - 3
     - Mid-rail switches stop conducting at 1.62 V and -40 °C
     - A transmission gate at vdd/2 has 10.2 kΩ at tt and 379 kΩ at ss,
       1.62 V, -40 °C, a point that no corner covered. A reset sized at the
       cold sf corner leaves about 80% of the previous sample there, which puts
       the gain error near +5 dB.
     - high
     - The corners include ss and fs at 1.62 V and -40 °C. The block's switches are
       n-only and pass nodes near 0.5 V. The reset gets 10 ns and must leave at
       most 0.1% of the previous sample, so 2·Ron·C0 is at most 1.45 ns.
     - The corners are in ``signoff/salve.limits.toml``. ``doc/switch.md``
       gives Ron of every switch at 0.5 V and vdd/2 at the six corners
       (``make characterize`` at commit d0a80ef). ``tgate_n25`` reads at most
       128 Ω, under the 145 Ω of the reset. The reset residue of the block is
       not measured yet (``cell:cs_filter``, ``salve:spec:gain_error``).
   * - 4
     - The input coupling network corrupts the measured rejection
     - ngspice starts from the operating point at the t = 0 value of the
       input, so a tone that starts at its peak leaves a decaying step behind
       the coupling capacitor. With the budgeted leak the 150 MHz rejection
       reads 33.9 dB instead of 40.5 dB, and differently in the two paths.
     - medium
     - Every tone starts at a zero crossing before the first measured window,
       and the 90° run is a quarter-period start delay. An ideal-netlist case
       with the coupling network must give more than 60 dB.
     - Built in the benches (``salve/benches/``): each tone is a sine with no
       phase and a start delay, the second run of a pair starts a quarter
       period later, and every measured window starts at least one 40 ns cycle
       after its tone. ``tests/test_benches.py::test_timing_of_every_run``
       checks this for every run of ``gain``, ``rejection``, ``match`` and the
       response sweep, and ``test_rejection_above_60_db[coupled]`` runs the
       ideal netlist with its coupling network. On the block's schematic,
       with junctions, the ``rejection`` bench reads at least 37.8 dB
       (150 MHz, sf, 1.62 V, 125 °C) in ``signoff run`` at commit f9f3c66,
       with both paths within 0.07 dB of each other at every corner
       (``doc/cs_filter.md``). The
       extracted block is not measured yet (``salve:spec:rejection_150mhz``).
   * - 5
     - The ideal-netlist checks sat at zero
     - With equal paths and no load the expected mismatch is 0% and the gain
       error about 0 dB, so an inverted ratio, a factor of 200 in place of
       100, or 10·log10 in place of 20·log10 reads the same zero. The 100 fF
       load alone costs 0.086 dB, so a 0.05 dB tolerance also failed a correct
       bench.
     - high
     - Path B of the ideal netlist has 0.9 times the C0 of path A, so the
       mismatch must read -10.0%. A case with 1 pF of output load must give
       the hand value of about -0.83 dB within 0.02 dB. The sample at the
       chosen input phase must equal the two-phase magnitude.
     - Built: ``tests/cases/ideal_cs_filter.spice`` has 5 pF in path A and
       4.5 pF in path B. ``tests/test_benches.py`` holds the mismatch to the
       hand value (-10.0% without load, -9.90% with the bench's 100 fF per
       side), the gain error with 1 pF per side to the charge-sharing hand
       value of -0.83 dB within 0.02 dB, and the sample at the chosen phase to
       the two-phase magnitude within 0.1%
       (``test_sample_at_the_chosen_phase_is_the_magnitude``). These cases
       run through the block's own timing, with the 50 ps phase gap, since the
       ideal netlist holds the LNTA output nodes and the eight commutators of
       the block.
   * - 6
     - CI did not fit 60 minutes on two cores
     - The budget summed to 115 CPU-minutes with perfect use of two cores
       while install and tests run alone, path B's second sample fell after the
       end of the transient, and the faults' rebuilds were not counted: about
       74 minutes on two cores.
     - medium
     - The benches are split along the rows (``gain``, ``rejection``,
       ``match``), the stretch rows run at tt only, every transient ends at
       least 5 ns after its last sample, and each issue that adds a bench
       measures its CPU time and the wall time of CI.
     - The three benches exist and run only against the ideal netlist so far:
       1.4 s, 4.1 s and 0.6 s of CPU for ``gain``, ``rejection`` and ``match``
       at commit 7620d15 (``doc/transfer.md``). Every transient ends 5 ns
       after its last sample
       (``tests/test_benches.py::test_timing_of_every_run``). The benches'
       time on the extracted block is not measured yet (``cell:cs_filter``).
       ``.ci/run`` on a clean clone with an empty HOME took 58 s of wall time
       and 68 s of CPU on eight cores at commit 1e17817.
   * - 7
     - The lock did not allow range rows
     - ``make characterize`` finds a miss at a point of the range outside the
       corners, but the locked pending list lets the project add only
       ``tool:`` rows, so listing the miss fails the lock.
     - low
     - The locked pending list holds ``range:*``.
     - ``range:*`` is in ``signoff/pending``, and ``signoff lock`` passed with
       it at commit 1e17817.
   * - 8
     - Path mismatch was measured only where its corner term vanishes
     - The 40 mismatch samples run at tt only, where the reset residue is
       negligible. At a cold, low-supply corner the residue makes the path
       mismatch about 45 times more sensitive to switch mismatch, and nothing
       measured it.
     - high
     - The row ``path_mismatch_nominal`` holds the mismatch within ±1% at every
       corner without mismatch, ``make characterize`` runs the 40 samples at
       ss, 1.62 V, -40 °C too, and the dropped-capacitor fault fails
       ``spec:path_mismatch_nominal``.
     - On the block's schematic, with junctions, ``signoff run`` at commit
       f9f3c66 reads -0.020% to -0.001% at the six corners, and mean ± 3σ of
       -0.77% to +0.71% over the 40 samples at tt. At commit e02a91c the
       fault ``drop_unit_cap_path_b`` turned path_mismatch_nominal/schematic
       into -9.6% to -9.7%, and it is still caught at commit f9f3c66. The 40 samples at ss, 1.62 V, -40 °C
       are not run yet (``range:grid``), and the extracted block is not
       measured (``salve:spec:path_mismatch_nominal``).
   * - 9
     - The capacitor array area was underestimated
     - Twenty active 16 µm units need a ring of dummies, at least 42 units and
       about 13,000 µm² with spacing, against 8,000 µm² in the plan.
     - low
     - The array area is taken from the generator, which keeps the kit's capm
       rules. The C0 array measures 19,609 µm², which raises the block
       estimate to about 36,600 µm², still under the 50,000 µm² of the
       specification.
     - The C0 array ``mimarray_c0`` is drawn by the generator and signed off
       as a cell. Its area and the block budget redone with it are in
       ``doc/mimarray.md``, from ``make characterize`` and the
       ``mimarray_c0.area_um2`` figure of ``signoff run``. The block's own area
       is not measured yet (``salve:spec:area``).
   * - 10
     - Part of the gate-drive current bypassed the supply row
     - Ideal phase sources drove the switch gates directly, so their current
       (about 0.1 mA with large reset switches) never reached
       ``supply_current``.
     - medium
     - Each phase input drives only a small buffer, and every switch gate is
       charged from ``vdd``.
     - Built in the switch: ``en`` drives only inv0 of each ``tgate``, and
       every gate driver is powered from the cell's ``vdd``
       (``xschem/tgate_*.sch``, matched by LVS of the four cells in
       ``signoff run``). The block's supply current is not measured yet
       (``salve:spec:supply_current``).
   * - 11
     - Break before make must hold at the gates
     - The inverter that makes the complementary gate drive adds its delay to
       one gate only, largest at the slow cold corner, so a 50 ps gap at the
       phase inputs can close at the switch gates and short a path's plates
       through the commutator.
     - high
     - The gap is held at the switch gates at every corner. A schematic-level
       bench of the drivers prints the smallest gap, and the input gap is set
       from it.
     - The drivers bench (``salve/benches/drivers.py``) reads the gaps at the
       commutator gates of the block's schematic. With no gap at the phase
       inputs the gates overlap by up to 12.4 ps (ss, 1.62 V, -40 °C), so
       ``salve/waveform.py`` sets a 50 ps gap centred on the ideal edges,
       which leaves at least 37.8 ps at every corner.
       ``tests/test_cs_filter_drivers.py`` holds every gap above zero at the
       six corners in CI, and ``tests/test_drivers_bench.py`` checks the
       bench on the ideal netlist with known delays. The extracted block is
       not measured (``cell:cs_filter``).
   * - 12
     - Gm is read too low at 10 MHz
     - The ``gain`` bench reads Gm through the readout switches while C0 shunts
       the plates. With about 500 Ω of readout switch and 10 pF per plate the
       current is 0.45 dB low at 10 MHz, and the input high-pass corner takes
       about 0.15 dB more. ``gain_error_db`` then reads 0.6 dB high, and a true
       error of -1.4 dB passes as -0.8 dB.
     - high
     - The bench adds the current into C0 to each output current and divides
       out the coupling network's high-pass factor (as corrected by finding
       15). Its test recovers the ideal netlist's Gm within 0.1%.
     - Built in the ``gain`` bench (``salve/benches/core.py``,
       ``transconductance``) and held by
       ``tests/test_benches.py::test_gm_recovered_through_readout_and_coupling``,
       with the corrections of finding 15. On the block's schematic, with
       junctions, the gain error reads -0.51 dB to -0.62 dB at the six corners
       in ``signoff run`` at commit f9f3c66. The extracted block is not
       measured
       (``salve:spec:gain_error``). The size of the error is worked out below.
   * - 13
     - A plain cascode cannot give both the rout and the Cp of the budget
     - The n-side cascode sink at 0.5 V, 0.55 mA, ss, 1.62 V, 125 °C, swept over
       360 sizings, reaches at most 10 kΩ within 15 fF and 114 kΩ at 83 fF.
       rout = 87 kΩ with Cp = 118 fF gives a leak of 94 ns, so 27.4 dB at
       150 MHz against the 30 dB row. rout read at DC was about twice the
       parallel resistance 1/Re(Y) at 200 MHz.
     - high
     - The LNTA is held to the leak time constant itself, at least 250 ns at
       every corner from Cp and the output conductance at 200 MHz (see
       finding 17), with Gm, C0 (5 pF to 10 pF) and gain-boosted cascodes as
       the levers and Gm/C0·\|H\| at least 2.
     - Built on the schematic: the LNTA bleeds most of its input current
       under the p cascode, so only about 50 µA flows through the output node,
       and C0 stays at 5 pF. ``signoff run`` judges the rows ``lnta_*`` of
       ``signoff/salve.toml`` on the schematic at the six corners
       (``doc/lnta.md``). With junctions, at commit f9f3c66, ``lnta_leak``
       reads 260 ns to 371 ns and ``lnta_block_gain`` 2.74 to 4.63. The
       extracted cell is not built yet
       (``salve:spec:lnta_leak``).
   * - 14
     - The CMFB is never closed in a bench
     - The ``lnta`` bench holds both outputs at ``vcm``, so the common-mode
       error reads 0 mV for any CMFB, even an open or oscillating one. In the
       block C0 floats between the plates, and in the break-before-make gap each
       output sees only Cp.
     - high
     - The bench adds a run with the outputs free, loaded by a floating C0 and
       its plate parasitics, and prints the common-mode error and the CMFB
       phase margin with that load and with Cp alone.
     - Built: the ``lnta`` bench runs the outputs free on the C0 array and
       its extracted wiring, and breaks the loop at ``cmfb`` for Middlebrook's
       double injection with that load and with 10 fF alone.
       ``tests/test_lnta_bench.py::test_cmfb_margin`` and
       ``test_two_pole_margin_by_hand`` hold the margin against hand values on
       the ideal netlist. The free outputs also have the reset path of the
       block (finding 28). ``signoff run`` judges the rows ``lnta_*`` of
       ``signoff/salve.toml`` on the schematic at the six corners
       (``doc/lnta.md``): at commit f9f3c66 ``lnta_cm_error`` reads -17.3 mV
       to 23.2 mV and ``lnta_cmfb_margin`` 48.7° to 60.5°.
   * - 15
     - The Gm correction of finding 12 is short by a factor of 2
     - The current into C0 from one plate is jωC0·(v1 - v2) = 2jωC0·v1. With
       jωC0·v1 added, 0.30 dB remains at 10 MHz with 500 Ω, and 0.66 dB with
       765 Ω. Dividing by v(gate)/v(in) would also remove the divider of the
       coupling capacitor and the gate (0.8 dB with 2 pF and 193 fF), a real
       loss at 200 MHz.
     - high
     - Add jωC0·(v(plate 1) - v(plate 2)) to each output current and divide
       out only the high-pass factor. The test runs readout resistors of 300 Ω
       and 800 Ω with a 0.2 pF gate load.
     - Built: the bench adds jωC0·(v(pa1) - v(pa2)) and divides by the gate
       ratio at 10 MHz over the same ratio at 200 MHz, which removes the
       high-pass factor and keeps the divider.
       ``tests/test_benches.py::test_gm_recovered_through_readout_and_coupling``
       recovers 2 mS·2/2.2 within 0.1% with 300 Ω and 800 Ω readout resistors,
       the coupling network and 0.2 pF of gate load, and
       ``test_uncorrected_gm_would_read_low`` shows that the 800 Ω case reads
       more than 0.5 dB low without the correction. The block's gain error in
       ``signoff run`` at commit f9f3c66 is -0.51 dB to -0.62 dB with
       junctions, and its figures are in ``doc/cs_filter.md``.
   * - 16
     - Cp carries a sample into the other path and biases the match bench
     - At each hand-over the LNTA nodes add -Cp/(2·C0) of the finished path's
       sample to the next. A ``match`` bench whose tone starts between the
       tone-free windows and the measured ones gives this term to one path
       only: +0.25% at 25 fF and +1.2% at 118 fF. That fails the 1% row with no
       real mismatch, and would hide a real mismatch of the other sign.
     - high
     - Every measured window starts at least one 40 ns cycle after its tone,
       and an ideal-netlist case with equal C0 and 50 fF on each LNTA output
       must read the mismatch within 0.02% of zero.
     - Built: every measured window of the ``match`` bench starts at least
       one cycle after its tone
       (``tests/test_benches.py::test_timing_of_every_run[match]``). The ideal
       netlist now has LNTA output nodes, and with equal C0 and 50 fF on each
       of them the ``match`` bench reads the mismatch within 0.02% of zero
       (``test_equal_paths_match_with_50ff_on_the_lnta_outputs``), where a
       plan that measures the windows next to the tone's start reads about
       -0.47% (``test_hand_over_from_a_quiet_window_reads_as_mismatch``, hand
       value 0.5% in size). On the block's schematic the nominal mismatch is
       within ±0.021% at the six corners (``signoff run`` at commit f9f3c66).
   * - 17
     - rout read as Re(1/Y) falls as the real output resistance rises
     - With Y = G + jωC, Re(1/Y) = G/(G² + ω²C²) is a series value that can
       never exceed 1/(2ωC). A regulated-cascode half circuit at sf, 1.62 V,
       125 °C with its output at 0.45 V has G = 4.54 µS and C = 17.6 fF at
       200 MHz, which is a parallel rout of 220 kΩ and a leak of 376 ns at
       5 pF. Its Re(1/Y) reads 8.9 kΩ, and a leak built on it reads 74 ns. A
       good LNTA fails its target, and a better one reads worse.
     - medium
     - The ``lnta`` bench prints ``gout_us`` = Re(Y) and ``cout_ff`` = Im(Y)/ω
       of each side at 200 MHz, and the leak uses the conductance,
       tau = C0/(Cp/(Tc/2) + gout/2). A test holds both figures against a
       netlist of known R and C in parallel, with unequal values on the two
       sides.
     - Built: ``tests/test_lnta_bench.py::test_base_figures`` reads
       300 kΩ with 15 fF and 200 kΩ with 20 fF in both orders within 1%, and
       ``test_readings_that_the_hand_values_refuse`` shows that Re(1/Y), a
       one-sided reading or the smaller side would miss by more than 1%. The
       ``lnta_leak`` row uses the conductance.
   * - 18
     - A gain-boosted cascode can leak less at 200 MHz and still ring at its
       harmonics
     - The booster of a regulated n cascode has its pole between 80 MHz and
       225 MHz, so the output conductance is near zero or slightly negative at
       200 MHz (-0.3 µS to -1.1 µS at four corners) and clearly negative at
       600 MHz, where its parallel resistance is about -41 kΩ to -144 kΩ. The
       output node carries a 200 MHz square wave, so a booster that looks best
       at 200 MHz can peak or oscillate in the block, and a leak that counts
       the negative conductance as gain flatters it. Driven straight from the
       sense node, the cascode also falls into triode at every corner for
       outputs of 0.6 V and below.
     - high
     - The leak counts a negative conductance as zero, and the bench prints the
       output conductance at 600 MHz too. The booster's sense node is held
       about 0.2 V above ground by a level shift. Every local loop of the LNTA
       (the CMFB and any booster) must show a phase margin of at least 45° with
       the output loaded by Cp alone and by C0 (``cmfb_margin_deg``,
       ``boost_margin_deg``), and the block transient must show no growing
       oscillation.
     - Partly built: the LNTA has no booster, so its only local loop is the
       CMFB, held by ``lnta_cmfb_margin`` with both loads. The bench prints
       ``gout600_us`` (1.25 µS to 11.1 µS at commit f9f3c66, never negative)
       and
       ``tests/test_lnta_bench.py::test_negative_conductance_counts_as_zero_in_the_leak``
       holds the leak with a negative conductance. The block transient is not
       built (``cell:cs_filter``).
   * - 19
     - The study's Gm is the gm of one device, twice the plan's Gm
     - The plan defines Gm = (I(outp) - I(outn))/(2·vid), and each input device
       of the pseudo-differential pair sees ±vid/2, so Gm is half the gm of one
       device. The study quoted the device gm of a 40/0.5 µm pfet at 0.2 mA
       (1.10 mS at 125 °C, and 1.18 mS to 1.22 mS over the five processes at
       1.62 V, 125 °C in a second ngspice run). By the plan's definition that
       is a Gm of 0.55 mS to 0.6 mS, under the 1 mS floor, and the block gain
       Gm/C0·\|H\| at 5 pF is 1.4 to 1.5 instead of 2.
     - medium
     - The plan states that Gm is half the device gm and gives the input sizes
       that reach 2 mS per device at 125 °C (160/0.5 µm at 0.2 mA, or
       80/0.5 µm at 0.29 mA). The ideal-netlist test of the ``lnta`` bench
       drives each ideal VCCS from its own half of vid. A follow-up of the
       study met a Gm of at least 1.05 mS, flatness within 0.02 dB and a leak of
       at least 300 ns at 5 pF together at all six corners, with ideal bias, a
       160/0.5 µm input at 0.22 mA per side and a regulated n cascode.
     - The ``gain`` bench reads Gm by the plan's definition, and
       ``tests/test_benches.py::test_gain_reads_gm_c0_and_current`` holds it at
       2 mS within 0.1% on the ideal netlist. That netlist has one current
       source per path that drives Gm·v(gp, gn) between the plates, so it does
       not check the half of vid that each input device sees. The input pair
       of the plan's size is drawn as ``ccpair_p160`` (160/0.5 µm per side).
       On its extracted netlist at 0.22 mA per side, the gm of one device is
       2.167 mS to 3.053 mS over the six corners, so Gm is at least 1.08 mS
       (``make characterize`` at commit 78c4746, ``doc/matched.md``). The LNTA,
       its bench and their ideal netlist with one VCCS per half of vid are
       built: ``tests/test_lnta_bench.py::test_base_figures`` reads 1 mS times
       the coupling divider within 1%, and ``lnta_gm`` reads 1.219 mS to
       1.605 mS on the schematic at the six corners (``signoff run`` at commit
       f9f3c66).
   * - 20
     - One output driven with the other held reads the CMFB into the leak
     - Driving ``outp`` with ``outn`` held reads (Y_dm + Y_cm)/2, but the signal
       on the outputs is differential and the leak sees only the differential
       mode. A behavioural model of the study's half circuit (4.545 µS and
       17.6 fF per side) with a 27 µS CMFB reads 10.36 µS and 15.75 fF one-sided,
       so the leak reads 323 ns against a true 376 ns. With 50 kΩ of resistive
       common-mode sensing per side and no CMFB it reads 14.5 µS and 273 ns, a
       pass, where the true differential values are 24.5 µS and 214 ns, a fail.
     - medium
     - The bench drives ``outp`` and ``outn`` with equal and opposite AC sources
       and reports the differential-mode admittance (Y11 - Y12) of each side.
       The common-mode admittance is read only for the CMFB.
     - Built: the ``lnta`` bench drives the outputs with +1 and -1.
       ``tests/test_lnta_bench.py::test_base_figures`` and
       ``test_margin_case_keeps_the_common_mode_out_of_gout`` read the
       differential value with a 40 µS common-mode-only conductance and a
       100 kΩ resistor between the outputs, and
       ``test_readings_that_the_hand_values_refuse`` shows that a one-sided
       reading misses.
   * - 21
     - A common-mode shift of the held outputs fights the CMFB
     - Holding both outputs at ``vcm`` + 50 mV gives the CMFB an error it
       cannot remove. A CMFB that holds 5 mV against a 10% current error
       between the p and n sides (4 µA/mV) then asks 200 µA of the sinks, their
       whole bias, so the sink or the CMFB amplifier rails. The largest
       ``gout_us`` over ``vcm`` ± 50 mV picks that railed state and pushes the
       design toward a weaker CMFB.
     - medium
     - The ±50 mV states are differential offsets between the outputs with
       their common mode held at ``vcm``, as the signal moves them in the
       block.
     - Built: the bench offsets the outputs by ±25 mV each about their common
       mode, which the CMFB sets (finding 33).
       ``tests/test_lnta_bench.py::test_worst_dc_state`` picks the worst of the
       three states in every order.
   * - 22
     - The LNTA targets at their limits use up the gain-error row
     - At a corner where Gm droops by the allowed 0.5 dB at 200 MHz and the leak
       sits at 250 ns, the losses add to 0.5 + 0.345 + 0.086 (100 fF load) +
       0.024 (hand-over at 27.6 fF) = 0.955 dB. That leaves 0.045 dB of the
       1 dB row for the plate parasitics, which take about 0.043 dB at 50 fF per
       plate, and for charge injection.
     - medium
     - The budget gains a gain-error line, and ``gm_flatness_db`` is held within
       ±0.3 dB, so the listed losses total at most 0.91 dB. Finding 23 narrows
       the flatness to ±0.2 dB.
     - Partly built: ``tests/test_benches.py::test_gain_error_with_the_bench_load``
       holds the load term on the ideal netlist with 100 fF per side within
       0.02 dB of the hand value (-0.0903 dB against -0.0864 dB for path A in
       ``doc/transfer.md``). ``lnta_gm_flatness`` holds ±0.2 dB on the LNTA's
       schematic, and with junctions it misses at three corners (-0.124 dB to
       -0.249 dB at commit f9f3c66, ``salve:spec:lnta_gm_flatness/schematic``).
       The sum of the terms is measured only on the block: -0.51 dB to
       -0.62 dB at schematic level (``doc/cs_filter.md``). The extracted block
       is not built (``salve:spec:gain_error``, ``cell:cs_filter``).
   * - 23
     - The gain-error budget leaves out the wiring between the plates
     - A proxy of the block with an ideal 2 mS transconductor, the extracted
       tgate cells and the extracted ``mimarray_c0`` reads a gain error of
       -0.47 dB at tt in the ``gain`` bench. The bench divides by the sum of
       the MIM units, so the 82 fF of extracted wiring between the plates reads
       as -0.14 dB, a term that the budget of finding 22 left out. With the
       LNTA's droop at ±0.3 dB and its leak at 250 ns the terms reach about
       1.05 dB, over the 1 dB row.
     - medium
     - The gain-error line of the budget lists the wiring term and the proxy's
       figure, and ``gm_flatness_db`` is held within ±0.2 dB, so the listed
       terms total at most 0.95 dB.
     - The ``gain`` bench counts only the MIM units between the plates as C0,
       so it reads the wiring as a loss.
       ``tests/test_benches.py::test_capacitors_found_through_the_hierarchy``
       checks that the wiring capacitors between the plates of
       ``tests/cases/cs_filter_mim_units.spice`` stay out of C0, and
       ``test_c0_of_mim_units_as_ngspice_evaluates_them`` holds the C0 of the
       MIM units to the kit's area term within 0.1%. The proxy is not in the
       repository. The block's gain error at schematic level, with junctions,
       is -0.51 dB to -0.62 dB (``signoff run`` at commit f9f3c66), and the
       extracted block is not built (``salve:spec:gain_error``,
       ``cell:cs_filter``). The flatness term of the budget already fails with
       the extracted ``ccpair_p160`` and ``mirror_nb``, with which the LNTA's
       ``gm_flatness_db`` misses ±0.2 dB at every corner
       (``salve:spec:lnta_gm_flatness``).
   * - 24
     - The benches on the extracted block cost twice the CI budget
     - On the same proxy (180 transistors, 3,357 resistors and 1,165
       capacitors) at tt on one ngspice thread, ``gain`` took 115 s,
       ``rejection`` 472 s and ``match`` 84 s. One CI run at six corners with 40
       mismatch samples then needs about 123 minutes of bench CPU against the 55
       of the plan, before the real LNTA is added, so CI on two cores would run
       past its 60 minutes.
     - medium
     - The benches use ``.option klu`` (55 s in place of 84 s for the proxy's
       ``match``) and the largest maximum step that keeps the ideal netlist's
       agreement with the H(f) model within its tested tolerance. The block's
       issue measures each bench on the extracted block and holds CI to its
       share. No corner, sample or limit is dropped to save time.
     - Not done yet: no bench in ``salve/benches/`` sets ``.option klu``, and the
       maximum step is still the fixed 20 ps of ``MAX_STEP`` in
       ``salve/benches/core.py``, with no test that chooses it. On the ideal
       netlist the benches took 1.4 s, 4.1 s and 0.6 s of CPU for ``gain``,
       ``rejection`` and ``match`` at commit 7620d15 (``doc/transfer.md``). On
       the block's schematic in ``signoff run`` at commit f9f3c66 they took
       36.6 s, 121 s and 19.4 s of ngspice CPU at tt. Their time on the
       extracted block is not measured (``cell:cs_filter``). The proxy and its
       timing runs are not in the repository.
   * - 25
     - The schematic benches simulate no junction capacitance
     - The schematic-only cells were netlisted in xschem's LVS form, which
       carries no source or drain areas, so every schematic figure of the LNTA
       and the block left out the drain junctions. In the kit's simulation
       form, with the symbols' single-finger estimate on every finger, the
       ``lnta`` bench read ``gm_flatness_db`` of -0.21 dB to -0.43 dB at the
       six corners and ``leak_ns`` of 243 ns at sf, 1.62 V, 125 °C. Magic
       extracts 22.4 µm² of drain on each side of ``ccpair_p160``, where 32
       single fingers estimate 46.4 µm².
     - high
     - ``lnta`` and ``cs_filter``, with the child cells that xschem writes into
       their netlists, are netlisted in the kit's simulation form, and every
       finger of a row that shares its diffusion carries its share of the
       kit symbol's estimate for the whole row. The fingers stay separate
       transistors of the finger's width, because Magic extracts each finger
       as a device of its own and the kit's models take the width terms of
       their corner threshold shift and mismatch from W. Drawn as one device
       with nf = 4, the CMFB sink read a threshold 8.8 mV lower at fs,
       1.62 V, -40 °C and moved the LNTA's common-mode error from +10 mV to
       -190 mV. LVS keeps the LVS form.
     - Built. ``tests/test_junctions.py::test_every_simulated_transistor_has_junctions``
       reads the netlist that ``signoff`` hands a schematic bench and finds
       ad, as, pd and ps on every transistor of every subcircuit,
       ``test_every_row_of_fingers_carries_its_estimate`` sums each row's
       estimate, and ``test_pair_drain_area_matches_the_extraction`` holds the
       pair's 23.2 µm² against Magic's 22.4 µm² within 10%. The first
       transistor-level LNTA read ``gm_flatness_db`` of -0.124 dB to
       -0.249 dB in that form (``signoff run`` at commit f9f3c66). The
       reworked LNTA has a p cascode of 6 × 3/0.25 µm per side on the folding
       node, and in ``signoff run`` at commit 58b65f2 it reads
       ``gm_flatness_db`` of -0.066 dB to -0.149 dB and ``leak_ns`` of 297 ns
       to 424 ns at the six corners (``lnta_gm_flatness``, ``lnta_leak``).
       The block meets every row at schematic level in the same run, with a
       gain error of -0.46 dB to -0.52 dB and at least 38.4 dB of rejection
       at 150 MHz (``doc/cs_filter.md``).
   * - 26
     - The CMFB margin is read 360° off across a sharp feature of the loop
     - The margin unwrapped the phase of the return ratio from 100 kHz. At
       ss, 1.62 V, -40 °C and fs, 1.62 V, -40 °C the loop with Cp alone has a
       sharp feature near 7 MHz to 8 MHz, the unwrap landed 360° off, that
       load's margin read about 410°, and the bench printed the margin of the
       C0 load. The true margins with Cp alone were 48.9° to 52.8°, so a loop
       that lost its margin there would have passed.
     - medium
     - The margin is read from the phase at each fall of \|T\| through 1,
       folded into -360° to 0°, and the loop check fails only where \|T\|
       never crosses 1.
     - Built. ``tests/test_lnta_bench.py::test_margin_across_a_sharp_feature``
       reads a two-pole loop with a phase dip of 270° within one step below
       its crossing at its hand margin of 52.6° within 1°, where an unwrap
       from the lowest frequency reads 412.6°.
       ``test_loop_with_real_part_below_one_is_read``,
       ``test_rising_then_falling_loop_is_read_at_the_fall`` and
       ``test_positive_feedback_reads_a_negative_margin`` hold the other
       cases. In ``signoff run`` at commit 58b65f2 ``lnta_cmfb_margin``
       reads 58.9° to 67.8° at the six corners and ``lnta_cmfb_slow_margin``
       68.8° to 76.2°.
   * - 27
     - The LNTA's common mode leaves its range under mismatch, and the block's
       gain collapses at the cold corner
     - The output current of each side is the difference of about 0.33 mA
       from the input device and about 0.33 mA into the bleeder and the sinks,
       so their mismatch lands on the 51 µA at the output, while the CMFB
       sinks carry 16 µA. Over 40 samples ``cm_error_mv`` missed ±50 mV in 36
       samples at tt, and at ss, 1.62 V, -40 °C the block's outputs rose far
       enough in 6 of 40 samples to turn the n-only commutators off.
     - high
     - The LNTA rework gives the CMFB the authority to absorb the common-mode
       current of every sample. ``cm_error_mv`` is a target on each of 40
       samples at ss, 1.62 V, -40 °C and ss, 1.62 V, 125 °C, and the
       characterisation runs the block's 40 samples at both cold corners.
     - Built. The slow CMFB path absorbs the common-mode current, and
       ``lnta_cm`` runs the free deck and the loops on 40 samples at each ss
       corner. In ``signoff run`` at commit 58b65f2
       ``lnta_cm_error_mismatch`` reads -15.9 mV to +23.1 mV at ss, 1.62 V,
       -40 °C and -16.9 mV to +23.2 mV at ss, 1.62 V, 125 °C, and
       ``path_mismatch`` spans -0.27% to +0.30% (mean ± 3σ) at tt.
       ``make characterize`` at commit 58b65f2 runs the block's ``match``
       bench on 40 samples at ss, 1.62 V, -40 °C and fs, 1.62 V, -40 °C
       (``salve/characterize/sampled.py``): ``path_mismatch_pct`` spans
       -0.32% to +0.33% and -0.26% to +0.27% (mean ± 3σ), and no sample's
       gain lies more than 0.67 dB under the nominal gain. No row judges
       those two points, so they are read from the report
       (``doc/cs_filter.md``).
   * - 28
     - The ``lnta`` bench stops on mismatch samples that the block would run
     - The decks with the outputs free found their operating point with no
       path between ``outp`` and ``outn``, although the block resets the
       plates across them every 40 ns. A sample's differential offset current
       pushed the outputs up to 1.1 V apart, and the loop check refused 4 of 40
       samples at tt, 13 at ss, 1.62 V, -40 °C and 7 at ff, 1.98 V, -40 °C.
       Two samples with \|T\| of 2.6 to 3.1 at 100 kHz and a real part under 1
       were refused as if the loop had no gain.
     - medium
     - The free decks give the outputs the DC path of the reset, 8 kΩ across
       them (C0 over the 40 ns cycle), and the loop check tests \|T\|, not its
       real part. A sample that still stops fails its row.
     - Built. ``tests/test_lnta_bench.py::test_free_outputs_hold_a_differential_offset_current``
       keeps both outputs of an ideal LNTA with 20 µA of differential offset
       current within 50 mV of ``vcm`` and within 2 mV of the value from the
       two node equations (39.0 mV against 38.4 mV, and 431 mV without the
       reset path, in ``make test`` at commit b5ca7f2), and
       ``test_loop_with_real_part_below_one_is_read``
       accepts a loop with \|T\| of 2.99 and a real part of 0.22 at 100 kHz. In
       ``signoff run`` at commit 58b65f2 every one of the 80 samples of
       ``lnta_cm`` at the two ss corners ran to its figures.
   * - 29
     - The LNTA current passes its target only at the sign-off corners
     - At ff, 1.98 V, 125 °C, off the six corners, the LNTA drew 1.163 mA
       against its 1.2 mA, and 6 of 40 samples there drew more (up to
       1.246 mA).
     - low
     - The LNTA rework holds its current target at ff, 1.98 V, 125 °C on each
       of 40 samples, and the characterisation grid covers that point.
     - Built. ``make characterize`` at commit 58b65f2 runs the ``lnta``
       bench on 40 samples at ff, 1.98 V, 125 °C: 1.051 mA to 1.163 mA, and
       1.106 mA without mismatch (``doc/lnta.md``). ``lnta_current`` reads
       0.606 mA to 0.910 mA at the six corners in ``signoff run`` at the same
       commit. The reference's pfet mirror at 4 × 4/4 µm, the bias mirrors at
       L = 2 µm and the replica at 1/8 cut the spread of the bias (the
       supply current's sigma at tt from 5.4% to 2.8% in
       ``salve/characterize/lnta.py``), and 9.5 µm of reference resistor
       cuts its level.
   * - 30
     - A CMFB on the bleeders' gate is undone by the bias replica
     - The replica that biases the input pair holds one bleeder finger on the
       same gate ``vbb``. 3.5 µA pushed into ``vbb`` moved the held output
       current by 0.14 µA per side, against 25.1 µA with the replica's gate
       held, and only as a band-pass, so it corrects nothing at DC.
     - medium
     - The main bleeders get a gate net of their own, and the replica's
       bleeder finger stays on the fixed bias.
     - Built. The main bleeders' gate is ``vbbm`` and the main sinks' gate
       ``vbns``, each with a diode of its own, and the replica's bleeder and
       sink fingers sit on ``vbb`` and ``vbn``, diodes on fixed currents
       (``tests/cases/lnta_devices.spice``, held by
       ``tests/test_lnta_schematic.py``). The rows that the split serves pass
       in ``signoff run`` at commit 58b65f2: ``lnta_cm_inject`` reads
       -0.89 mV to +0.47 mV at the six corners, and
       ``lnta_cm_error_mismatch`` -16.9 mV to +23.2 mV over the 80 samples.
   * - 31
     - Five sigma of authority needs loop gain that one stage cannot have
       with 45°
     - Holding ±50 µA per side within 50 mV needs 0.8 mS to 1 mS of
       common-mode transconductance per side, ten times the design's. A
       one-stage loop with that gain crosses over near 1 GHz with C0 and
       4 GHz with Cp alone, and a push on the bleeder gates reaches the
       outputs through a pole near 28 MHz, which leaves about 10° and 5°.
     - high
     - Two paths: a slow, high-gain path on the bleeders' own gate below a
       tenth of the fast loop's crossover, and the present one-stage loop on
       the sinks as the fast path, each margin read with the other loop
       closed. A bench case injects ±50 µA into each output and holds the
       common mode within 30 mV at every corner.
     - Built. The slow path integrates the difference of the fast loop's two
       sense diodes on ``cms`` and drives the bleeders' and the sinks' gates.
       ``lnta`` prints ``cm_inject_mv`` with 50 µA into and out of each
       output, and both margins, each with the other loop closed, and
       ``tests/test_lnta_bench.py::test_injection_into_a_common_mode_conductance_of_2_ms``
       reads ±25 mV within 1% on an ideal 2 mS per side. In ``signoff run``
       at commit 58b65f2 the LNTA reads -0.89 mV to +0.47 mV injected
       (``lnta_cm_inject``), a fast margin of 58.9° to 67.8°
       (``lnta_cmfb_margin``), a slow margin of 68.8° to 76.2°
       (``lnta_cmfb_slow_margin``) and a slow crossover 12.9 to 20.1 times
       below the fast one (``lnta_cmfb_split``, at least 10).
   * - 32
     - The sense pair cannot drive the bleeder gate at 125 °C, and the
       mismatch target ran where it can
     - A sense drain that feeds the bleeder diode stays saturated only while
       ``vbb`` lies below the tail node less vdsat, which misses by 197 mV at
       ss, 1.62 V, 125 °C, 50 mV at sf, 1.62 V, 125 °C and 19 mV at fs, 1.62 V,
       -40 °C. The 40-sample target was held only at ss, 1.62 V, -40 °C.
     - medium
     - The slow path drives the bleeder gate from an output stage of its own,
       the injected case runs at every corner, and the 40-sample target runs at
       ss, 1.62 V, 125 °C as well.
     - Built. The slow path feeds the two gate diodes from pfets of its own,
       ``XMsob`` and ``XMsos``. At ss, 1.62 V, 125 °C with 50 µA injected
       into each output ``XMsob`` keeps 0.61 V across it against a vdsat of
       0.25 V (an operating point of the schematic at commit 58b65f2). The
       40-sample rows run at both ss corners and the injected case at the six
       corners, and all pass in ``signoff run`` at commit 58b65f2
       (``lnta_cm_error_mismatch``, ``lnta_cmfb_margin_mismatch``,
       ``lnta_cm_inject``).
   * - 33
     - Holding both outputs opens a high-gain CMFB
     - ``gm_ms``, ``gm_flatness_db``, ``gout_us``, ``cout_ff`` and the Gm that
       ``gain_error_db`` divides by were read with both outputs held at the
       reset level. A slow CMFB path then has no feedback and settles at its
       offset times its gain, so the bleeders end up off or doubled and every
       held figure is read in a state that the block never runs in.
     - high
     - The held runs hold only the difference of the outputs and let the CMFB
       set their common mode, and every held run prints the bleeder current
       and fails outside the range of the free run.
     - Built. In ``lnta`` the two AC sources meet at a node with no DC path
       and an AC ground, and in ``gain`` a 0 V source joins ``outp`` and
       ``outn`` for the Gm run alone.
       ``tests/test_lnta_bench.py::test_high_gain_loop_keeps_gm_in_the_held_run``
       recovers Gm within 1% on an ideal LNTA whose transconductors fall away
       when its CMFB control leaves ±5 V, which a hold of both outputs would
       drive to 200 V. ``test_held_bleeders_outside_the_free_range_fail``,
       ``test_bleeder_band_edges`` and
       ``tests/test_benches.py::test_gain_reads_the_bleeders_of_its_gm_run``
       hold the bleeder check, and
       ``test_gm_recovered_through_readout_and_coupling`` still recovers Gm
       within 0.1% with 300 Ω and 800 Ω of readout. The mismatch
       characterisation of the LNTA joins the outputs of each copy in the
       same way.
   * - 34
     - Gain for the CMFB bought at the outputs uses up the leak
     - The sense gates account for 8.7 fF of the 18.5 fF of differential-mode
       output capacitance at tt and 10.5 fF of 22.4 fF at sf, 1.62 V, 125 °C.
       A second sense pair on the outputs takes ``leak_ns`` there from 303 ns
       to 242 ns in the LVS form and from 243 ns to 202 ns with junctions.
     - medium
     - The slow path senses the fast loop's control node and takes its gain
       through a mirror ratio after the sense, so no new gate goes on
       ``outp`` or ``outn``.
     - Built. The slow path's sense devices sit on ``cmfb`` and ``cmfbx``,
       and the only gates on ``outp`` and ``outn`` are the fast sense pairs'.
       The diode ``XMcmx`` that now takes the output side's sense drains
       leaves them at a low-impedance node, as ``vss`` did.
       ``tests/test_lnta_bench.py`` holds the slow loop's break at ``cms``
       on the gates of ``XMsob`` and ``XMsos`` alone. ``lnta_leak`` reads
       297 ns to 424 ns in ``signoff run`` at commit 58b65f2, the least at
       sf, 1.62 V, 125 °C, with ``cout_ff`` of 19.8 fF to 27.5 fF.
   * - 35
     - A slow path on the bleeders alone cannot absorb current injected at
       the outputs
     - With the slow path on the main bleeders' gate only, +50 µA injected
       into each output raised the common mode by 702 mV at ss, 1.62 V,
       -40 °C and 102 mV at fs, 1.62 V, -40 °C, because that current must
       leave through the n side and the p cascode carries only 36 µA to 41 µA
       there.
     - high
     - The fixed sinks get a gate net of their own as well, and the slow path
       drives both. The fast loop's margin over 40 samples at ss, 1.62 V,
       -40 °C becomes a target, because the study's sketch fell to 40.9° in 4
       of 40 samples.
     - Built. The slow path drives ``vbns`` (three fingers) and ``vbbm``
       (two fingers beside six fixed units). The row
       ``lnta_cmfb_margin_mismatch`` holds the fast loop's margin on each of
       40 samples at both ss corners. In ``signoff run`` at commit 58b65f2
       it reads 53.0° to 62.9° at ss, 1.62 V, -40 °C and 63.3° to 72.0° at
       ss, 1.62 V, 125 °C, and ``lnta_cm_inject`` -0.89 mV to +0.47 mV. With
       four fingers on each fast CMFB sink, scratch runs during the design
       read 40.7° to 43.3° in 7 of the 40 samples at ss, 1.62 V, -40 °C, so
       the fast sinks have three.

Gm reading at 10 MHz
--------------------

The size of the error of finding 12 follows from two factors. The plates see
10 pF each (C0 of 5 pF floating between them, with the other plate moving the
other way), so a 524 Ω readout switch, the plan's 2.62 kΩ for 1 µm scaled to
5 µm at ss, 1.62 V, -40 °C, passes 1/\|1 + jωRC\| = 0.950 of the current at
10 MHz (-0.45 dB). A coupling network of 1 nF and 83.8 Ω has its corner at
1.9 MHz and passes 0.982 at 10 MHz (-0.15 dB). A scratch ngspice deck with these
values, C0 of 5 pF and a Gm of 2 mS as the plan defines it (ngspice 45,
``.ac`` at 10 MHz, run on 2026-12-19 and not kept in the repository) read Gm
0.600 dB low, the sum of the two.
``tgate_n5`` as now drawn reads 488 Ω at ss, 1.62 V, -40 °C on the extracted
cell (``doc/switch.md``), close to the 524 Ω of the case.
