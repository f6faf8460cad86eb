Design review
=============

The design review of the plan raised sixteen findings. Eleven came from the
first review, one (12, the Gm reading) from the second review, and four (13 to
16) from the review of the LNTA cell. The plan carries a fix for each. The
table gives, for each finding, the case that fails without the fix, its
severity, the fix as the project carries it, and the test or run that covers
it. Where the part is
not built yet, the last column says so and names its row in
``signoff/pending``.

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
       ``tgate_np``. The check, its list and the fault are not built yet
       (``fault:delete_guard_ring``).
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
       ``signoff`` depends on it. No ``[[fault]]`` entry exists yet
       (``fault:drop_unit_cap_path_b``, ``fault:swap_path_phases``,
       ``fault:delete_guard_ring``).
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
       ideal netlist with its coupling network. The block's own rejection is
       not measured yet (``salve:spec:rejection_100mhz`` to
       ``salve:spec:rejection_300mhz``).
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
       (``test_sample_at_the_chosen_phase_is_the_magnitude``).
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
     - The row is in ``signoff/salve.limits.toml``. The block and its
       ``match`` bench are not built yet
       (``salve:spec:path_mismatch_nominal``, ``fault:drop_unit_cap_path_b``).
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
     - ``doc/switch.md`` gives the delay from ``en`` to the switch gate on both
       edges at the six corners (82 ps to 344 ps for the n-only cells) and the
       gate skew of ``tgate_np`` (within ±33 ps), from ``make characterize`` at
       commit d0a80ef. The driver bench is not built yet (``cell:cs_filter``).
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
       with the corrections of finding 15. The block's gain error is not
       measured yet (``salve:spec:gain_error``). The size of the error is
       worked out below.
   * - 13
     - A plain cascode cannot give both the rout and the Cp of the budget
     - The n-side cascode sink at 0.5 V, 0.55 mA, ss, 1.62 V, 125 °C, swept over
       360 sizings, reaches at most 10 kΩ within 15 fF and 114 kΩ at 83 fF.
       rout = 87 kΩ with Cp = 118 fF gives a leak of 94 ns, so 27.4 dB at
       150 MHz against the 30 dB row. rout read at DC was twice Re(1/Y) at
       200 MHz.
     - high
     - The LNTA is held to the leak time constant itself, at least 250 ns at
       every corner from Cp and Re(1/Y) at 200 MHz, with Gm, C0 (5 pF to 10 pF)
       and gain-boosted cascodes as the levers and Gm/C0·\|H\| at least 2.
     - Not built yet: the LNTA cell and its bench. The pending list has no
       row of its own for the LNTA, which is part of the block
       (``cell:cs_filter``), and the leak shows first in
       ``salve:spec:rejection_150mhz``.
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
     - Not built yet: the LNTA cell and its bench, part of the block
       (``cell:cs_filter``).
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
       more than 0.5 dB low without the correction.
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
     - Partly built: every measured window of the ``match`` bench starts at
       least one cycle after its tone
       (``tests/test_benches.py::test_timing_of_every_run[match]``). The
       ideal-netlist case with 50 fF on each LNTA output is not built, because
       the ideal netlist steers the LNTA current onto the plates with no node
       in between, and a node with Cp needs the phase gap that the driver
       bench of the block will set (``salve:spec:path_mismatch``,
       ``salve:spec:path_mismatch_nominal``).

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
