# Transfer model and benches of cs_filter

The charge sampler integrates the LNTA current onto C0 with the sign of its control waveform s(t), so its whole filtering behaviour follows from that waveform. `salve/waveform.py` holds one description of the waveform of both paths, `salve/transfer.py` computes H(f) from it, and the benches `gain`, `rejection` and `match` in `salve/benches/` take their control sources and their arithmetic from the same two modules. The `drivers` bench uses the same waveform to check the timing of the commutator gates. The block is a schematic without layout, and its figures at the six corners are given in `doc/cs_filter.md`. Every figure on this page comes from the ideal netlist `tests/cases/ideal_cs_filter.spice`.

## Control waveform

A `Waveform` holds the times below, in seconds. Readout, reset and sample instants are counted from the start t0 of the path's own window. Path B is path A delayed by the path delay, and each path repeats every 2·Ts.

| Field | Working point | Meaning |
|---|---|---|
| `tc` | 5 ns | Commutation period Tc |
| `ti` | 20 ns | Integration time Ti |
| `ts` | 20 ns | Output sample period Ts |
| `path_delay` | 20 ns | Delay of path B after path A |
| `readout_start`, `readout_end` | 21.25 ns, 31.25 ns | `rd?` high |
| `reset_start`, `reset_end` | 28.75 ns, 38.75 ns | `rst?` high |
| `sample` | 28.5 ns | Sample instant |
| `edge` | 50 ps | Rise and fall time of every control source |
| `gap` | 0 (50 ps in `BLOCK`) | Gap between commutation phases, centred on the ideal edge |
| `start` | 1 ns | t0 of the first window of path A in a bench |

The window starts on the plus phase (`ph?_p`) and alternates every Tc/2. D = floor(Ti/(Tc/2)) half periods fit into Ti, and a remainder pulse of Ti − D·Tc/2 with the sign (−1)^D ends the window. At the working point D = 8 with no remainder. `Waveform.integrating(tc, ti)` gives another Tc and Ti with Ts = Ti and the readout and reset kept at the same times after the end of integration.

The waveform refuses, with a message that names the time, a Tc or Ti that is not positive, a Ti longer than Ts, a path delay that lets the two integrations overlap, a readout or reset that overlaps the path's own integration or its next one, readouts of the two paths that overlap, a sample instant outside the readout or after the reset has started, a gap that leaves a half period shorter than one edge, a remainder pulse shorter than an edge and the gap, and any time that is not a finite number.

`Waveform.pwl()` writes the PWL source of each control input. The 50% points of a commutation phase lie at the ideal edges moved inwards by half the gap, and readout and reset pulses lie on their table times.

`Waveform()` has no gap, because the model has ideal edges. The block needs a break-before-make gap at its phase inputs, so `salve/waveform.py` also defines `GAP = 50e-12` and `BLOCK = Waveform(gap=GAP)`, and the benches `gain`, `rejection`, `match` and `drivers` use `BLOCK` unless they are given another waveform. The value comes from the `drivers` bench on the block's schematic, whose gaps at the six corners are tabulated in `doc/cs_filter.md`. During a gap the LNTA current charges its own output nodes, and the next phase takes that charge onto C0, so every edge of s(t) moves earlier by half the gap and no charge is lost.

## H(f)

The pseudo impulse response is h(t) = s(Ti − t), and the sample of a window is Gm/C0 times the convolution of the input with h at the end of the window (Hybrid Filter Bank Converter Using Charge-Sampling Filters, sections 4.2.2 and 4.2.3). `transfer.response()` sums the Fourier transform of each pulse of h on its own, as in equation 4.14 of section 4.2.4. It never uses the rational form of equation 4.15, which divides two small numbers near the zeros of H.

For a sine of amplitude A that starts at t_s, the sample of a window that starts at t0 is

    Gm/C0 · A · |H(f)| · sin(2πf·(t0 + Ti − t_s) + ∠H(f))

so the sample is largest where the angle is 90°. `transfer.sample_phase()` gives the angle, and the `match` bench uses it to place its tone.

