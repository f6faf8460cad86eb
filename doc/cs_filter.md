# Charge-sampling filter

`cs_filter` is a two-path interleaved bandpass charge-sampling filter. The LNTA turns the differential input into a current. In each path a commutator of four switches steers that current onto the path's sampling capacitor C0 with the sign of the control waveform. While path A integrates for 20 ns, path B reads its sample out to `outp` and `outn` and is then reset, and the roles swap every 20 ns. The LNTA is therefore connected to exactly one path at any time, and each path delivers one sample every 40 ns.

With the commutation at 200 MHz and eight half periods per window, the sample of a 200 MHz tone is Gm/C0 times |H(200 MHz)| = 12.73 ns times the input amplitude, and H has zeros at 100, 150, 250 and 300 MHz. The transfer function and its model are described in `doc/transfer.md`.

The block exists as a schematic only. Its layout is not drawn yet, so `signoff run` judges every row of the specification on the schematic (the items `ROW/schematic`), and the extracted items stay open in `signoff/pending`.

![cs_filter schematic](figures/cs_filter_sch.png)

The schematic, its symbol and this picture are written by `python -m salve.cs_filter_schematic --png doc/figures/cs_filter_sch.png`, and a test requires the committed views to equal its output. Every part is a cell of the library, the switches and the array signed off with their layouts and the LNTA so far on its schematic, and the block holds no ideal element.

## Ports

| Port | Direction | Function |
|---|---|---|
| `vdd`, `vss` | supply | 1.62 V to 1.98 V |
| `inp`, `inn` | input | Differential input. The LNTA is AC-coupled and sets its own input bias, so any source DC level works |
| `pha_p`, `pha_n` | input | Commutation phases of path A (+1 and -1), logic levels |
| `phb_p`, `phb_n` | input | Commutation phases of path B |
| `rsta`, `rstb` | input | Reset of path A and path B |
| `rda`, `rdb` | input | Readout of path A and path B |
| `outp`, `outn` | output | Held sample, shared by both paths. Every bench loads each side with 100 fF |

Each logic input drives only the input inverters of the switches that it controls, and every switch gate is charged from `vdd`, so the gate-drive current counts in the supply current.

## Circuit

| Part | Instances | Cell | Connection |
|---|---|---|---|
| LNTA | `xlnta` | `lnta` | Input `inp`, `inn`, outputs `op`, `on`, reset level `vcm` (see `doc/lnta.md`) |
| Commutator of path A | `xca1` to `xca4` | `tgate_n2` | `pha_p` joins `op` to `pa1` and `on` to `pa2`, `pha_n` joins `op` to `pa2` and `on` to `pa1` |
| Commutator of path B | `xcb1` to `xcb4` | `tgate_n2` | The same on `pb1`, `pb2` with `phb_p`, `phb_n` |
| Reset | `xrap`, `xra1`, `xra2`, `xrbp`, `xrb1`, `xrb2` | `tgate_n25` | Across the plates, and from each plate to `vcm` |
| Readout | `xrda1`, `xrda2`, `xrdb1`, `xrdb2` | `tgate_n5` | Plate 1 to `outp`, plate 2 to `outn` |
| C0 | `xarray` | `mimarray_c0` | Group A between `pa1` and `pa2`, group B between `pb1` and `pb2`, dummies and ring to `vss` |

Each group of `mimarray_c0` holds ten 15.7 µm units, five with the top plate on plate 1 and five anti-parallel, so both plates of C0 carry the same parasitics. C0 is 5.02 pF at tt, 5.67 pF at the high capacitor corner and 4.42 pF at the low one. The reset switch keeps 2·Ron·C0 within 1.45 ns at every corner, and the switch resistances at the real signal level are tabulated in `doc/switch.md`.

## Timing

Times run from the start t0 of a path's window. Path B is path A delayed by 20 ns.

| Input | High from | High until |
|---|---|---|
| `ph?_p` | t0 + 5k ns + gap/2 | t0 + 5k + 2.5 ns - gap/2 (k = 0 to 3) |
| `ph?_n` | t0 + 5k + 2.5 ns + gap/2 | t0 + 5k + 5 ns - gap/2 |
| `rd?` | t0 + 21.25 ns | t0 + 31.25 ns |
| `rst?` | t0 + 28.75 ns | t0 + 38.75 ns |
| Sample instant | t0 + 28.5 ns | |

The gap is 50 ps, centred on the ideal edges, and every edge takes 50 ps in the benches. The readout and the reset overlap for 2.5 ns, so the reset also clears `outp` and `outn` before the other path reads out.

