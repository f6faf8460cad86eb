# Transfer model and benches of cs_filter

The charge sampler integrates the LNTA current onto C0 with the sign of its control waveform s(t), so its whole filtering behaviour follows from that waveform. `salve/waveform.py` holds one description of the waveform of both paths, `salve/transfer.py` computes H(f) from it, and the benches `gain`, `rejection` and `match` in `salve/benches/` take their control sources and their arithmetic from the same two modules. The block itself is not drawn yet, so every figure on this page comes from the ideal netlist `tests/cases/ideal_cs_filter.spice`.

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
| `gap` | 0 | Gap between commutation phases, centred on the ideal edge |
| `start` | 1 ns | t0 of the first window of path A in a bench |

The window starts on the plus phase (`ph?_p`) and alternates every Tc/2. D = floor(Ti/(Tc/2)) half periods fit into Ti, and a remainder pulse of Ti − D·Tc/2 with the sign (−1)^D ends the window. At the working point D = 8 with no remainder. `Waveform.integrating(tc, ti)` gives another Tc and Ti with Ts = Ti and the readout and reset kept at the same times after the end of integration.

The waveform refuses, with a message that names the time, a Tc or Ti that is not positive, a Ti longer than Ts, a path delay that lets the two integrations overlap, a readout or reset that overlaps the path's own integration or its next one, readouts of the two paths that overlap, a sample instant outside the readout or after the reset has started, a gap that leaves a half period shorter than one edge, a remainder pulse shorter than an edge and the gap, and any time that is not a finite number.

`Waveform.pwl()` writes the PWL source of each control input. The 50% points of a commutation phase lie at the ideal edges moved inwards by half the gap, and readout and reset pulses lie on their table times. The gap stays 0 until the driver bench of the block sets it.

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

### Model against ngspice

![|H(f)| and phase of the model against ngspice](figures/hf_ideal.png)

The figure was made by `make figures` at commit 7620d15, which runs `python -m salve.characterize.response` on the ideal netlist with no output load. The response sweep takes Gm and C0 from the same deck as the `gain` bench, then runs two transients at each of 21 frequencies from 10 MHz to 400 MHz, 90° apart, and recovers H(f) of each path from the two samples. `tests/test_transfer.py::test_model_matches_ngspice` runs the same sweep for both waveforms and both paths, and the table below comes from its run at the same commit.

| Waveform | Points within 20 dB of the peak, both paths | Largest difference | Response at the model's zeros |
|---|---|---|---|
| Tc = 5 ns, Ti = 20 ns | 24 | 0.0074 dB, 0.004° | at least 113.7 dB below the peak (seven zeros from 50 to 400 MHz) |
| Tc = 5 ns, Ti = 19 ns | 24 | 0.0104 dB, 0.004° | no exact zeros |

The limits of the test are 0.05 dB and 1° within 20 dB of the peak, and 60 dB below the peak at a zero. The small loss grows with frequency. It comes from the 50 ps edges of the ideal commutation, which stand for the ideal step with an error of about (2πf·edge)²/24 per edge, and from the 20 ps time step.

## Benches