Because the window starts on the plus phase and ends on the minus phase, h starts at −1 and H(200 MHz) = +j·12.732 ns at the working point. The model gives these hand values exactly.

| Check | Hand value | Model | Where |
|---|---|---|---|
| \|H(200 MHz)\| | (2/π)·20 ns = 12.732 ns | 12.732395 ns | `tests/test_transfer.py` |
| \|H\| at 100, 150, 250 and 300 MHz | 0 | below 1e-15 of the peak | `tests/test_transfer.py` |
| Odd D with a remainder (Ti = 19, 19.7 and 7.7 ns) | numerical transform of h(t), 0.1 ps steps | within 7e-10 of the peak | `tests/test_transfer.py` |

### Leak

Charge on C0 leaks back through the LNTA output nodes. Each commutation connects the output capacitance Cp, charged to the opposite sign, across C0, and the output conductance gout draws current all the time. The sample therefore forgets early charge with a time constant tau = C0/(Cp/(Tc/2) + gout/2), which the LNTA's `lnta_leak` row holds at 250 ns or more.

`transfer.response(waveform, f, tau)` gives H(f) of h(t) = s(Ti − t)·exp(−t/tau). It integrates each pulse in closed form about its centre, with sinh(z)/z taken from its series where z is small, so a very long tau loses no digits. With no tau, or an infinite one, it returns exactly the plain response. A tau that is zero, negative, NaN or not a number is refused. The leak lowers the gain and fills the zeros of H, and 150 MHz is the worst of the four offsets at every tau below.

| tau | Rejection at 150 MHz | Gain loss at 200 MHz | Model |
|---|---|---|---|
| 94 ns | 27.4 dB | 0.91 dB | 27.375 dB, 0.9075 dB |
| 250 ns | 35.9 dB | 0.35 dB | 35.867 dB, 0.3451 dB |
| 400 ns | 39.9 dB | 0.22 dB | 39.949 dB, 0.2162 dB |

These checks are in `tests/test_transfer.py`, with the rejection at every offset falling as tau falls, and a numerical transform of the leaky h(t) for Ti from 1.7 ns to 20 ns and tau from 5 ns to 94 ns, which the model meets within 1.1e-9 of the peak.

### Model against ngspice

![|H(f)| and phase of the model against ngspice](figures/hf_ideal.png)

The figure was made by `make figures` at commit 219a293, which runs `python -m salve.characterize.response` on the ideal netlist with no output load. The response sweep takes Gm and C0 from the same deck as the `gain` bench, then runs two transients at each of 21 frequencies from 10 MHz to 400 MHz, 90° apart, and recovers H(f) of each path from the two samples. `tests/test_transfer.py::test_model_matches_ngspice` runs the same sweep for both waveforms and both paths with the gap-free `Waveform()`, and the table below comes from its run at the same commit.

| Waveform | Points within 20 dB of the peak, both paths | Largest difference | Response at the model's zeros |
|---|---|---|---|
| Tc = 5 ns, Ti = 20 ns | 24 | 0.0089 dB, 0.238° | at least 69.0 dB below the peak (seven zeros from 50 to 400 MHz) |
| Tc = 5 ns, Ti = 19 ns | 24 | 0.0159 dB, 0.268° | no exact zeros |

The limits of the test are 0.05 dB and 1° within 20 dB of the peak, and 60 dB below the peak at a zero.

The loss in magnitude and the depth of the zeros are the leak of the 1 fF on each LNTA output node. With tau = C0·(Tc/2)/Cp, which is 12.5 µs for path A and 11.25 µs for path B, the leaky model meets the magnitude of every compared point within 0.003 dB and the zeros from 50 to 350 MHz within 0.3 dB. The phase error grows in proportion to frequency, like a delay of about 2.3 ps, and comes from the 20 ps largest time step of the benches. A scratch sweep of path A at the working point with a 2 ps largest step, run at the same commit, gave the same magnitude error within 0.003 dB and a phase error below 0.1° at every point.