The gap comes from the drivers bench (`salve/benches/drivers.py`). It drives the phase inputs for one 40 ns cycle and reads, at vdd/2, when the switch gate (`gn`) of each commutator falls and when the next one rises. In each `tgate_n2` the falling edge of `en` reaches the gate later than the rising edge, so with no gap at the inputs the gates of two phases overlap by up to 12.4 ps (ss, 1.62 V, -40 °C). With the 50 ps gap every gap at the gates stays above 35 ps. The table was printed by `python -m pytest -s tests/test_cs_filter_drivers.py` on the schematic with junctions at commit 3e67a33, and CI holds every gap above zero at the six corners.

| Corner | Smallest gap within path A (ps) | Within path B (ps) | Path A to B (ps) | Path B to A (ps) |
|---|---:|---:|---:|---:|
| tt | 40.52 | 40.55 | 42.85 | 42.87 |
| ss_1v62_m40c | 35.72 | 35.76 | 38.68 | 38.69 |
| ss_1v62_125c | 40.26 | 40.29 | 43.03 | 43.05 |
| ff_1v98_m40c | 42.63 | 42.65 | 44.96 | 44.97 |
| sf_1v62_125c | 37.63 | 37.65 | 40.94 | 40.96 |
| fs_1v62_m40c | 41.70 | 41.74 | 43.57 | 43.59 |

During a gap the LNTA current charges its own output nodes, and the next phase takes that charge onto C0. The charge is kept, and each edge of s(t) moves by half the gap, so the gap costs no gain.

## Figures at the six corners

The benches `gain`, `rejection` and `match` are registered in `signoff/salve.toml` with `cell = "cs_filter"`. The figures below were printed by `signoff run signoff/salve.toml` at commit 58b65f2, with the reworked LNTA (`doc/lnta.md`), on the schematic netlist `build/spice/cs_filter.spice`, which is written in the kit's simulation form with the junction areas of every device. Where a figure belongs to a path, path A is given first. `gm_ms`, `c0_pf` and `gain_db` are the `gain` bench's datasheet figures, taken from its logs in the same run. The `gain` bench reads Gm with `outp` and `outn` joined by a 0 V source, so their difference is held and the LNTA's CMFB sets their common mode, and it fails if the LNTA's bleeders carry a current in that run that lies outside their range in the offset run by more than 1%.

| Corner | Gm (mS) | C0 (pF) | Gain (dB) | `gain_error_db` | Supply (mA) | `path_mismatch_pct` |
|---|---:|---:|---:|---:|---:|---:|
| tt | 1.337 | 5.024 | 10.13 / 10.13 | -0.465 / -0.466 | 0.831 | -0.0073 |
| ss_1v62_m40c | 1.273 | 5.670 | 8.65 / 8.65 | -0.474 / -0.474 | 0.626 | -0.0212 |
| ss_1v62_125c | 1.157 | 5.670 | 7.77 / 7.77 | -0.518 / -0.520 | 0.848 | -0.0229 |
| ff_1v98_m40c | 1.560 | 4.418 | 12.60 / 12.60 | -0.456 / -0.456 | 0.865 | -0.0028 |
| sf_1v62_125c | 1.223 | 5.024 | 9.32 / 9.32 | -0.504 / -0.506 | 0.932 | -0.0193 |
| fs_1v62_m40c | 1.385 | 5.024 | 10.43 / 10.43 | -0.480 / -0.480 | 0.710 | -0.0215 |

| Corner | 100 MHz (dB) | 150 MHz (dB) | 250 MHz (dB) | 300 MHz (dB) |
|---|---:|---:|---:|---:|
| tt | 44.45 / 44.45 | 39.90 / 39.89 | 44.85 / 44.83 | 54.27 / 54.29 |
| ss_1v62_m40c | 44.98 / 45.01 | 40.00 / 40.03 | 47.87 / 47.78 | 54.75 / 54.84 |
| ss_1v62_125c | 42.94 / 42.83 | 38.67 / 38.66 | 45.79 / 45.60 | 52.76 / 52.80 |
| ff_1v98_m40c | 44.42 / 44.47 | 40.00 / 40.02 | 43.45 / 43.43 | 52.03 / 52.02 |
| sf_1v62_125c | 42.27 / 42.20 | 38.48 / 38.44 | 44.95 / 44.89 | 55.35 / 55.32 |
| fs_1v62_m40c | 44.42 / 44.46 | 38.99 / 39.03 | 45.94 / 45.84 | 53.32 / 53.38 |