Each bench is a command bench for `signoff`. It reads `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, writes its deck into `$SIGNOFF_DIR`, runs one ngspice process with one thread, and prints each figure as `name = number`. You can run one outside signoff with those three variables set, for example

    SIGNOFF_HEADER=h.spice SIGNOFF_NETLIST=tests/cases/ideal_cs_filter.spice SIGNOFF_DIR=build/run \
        .venv/bin/python -m salve.benches.gain

where `h.spice` holds `.temp 27` and `.param vdd=1.8` (and the kit's models for a real netlist). The benches are not listed in `signoff/salve.toml` yet, because the block does not exist.

| Bench | Runs | Figures |
|---|---|---|
| `gain` | `.ac` at 10 MHz and 200 MHz with static controls, the C0 values, then 3 transients: no input, and 10 mV at 200 MHz from 2 ns and from 3.25 ns | `gm_ms`, then for each path `c0_pf`, `gain_db` and `gain_error_db`, then `supply_current_ma` |
| `rejection` | 11 transients: no input, and 10 mV at 200, 150, 250, 100 and 300 MHz, each from 2 ns and a quarter period later | `rejection_100mhz_db` to `rejection_300mhz_db`, each once for path A and once for path B |
| `match` | 1 transient: a window of each path with no input, then 10 mV at 200 MHz at the phase of the largest sample | `path_mismatch_pct`, `sample_a_mv`, `sample_b_mv` |

Every bench loads `outp` and `outn` with 100 fF each. The input is differential, ±5 mV on `inp` and `inn` around vdd/2, so the tone is 10 mV. Each tone is a sine with a start delay and no phase, so it starts at a zero crossing, and the second run of a pair is delayed by a quarter period.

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

In the Gm run `pha_p` and `rda` are held high and every other control input low, so path A's commutator and readout are closed. The outputs are held by 1 F capacitors through 0 V sources, which short them at 10 MHz and leave their DC level to the block. The high-pass factor is the ratio v(gp, gn)/v(inp, inn) at 10 MHz over the same ratio at 200 MHz, so the divider of the coupling capacitor and the gate capacitance stays in Gm, as it stays in the gain at 200 MHz.

### What the block's netlist must hold

The benches find these names in `.subckt cs_filter` and fail with a message where one is missing.

| Name | Use |
|---|---|
| The ports `vdd vss inp inn pha_p pha_n phb_p phb_n rsta rstb rda rdb outp outn`, in any order | Instance of the block |
| Plate nets `pa1`, `pa2` (path A) and `pb1`, `pb2` (path B), with plate 1 on `outp` during readout | Gm correction and C0 |
| Gate nets `gp`, `gn` of the input pair, after the coupling network | High-pass factor |
| MIM units (`sky130_fd_pr__cap_mim_m3_1`) between the plates, at any depth of the hierarchy, with no multiplier | C0 |

A piece of an extracted plate net (`pa1__2`) counts as the plate. Where a path has no MIM unit between its plates, its plain capacitors there count as C0, which is how the ideal netlist is read. Where MIM units exist, wiring capacitance between the plates is not counted.

### Failures

Each bench exits with 1 and a message on standard error, and prints no figure, when `SIGNOFF_HEADER`, `SIGNOFF_NETLIST` or `SIGNOFF_DIR` is missing, when the netlist has no `cs_filter` or not its ports, when no capacitor lies between a path's plates, when ngspice prints an error or a failed measure, and when a sample is not printed. `tests/test_benches.py` holds each of these.

## Ideal netlist

The ideal netlist has the ports of `cs_filter`. Its transconductor and commutators are voltage-controlled current sources that put Gm·v(gp, gn) into plate 1 of a path, with the sign of v(ph?_p) − v(ph?_n), so each commutation falls exactly on the 50% point of its edges. Readout and reset are voltage-controlled conductances and C0 is an ideal capacitor. A 1.8 kΩ resistor from `vdd` to `vss` draws 1 mA, so the supply reading has a hand value. The tests change its `.param` card in a copy for each case.

The figures below were printed by `pytest -s tests/test_benches.py tests/test_transfer.py` at commit 7620d15. The hand values include the charge that C0 shares with the output load during readout, C0/(C0 + C_load/2).

| Case | Figure | Hand value | ngspice | Limit of the test |
|---|---|---|---|---|
| Gm 2 mS, C0 5 pF and 4.5 pF | `gm_ms` | 2 | 2 | 0.1% |
| | `c0_pf` | 5, 4.5 | 5, 4.5 | 0.1% |
| | `gain_error_db` with 100 fF per side | −0.0864, −0.0960 | −0.0903, −0.0999 | 0.02 dB |
| | `supply_current_ma` | 1 | 1 | 0.1% |
| | `path_mismatch_pct` with 100 fF per side | −9.901 | −9.900 | 0.05 |
| | `path_mismatch_pct` with no output load | −10.0 | −9.999 | 0.05 |
| | rejection at 100 to 300 MHz | above 60 dB | 113.6 dB and more | 60 dB |
| | `sample_a_mv`, `sample_b_mv` against the two-phase magnitude | 50.4028, 55.9416 | 50.4033, 55.9414 | 0.1% |
| 1 pF per side of output load (0.9 pF in the netlist) | `gain_error_db` | −0.828, −0.915 | −0.832, −0.919 | 0.02 dB |
| Coupling network (2 pF, 40 kΩ, 0.2 pF of gate load) | `gm_ms` | 2·2/2.2 = 1.81818 | 1.81811 | 0.1% |
| | rejection at 100 to 300 MHz | above 60 dB | 71.6 dB and more | 60 dB |
| Coupling network and 300 Ω readout | `gm_ms` | 1.81818 | 1.81811 | 0.1% |
| Coupling network and 800 Ω readout | `gm_ms` | 1.81818 | 1.81811 (1.6244 without the C0 current) | 0.1% |

The plan's −10.0% is the mismatch with no output load. Every bench loads each output with 100 fF, which gives (4.55/5.05 − 1) = −9.90%, so the bench test compares with that value and a second test runs the same bench arithmetic with no load.

The case with equal C0 and 50 fF on each LNTA output node is not in the ideal netlist yet. Its LNTA current reaches the plates with no node in between, and a node with capacitance needs the phase gap that the block's driver bench will set.

## CPU time

Each bench, run once on the ideal netlist on this machine (Intel Xeon at 2.0 GHz), took the CPU time below at commit 7620d15. The block's extracted netlist will take far longer.

| Bench | Transients | CPU time |
|---|---|---|
| `gain` | 3 | 1.4 s |
| `rejection` | 11 | 4.1 s |
| `match` | 1 | 0.6 s |
| response sweep, one waveform | 43 | about 15 s |