## Benches

Each bench is a command bench for `signoff`. It reads `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, writes its deck into `$SIGNOFF_DIR`, runs one ngspice process with one thread, and prints each figure as `name = number`. You can run one outside signoff with those three variables set, for example

    SIGNOFF_HEADER=h.spice SIGNOFF_NETLIST=tests/cases/ideal_cs_filter.spice SIGNOFF_DIR=build/run \
        .venv/bin/python -m salve.benches.gain

where `h.spice` holds `.temp 27` and `.param vdd=1.8` (and the kit's models for a real netlist). The four benches are registered in `signoff/salve.toml` with `cell = "cs_filter"`, so `signoff run` runs them on the block's schematic netlist. No spec row reads the `drivers` figures yet.

| Bench | Runs | Figures |
|---|---|---|
| `gain` | `.ac` at 10 MHz and 200 MHz with static controls, the C0 values, then 3 transients: no input, and 10 mV at 200 MHz from 2 ns and from 3.25 ns | `gm_ms`, then for each path `c0_pf`, `gain_db` and `gain_error_db`, then `supply_current_ma` and `bleeder_held_ua` of each side |
| `rejection` | 11 transients: no input, and 10 mV at 200, 150, 250, 100 and 300 MHz, each from 2 ns and a quarter period later | `rejection_100mhz_db` to `rejection_300mhz_db`, each once for path A and once for path B |
| `match` | 1 transient: a window of each path with no input, then 10 mV at 200 MHz at the phase of the largest sample | `path_mismatch_pct`, `sample_a_mv`, `sample_b_mv` |
| `drivers` | 1 transient with a quiet input, 1 ps step and 5 ps largest step, reading the 16 hand-overs of the cycle from t0 = 41 ns (windows A(1) and B(1) and the first phase of A(2)) | `gap_within_ps` for path A and path B, `gap_between_ps` from A to B and from B to A, then `input_gap_ps` |

Every bench loads `outp` and `outn` with 100 fF each. In every bench but `drivers` the input is differential, ±5 mV on `inp` and `inn` around vdd/2, so the tone is 10 mV. Each tone is a sine with a start delay and no phase, so it starts at a zero crossing, and the second run of a pair is delayed by a quarter period.

### Windows

`gain` and `rejection` read window B(1) at t0 = 61 ns and window A(2) at t0 = 81 ns, the first windows of each path that start a whole 40 ns cycle after the latest tone start (4.5 ns for 100 MHz) and follow a full reset. Their transients end at 114.5 ns, 5 ns after the last sample. `match` reads its tone-free windows A(1) and B(0), starts the tone at 61 ns or within one period after, where `transfer.sample_phase()` gives 90°, and reads A(3) and B(2). Its transient ends at 154.5 ns. The `match` bench refuses a waveform whose path delay is not a whole number of tone periods, because the two paths would then see different phases.

### Definitions

| Figure | Definition |
|---|---|
| sample | v(outp) − v(outn) at the sample instant, less the same window of the run with no input (`match` uses its own tone-free windows) |
| \|G(f)\| | root of the sum of the squares of the two samples 90° apart, over the 10 mV amplitude |
| `gm_ms` | (I(outp) − I(outn))/(2·vid) at 10 MHz, with jωC0·(v(pa1) − v(pa2)) added to I(outp) and taken from I(outn), divided by the high-pass factor of the input coupling |
| `c0_pf` | sum of the path's MIM units between its plates, as ngspice evaluates them |
| `gain_db` | 20·log10 \|G(200 MHz)\| |
| `gain_error_db` | 20·log10(\|G(200 MHz)\| / (Gm/C0·\|H(200 MHz)\|)) with the path's own C0 |
| `rejection_X_db` | 20·log10(\|G(200 MHz)\| / \|G(X MHz)\|) |
| `path_mismatch_pct` | 100·(sA/sB − 1) |
| `supply_current_ma` | minus the mean current of the `vdd` source over the 40 ns cycle before window A(2), in the first 200 MHz run |
| gap of a hand-over | the first rising crossing of vdd/2 among the gates of the phase turning on, less the last falling crossing among the gates of the phase turning off |
| `gap_within_ps` | the smallest gap between the two phases of one path |
| `gap_between_ps` | the gap where one path hands the LNTA to the other |
| `input_gap_ps` | the smallest gap at the phase inputs themselves, 50 ps with `BLOCK` |

In the Gm run `pha_p` and `rda` are held high and every other control input low, so path A's commutator and readout are closed. A 0 V source in series with a resistor joins `outp` to `outn` in the Gm run alone (1 mΩ there, 1 TΩ in the transients), so their difference is held and the CMFB of the LNTA sets their common mode, and the current through the source is the output current. The Gm run also prints the current of the LNTA's two bleeder outputs, and the bench fails when one lies more than 1% outside its range over the last cycle of the offset run. With both outputs held at a fixed level, a slow common-mode loop of high gain would settle at its offset times its gain and leave the bleeders off or doubled. The high-pass factor is the ratio v(xlnta.gp, xlnta.gn)/v(inp, inn) at 10 MHz over the same ratio at 200 MHz, so the divider of the coupling capacitor and the gate capacitance stays in Gm, as it stays in the gain at 200 MHz.

### Driver timing

The `drivers` bench finds the commutators from the netlist, as the instances of `cs_filter` whose `en` port is on a phase input, and saves the net `gn` inside each. It drives the phase inputs with `BLOCK` and reads every crossing of vdd/2 within a quarter of Tc of its ideal edge. A gap below zero means that both phases of a path conduct at once, which shorts C0 and the two LNTA outputs.

`tests/test_drivers_bench.py` runs the bench on the ideal netlist, where each commutator gate follows its `en` input directly or through an ideal delay line. A plus gate late by d lowers every plus-to-minus gap by d and raises every minus-to-plus gap by d, and the hand-overs between paths are minus-to-plus. The test compares each figure with that hand value within 1 ps, and the ngspice figures below were printed at commit 219a293.

| Case | `gap_within_ps` (A, B) | `gap_between_ps` (A to B, B to A) | `input_gap_ps` |
|---|---|---|---|
| No delay lines | 50, 50 | 50, 50 | 50 |
| Plus gates 30 ps late, minus gates 10 ps | 30, 30 | 70, 70 | 50 |
| Plus gates 10 ps late, minus gates 30 ps | 30, 30 | 30, 30 | 50 |

ngspice gave the hand values to every printed digit. The same file checks the gap arithmetic on made-up crossings, with the earlier and the later edge in both orders and gaps just above and below zero.

### What the block's netlist must hold

The benches find these names in `.subckt cs_filter` and fail with a message where one is missing.

| Name | Use |
|---|---|
| The ports `vdd vss inp inn pha_p pha_n phb_p phb_n rsta rstb rda rdb outp outn`, in any order | Instance of the block |
| Plate nets `pa1`, `pa2` (path A) and `pb1`, `pb2` (path B), with plate 1 on `outp` during readout | Gm correction and C0 |
| Gate nets `gp`, `gn` of the input pair inside the LNTA instance `xlnta`, after the coupling network (`core.GATES`) | High-pass factor |
| Commutator instances whose cell has a port `en` on `pha_p`, `pha_n`, `phb_p` or `phb_n`, and a switch gate net `gn` inside | `drivers` |
| MIM units (`sky130_fd_pr__cap_mim_m3_1`) between the plates, at any depth of the hierarchy, with no multiplier | C0 |

A piece of an extracted plate net (`pa1__2`) counts as the plate. Where a path has no MIM unit between its plates, its plain capacitors there count as C0, which is how the ideal netlist is read. Where MIM units exist, wiring capacitance between the plates is not counted.

### Failures

Each bench exits with 1 and a message on standard error, and prints no figure, when `SIGNOFF_HEADER`, `SIGNOFF_NETLIST` or `SIGNOFF_DIR` is missing, when the netlist has no `cs_filter` or not its ports, when no capacitor lies between a path's plates, when ngspice prints an error or a failed measure, and when a sample is not printed. `tests/test_benches.py` holds each of these. The `drivers` bench also fails when a phase input drives no commutator, when a commutator's cell has no net `gn`, and when a gate never crosses vdd/2 within a quarter of Tc of its ideal edge or a crossing is printed garbled or not at all. `tests/test_drivers_bench.py` holds these.

### Mismatch samples outside signoff

`salve.characterize.sampled` runs a bench module of `signoff/salve.toml`, the same one that `signoff run` starts, once without mismatch and on fixed-seed mismatch samples (seeds 1 to 40 by default) at named points. Each run is its own process in its own folder under `build/characterize/sampled/<bench>/<point>/`, at most two at a time, and gets a header written as signoff writes it: the corner's model cards, `MC_MM_SWITCH=1` for a sample, `.option seed`, `.temp` and `.param vdd`. A point is a sign-off corner, or a corner's process and passive corners at another temperature and supply:

    .venv/bin/python -m salve.characterize.sampled --point match ss_1v62_m40c --point lnta ff_1v98_m40c 125 1.98 --samples 2

Without `--point` it runs the points of `make characterize`, which are listed in `POINTS` of that module. `--netlist` sets the netlist of the `--point` benches, and the default is the bench cell's netlist in `build/spice/`. The report `sampled.md` gives the count, least, greatest, mean and sigma of every figure at every point, holds the samples to each `[[spec]]` row that bounds a figure of the bench, and `sampled.csv` holds every run's figures. For `match` it adds the gain of each path, 20 log10(|sample|/10 mV), which every sample must hold to within 1 dB under the nominal run's gain. For `lnta` it names the sample with the least `cmfb_margin_deg` and the one with the largest |`cm_error_mv`|.

A run that exits non-zero, prints a line that is not `name = number`, lacks a figure that the other runs or a limit need, or takes longer than `--minutes` (30 by default, as in signoff) is listed as a failed sample. It is never counted in a statistic or as a pass, and the command exits with 1 after writing the report. The command also fails when all samples of a point print the same figures, because then the mismatch switch did not act. `tests/test_sampled.py` holds these cases with the stand-in bench `tests/cases/fake_bench.py`, which reads the header and prints figures without ngspice.

At tt, at commit 2efc59f, samples 1 and 2 of `match` run this way on `build/spice/cs_filter.spice` printed the same figures to six digits as samples 1 and 2 of `signoff run` (path_mismatch_pct −0.0594197 and 0.0980227), with headers that differ only in the space that signoff leaves after the seed.

## Ideal netlist

The ideal netlist has the ports and the structure of `cs_filter`. An `ideal_lnta` instance `xlnta` holds the optional coupling network and the gate nets `gp` and `gn`. It puts Gm·v(gp, gn) into its output nodes `op` and `on`, each loaded by `ideal_cp` to `vss` (1 fF by default), and it gives the reset level `vcm`. Eight `ideal_commutator` instances carry the block's instance names and wiring (`xca1` to `xca4`, `xcb1` to `xcb4`). In each one the gate net `gn` follows `en`, directly or through an ideal delay line (`ideal_delay_p`, `ideal_delay_n`), and the switch is open while `gn` is below 0.52 of vdd and fully closed above 0.54. With gap-free phase inputs both phases are therefore off for about 2 ps around each 50% point, and the charge of that time waits on `op` and `on`. Readout and reset are voltage-controlled conductances and C0 is an ideal capacitor. A 1.8 kΩ resistor from `vdd` to `vss` draws 1 mA, so the supply reading has a hand value. The tests change its `.param` card in a copy for each case.

The figures below were printed by `pytest -s tests/test_benches.py tests/test_transfer.py tests/test_drivers_bench.py` at commit 219a293. The hand values include the charge that C0 shares with the output load during readout, C0/(C0 + C_load/2).

| Case | Figure | Hand value | ngspice | Limit of the test |
|---|---|---|---|---|
| Gm 2 mS, C0 5 pF and 4.5 pF | `gm_ms` | 2 | 2 | 0.1% |
| | `c0_pf` | 5, 4.5 | 5, 4.5 | 0.1% |
| | `gain_error_db` with 100 fF per side | −0.0864, −0.0960 | −0.0946, −0.1049 | 0.02 dB |
| | `supply_current_ma` | 1 | 1 | 0.1% |
| | `path_mismatch_pct` with 100 fF per side | −9.901 | −9.894 | 0.05 |
| | `path_mismatch_pct` with no output load | −10.0 | −9.993 | 0.05 |
| | rejection at 100 to 300 MHz | above 60 dB | 68.9 dB and more | 60 dB |
| | `sample_a_mv`, `sample_b_mv` against the two-phase magnitude | 50.3779, 55.9094 | 50.3572, 55.8867 | 0.1% |
| 1 pF per side of output load (0.9 pF in the netlist) | `gain_error_db` | −0.828, −0.915 | −0.836, −0.924 | 0.02 dB |
| Coupling network (2 pF, 40 kΩ, 0.2 pF of gate load) | `gm_ms` | 2·2/2.2 = 1.81818 | 1.81811 | 0.1% |
| | rejection at 100 to 300 MHz | above 60 dB | 70.6 dB and more | 60 dB |
| Coupling network and 300 Ω readout | `gm_ms` | 1.81818 | 1.81810 | 0.1% |
| Coupling network and 800 Ω readout | `gm_ms` | 1.81818 | 1.81807 (1.6244 without the C0 current) | 0.1% |
| C0 5 pF in both paths, 50 fF on `op` and on `on` | `path_mismatch_pct` | 0 | −6.9e-7 | 0.02 |
| | `path_mismatch_pct` with the windows that start with the tone | −Cp/(2·C0) = −0.50 | −0.466 | −0.3 to −0.7 |

The plan's −10.0% is the mismatch with no output load. Every bench loads each output with 100 fF, which gives (4.55/5.05 − 1) = −9.90%, so the bench test compares with that value and a second test runs the same bench arithmetic with no load.

The 1 fF on each LNTA output node leaks the charge on C0, as described under Leak. With tau = C0·(Tc/2)/Cp the leaky model gives a gain loss of 0.0069 dB and 0.0077 dB and a rejection at 150 MHz of 69.85 dB and 68.93 dB for the two paths. ngspice reads 69.85 dB and 68.93 dB there, and the gain errors differ from the charge-sharing hand values by about the same loss. The samples of `match` lie 0.04% below the two-phase magnitude. That is the loss of a tone placed slightly off the phase of the largest sample, because the 50 ps gap of `BLOCK` moves the window earlier by half the gap while `transfer.sample_phase()` has no gap.

The case with equal C0 and 50 fF on each LNTA output node checks the hand-over between the paths. At the end of a window `op` and `on` hold the charge of the last phase, and the next path starts by taking it onto its own C0. Each window that `match` reads follows a full window of the other path with the tone, so both paths take over the same charge and read equal samples (48.2156 mV each, 0.38 dB below path A in the base case, most of which is the 0.35 dB of leak that tau = 250 ns gives). A second test reads the windows that start with the tone instead. There path B follows a quiet window of path A, while path A follows a window of B with the tone, whose last phase opposes A's first, so A reads low by about Cp/(2·C0). The test expects a mismatch between −0.3% and −0.7%, and ngspice gives −0.466%.

## CPU time

Each bench, run once on the ideal netlist on this machine (Intel Xeon at 2.0 GHz) with `/usr/bin/time`, took the CPU time below (user and system) at commit 219a293. On the block's schematic the benches take far longer (`doc/cs_filter.md`).

| Bench | Transients | CPU time |
|---|---|---|
| `gain` | 3 | 3.7 s |
| `rejection` | 11 | 10.2 s |
| `match` | 1 | 2.3 s |
| `drivers` | 1 | 3.1 s |
| response sweep, one waveform | 43 | 44 s |