Every row is met at the six corners on the schematic. The gain error lies between -0.46 dB and -0.52 dB against ±1 dB, the rejection is at least 38.44 dB against 30 dB, the nominal path mismatch stays within ±0.023% against ±1%, and the supply current is at most 0.93 mA against 2 mA. The 150 MHz offset is the worst of the four at every corner, as the leak budget predicts. Against the run at commit f9f3c66, with the first transistor-level LNTA, the gain error is 0.06 dB to 0.11 dB smaller at every corner, as the reworked LNTA's Gm droops less. The rejection at 150 MHz is 0.2 dB and 0.7 dB higher at the two 125 °C corners, where the reworked output nodes leak less, and 0.2 dB to 0.5 dB lower at the other four, so the worst corner (sf, 1.62 V, 125 °C) gains 0.7 dB.

With the signed-off extracted switches, C0 array, input pair and mirrors in place of their schematics, the gain error fails the ±1 dB row at every corner, so the row is unmet after extraction, not only unbuilt.

## Mismatch

The row `path_mismatch` is judged over 40 mismatch samples at tt with fixed seeds. In the same run the mean of `path_mismatch_pct` is +0.017% and sigma 0.094%, so mean ± 3σ spans -0.27% to +0.30% against ±1%. The worst sample reads +0.25%. The two paths share the LNTA, so its offset and Gm do not appear in the mismatch, which comes from the switches and the MIM units. With the first transistor-level LNTA the same samples spread with a sigma of 0.25% (`signoff run` at commit f9f3c66).

`make characterize` runs the `match` bench, as signoff runs it, on the same 40 seeds at ss, 1.62 V, -40 °C and fs, 1.62 V, -40 °C, the corners where the n-only commutators have the least gate drive (`salve/characterize/sampled.py`, report in `build/characterize/sampled/sampled.md`). At commit 58b65f2:

| Corner | `path_mismatch_pct`, mean ± 3σ | Worst sample | Nominal gain (dB) | Least gain of a sample (dB) |
|---|---|---:|---:|---:|
| ss_1v62_m40c | -0.32% to +0.33% | +0.27% | 8.37 | 7.70 (0.67 dB under) |
| fs_1v62_m40c | -0.26% to +0.27% | +0.23% | 10.21 | 9.60 (0.60 dB under) |

The gain here is taken from the `match` bench's sample of a 10 mV tone at 200 MHz, 20 log10(|sample|/10 mV), which reads 0.22 dB to 0.28 dB under the `gain` bench's figure at these corners. No sample lies more than 1 dB under the nominal gain, and the spread of the gain (sigma 0.23 dB and 0.21 dB) is mostly the spread of the LNTA's bias current, which sets its Gm. With the first reworked bias (commit e19d214) one sample lay 1.32 dB and 1.19 dB under at the two corners, and with the first transistor-level LNTA (commit f9f3c66) 12 of 40 samples at ss, 1.62 V, -40 °C lay more than 1 dB under, down to -7.9 dB, because their LNTA outputs sat so far from `vcm` that the commutators barely conducted (`doc/lnta.md`).

The kit's transistor models scale their mismatch by their own `mult` parameter. The simulated netlists carry `mult` equal to `m` on every transistor, because they are written in the kit's simulation form. Before `mult` was carried, the same 40 samples at tt read a sigma of 18% in `signoff sim signoff/salve.toml match --schematic --samples 40`, because a device drawn with m = 32 drew the mismatch of one finger.

## Against the model

`python -m salve.characterize.cs_filter` (part of `make characterize`) runs the `gain` and `rejection` benches at the six corners and compares them with the H(f) model of `salve/transfer.py`. It reads Cp and gout of the LNTA output nodes from the block's netlist, with every commutator open, from equal and opposite AC currents at `op` and `on` at 200 MHz. From them it computes the leak time constant tau = C0/(Cp/(Tc/2) + gout/2) and the model's H with that leak. The model has ideal edges and no gap.

The table was written by `python -m salve.characterize.cs_filter` at commit 58b65f2 (866 s of CPU, on a machine shared with other runs), on the same schematic netlist, with junctions, and with the same figures as the sign-off run. Path A is shown, and path B lies within 0.19 dB of it everywhere.

| Corner | Cp (fF) | gout (µS) | tau (ns) | Gain measured / model / leaky model (dB) | 100 MHz measured / leaky (dB) | 150 MHz | 250 MHz | 300 MHz |
|---|---:|---:|---:|---|---|---|---|---|
| tt | 28.0 | 1.89 | 414 | 10.133 / 10.599 / 10.390 | 44.45 / 44.39 | 39.90 / 40.25 | 44.85 / 44.69 | 54.27 / 53.93 |
| ss_1v62_m40c | 28.0 | 1.60 | 472 | 8.653 / 9.127 / 8.944 | 44.98 / 45.52 | 40.00 / 41.39 | 47.87 / 45.83 | 54.75 / 55.06 |
| ss_1v62_125c | 32.7 | 2.82 | 391 | 7.773 / 8.292 / 8.070 | 42.94 / 43.89 | 38.67 / 39.75 | 45.79 / 44.19 | 52.76 / 53.43 |
| ff_1v98_m40c | 25.2 | 2.05 | 397 | 12.600 / 13.056 / 12.838 | 44.42 / 44.03 | 40.00 / 39.89 | 43.45 / 44.33 | 52.03 / 53.57 |
| sf_1v62_125c | 30.0 | 3.38 | 367 | 9.321 / 9.825 / 9.590 | 42.27 / 43.33 | 38.48 / 39.19 | 44.95 / 43.63 | 55.35 / 52.87 |
| fs_1v62_m40c | 29.2 | 1.85 | 398 | 10.427 / 10.908 / 10.690 | 44.42 / 44.05 | 38.99 / 39.91 | 45.94 / 44.35 | 53.32 / 53.59 |

Cp and gout here are those of the LNTA output nodes inside the block, with the four off commutators on each node and without the 10 fF allowance, so tau is longer than the `leak_ns` of `doc/lnta.md` (297 ns to 424 ns).

The measured gain lies 0.46 dB to 0.52 dB below Gm/C0·|H(200 MHz)| at the six corners, within the 1 dB asked of it. The leak accounts for 0.18 dB to 0.24 dB of that (the difference between the two models), and the 100 fF output load for 0.09 dB, which leaves about 0.15 dB to 0.21 dB for the readout, the plate parasitics and charge injection. At 150 MHz, the binding offset, the measured rejection lies between 1.39 dB below and 0.12 dB above the leaky model at every corner. At 100 MHz it lies within 1.2 dB of the model, and at 250 MHz and 300 MHz within 2.5 dB, with the largest differences at ss, 1.62 V, -40 °C (+2.0 dB at 250 MHz) and sf, 1.62 V, 125 °C (+2.5 dB at 300 MHz). Near a zero of H the leak's residue adds to other small errors whose phase the model does not carry, and this run does not show which error it is.

## Faults

| Fault | Patch | Caught by, in `signoff run` at commit 58b65f2 |
|---|---|---|
| One unit of path B dropped | `tests/faults/drop_unit_cap_path_b.patch` turns one path B unit of `mimarray_c0` into a dummy, in the array generator and in the array's schematic | `spec:path_mismatch_nominal/schematic`: -9.61% to -9.70% at the six corners |
| Phases of the two paths swapped | `tests/faults/swap_path_phases.patch` connects the commutator of path A to the phases of path B and the reverse, in the schematic writer and the schematic | `spec:gain_error/schematic`: 129 dB to 154 dB at the six corners, because the Gm reading with path A's phase held finds no current |

Both patches begin by saying that they are deliberate test bugs, and signoff rebuilds the views with `make views` in a copy of the project before it runs the row.

## Bench cost

ngspice CPU time of one run at tt on the schematic with junctions, from the benches' logs in the CI run at commit 3b9af7b (the `drivers` bench, which no row runs, from `tests/test_cs_filter_drivers.py` at commit c8604b6):

| Bench | Transients | CPU time (s) |
|---|---:|---:|
| `gain` | 3 and the Gm AC run | 32.5 |
| `rejection` | 11 | 122.0 |
| `match` | 1 | 19.0 |
| `drivers` | 1 | 30.4 |

The whole `signoff run` at commit 3b9af7b took 6 min 4 s of wall time and 43.5 min of CPU on eight cores, of which the spec runs took 294 s of wall time and the two faults 69 s.

## Open items

- The gain error fails its row with the extracted sub-cells. The block has no layout, so the extracted items of every row and the row `area` are open in `signoff/pending`.
- The block's 40 samples at ss, 1.62 V, -40 °C and fs, 1.62 V, -40 °C are characterised by `make characterize` and judged by no row, and the rest of the operating range is not characterised yet (`range:grid`).
- No row judges the drivers bench, because its extracted item could not be listed as pending. `tests/test_cs_filter_drivers.py` holds the gaps instead.
