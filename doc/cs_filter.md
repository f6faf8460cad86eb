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

The gap comes from the drivers bench (`salve/benches/drivers.py`). It drives the phase inputs for one 40 ns cycle and reads, at vdd/2, when the switch gate (`gn`) of each commutator falls and when the next one rises. In each `tgate_n2` the falling edge of `en` reaches the gate later than the rising edge, so with no gap at the inputs the gates of two phases overlap by up to 12.4 ps (ss, 1.62 V, -40 °C). With the 50 ps gap every gap at the gates stays above 37 ps. The table was printed by `python -m pytest -s tests/test_cs_filter_drivers.py` on the schematic at commit c8604b6, and CI holds every gap above zero at the six corners.

| Corner | Smallest gap within path A (ps) | Within path B (ps) | Path A to B (ps) | Path B to A (ps) |
|---|---:|---:|---:|---:|
| tt | 41.74 | 41.76 | 45.00 | 45.02 |
| ss_1v62_m40c | 37.75 | 37.78 | 42.62 | 42.63 |
| ss_1v62_125c | 41.75 | 41.78 | 45.71 | 45.74 |
| ff_1v98_m40c | 42.88 | 42.90 | 46.00 | 46.01 |
| sf_1v62_125c | 38.82 | 38.84 | 42.70 | 42.71 |
| fs_1v62_m40c | 43.51 | 43.53 | 46.57 | 46.59 |

During a gap the LNTA current charges its own output nodes, and the next phase takes that charge onto C0. The charge is kept, and each edge of s(t) moves by half the gap, so the gap costs no gain.

## Figures at the six corners

The benches `gain`, `rejection` and `match` are registered in `signoff/salve.toml` with `cell = "cs_filter"`. The figures below were printed by `signoff run signoff/salve.toml` (from `make`) at commit e02a91c, on the schematic netlist `build/spice/cs_filter.spice`. Where a figure belongs to a path, path A is given first. `gm_ms`, `c0_pf` and `gain_db` are the `gain` bench's datasheet figures, taken from its logs in the same run.

| Corner | Gm (mS) | C0 (pF) | Gain (dB) | `gain_error_db` | Supply (mA) | `path_mismatch_pct` |
|---|---:|---:|---:|---:|---:|---:|
| tt | 1.398 | 5.024 | 10.571 / 10.571 | -0.417 / -0.417 | 0.849 | -0.0020 |
| ss_1v62_m40c | 1.305 | 5.670 | 8.905 / 8.906 | -0.436 / -0.435 | 0.634 | -0.0089 |
| ss_1v62_125c | 1.219 | 5.670 | 8.294 / 8.293 | -0.450 / -0.451 | 0.884 | 0.0060 |
| ff_1v98_m40c | 1.614 | 4.418 | 12.937 / 12.938 | -0.413 / -0.413 | 0.878 | -0.0025 |
| sf_1v62_125c | 1.280 | 5.024 | 9.753 / 9.752 | -0.466 / -0.467 | 0.979 | 0.0109 |
| fs_1v62_m40c | 1.409 | 5.024 | 10.623 / 10.624 | -0.429 / -0.428 | 0.706 | -0.0120 |

| Corner | 100 MHz (dB) | 150 MHz (dB) | 250 MHz (dB) | 300 MHz (dB) |
|---|---:|---:|---:|---:|
| tt | 46.11 / 46.12 | 42.09 / 42.09 | 46.35 / 46.36 | 56.13 / 56.17 |
| ss_1v62_m40c | 47.12 / 47.14 | 42.69 / 42.71 | 48.10 / 48.08 | 58.25 / 58.26 |
| ss_1v62_125c | 43.32 / 43.27 | 40.07 / 40.03 | 47.69 / 47.65 | 61.01 / 60.98 |
| ff_1v98_m40c | 46.55 / 46.61 | 42.15 / 42.17 | 45.06 / 45.06 | 53.21 / 53.21 |
| sf_1v62_125c | 42.84 / 42.80 | 39.26 / 39.21 | 46.01 / 45.96 | 58.27 / 58.24 |
| fs_1v62_m40c | 46.05 / 46.06 | 41.64 / 41.65 | 47.04 / 47.03 | 57.16 / 57.23 |

Every row is met with margin. The gain error lies between -0.41 dB and -0.47 dB against ±1 dB, the rejection is at least 39.2 dB against 30 dB, the nominal path mismatch stays within ±0.012% against ±1%, and the supply current is at most 0.98 mA against 2 mA. The 150 MHz offset is the worst of the four at every corner, as the leak budget predicts.

## Mismatch

The row `path_mismatch` is judged over 40 mismatch samples at tt with fixed seeds. In the same run the mean of `path_mismatch_pct` is -0.028% and sigma 0.19%, so mean ± 3σ spans -0.60% to +0.55% against ±1%. The worst sample reads -1.14%. The two paths share the LNTA, so its offset and Gm do not appear in the mismatch, which comes from the switches and the MIM units.

The kit's transistor models scale their mismatch by their own `mult` parameter, while the LVS form of the netlist gives a multiplier as `m` alone. Without `mult`, a device drawn with m = 32 would draw the mismatch of one finger, which is 5.7 times too large. The netlists of the schematic-only cells therefore get `mult` equal to `m` on every transistor (`xschem/views.mk`). Before that change the same 40 samples read a sigma of 18% in `signoff sim signoff/salve.toml match --schematic --samples 40`, because in a few samples the LNTA's output common mode left its range and the gain of both paths collapsed.

## Against the model

`python -m salve.characterize.cs_filter` (part of `make characterize`) runs the `gain` and `rejection` benches at the six corners and compares them with the H(f) model of `salve/transfer.py`. It reads Cp and gout of the LNTA output nodes from the block's netlist, with every commutator open, from equal and opposite AC currents at `op` and `on` at 200 MHz. From them it computes the leak time constant tau = C0/(Cp/(Tc/2) + gout/2) and the model's H with that leak. The model has ideal edges and no gap.

The table was written by `python -m salve.characterize.cs_filter` at commit c8604b6 (992 s of CPU), on the same schematic netlist and with the same figures as the sign-off run. Path A is shown, and path B lies within 0.07 dB of it everywhere.

| Corner | Cp (fF) | gout (µS) | tau (ns) | Gain measured / model / leaky model (dB) | 100 MHz measured / leaky (dB) | 150 MHz | 250 MHz | 300 MHz |
|---|---:|---:|---:|---|---|---|---|---|
| tt | 22.0 | 1.30 | 531 | 10.571 / 10.988 / 10.825 | 46.11 / 46.55 | 42.09 / 42.41 | 46.35 / 46.85 | 56.13 / 56.09 |
| ss_1v62_m40c | 21.7 | 1.14 | 612 | 8.905 / 9.341 / 9.200 | 47.12 / 47.78 | 42.69 / 43.65 | 48.10 / 48.08 | 58.25 / 57.32 |
| ss_1v62_125c | 26.5 | 2.79 | 473 | 8.294 / 8.744 / 8.561 | 43.32 / 45.53 | 40.07 / 41.40 | 47.69 / 45.84 | 61.01 / 55.08 |
| ff_1v98_m40c | 20.2 | 1.31 | 506 | 12.937 / 13.351 / 13.179 | 46.55 / 46.12 | 42.15 / 41.99 | 45.06 / 46.42 | 53.21 / 55.66 |
| sf_1v62_125c | 26.2 | 3.64 | 409 | 9.753 / 10.219 / 10.007 | 42.84 / 44.27 | 39.26 / 40.14 | 46.01 / 44.58 | 58.27 / 53.82 |
| fs_1v62_m40c | 22.0 | 1.19 | 534 | 10.623 / 11.052 / 10.890 | 46.05 / 46.59 | 41.64 / 42.46 | 47.04 / 46.89 | 57.16 / 56.13 |

Cp and gout here are those of the LNTA output nodes inside the block, with the four off commutators on each node and without the 10 fF allowance, so tau is longer than the `leak_ns` of `doc/lnta.md` (303 ns to 408 ns).

The measured gain at tt is 0.42 dB below Gm/C0·|H(200 MHz)|, within the 1 dB asked of it. The leak accounts for 0.16 dB of that and the 100 fF output load for 0.09 dB, which leaves about 0.17 dB for the readout, the plate parasitics and charge injection. At 150 MHz, the binding offset, the measured rejection lies between 1.37 dB below and 0.18 dB above the leaky model at every corner. At 100 MHz and 250 MHz it lies within 2.3 dB of the model everywhere, and at 300 MHz within 2.5 dB at tt and the cold corners. At the two 125 °C corners the 300 MHz rejection reads 4.4 dB to 5.9 dB better than the model, so there the leak budget does not explain the figure within 3 dB. Near a zero of H the leak's residue adds to other small errors whose phase the model does not carry, and this run does not show which error it is.

## Faults

| Fault | Patch | Caught by, in `signoff run` at commit e02a91c |
|---|---|---|
| One unit of path B dropped | `tests/faults/drop_unit_cap_path_b.patch` turns one path B unit of `mimarray_c0` into a dummy, in the array generator and in the array's schematic | `spec:path_mismatch_nominal/schematic`: -9.65% to -9.74% at the six corners |
| Phases of the two paths swapped | `tests/faults/swap_path_phases.patch` connects the commutator of path A to the phases of path B and the reverse, in the schematic writer and the schematic | `spec:gain_error/schematic`: 136 dB to 155 dB at the six corners, because the Gm reading with path A's phase held finds no current |

Both patches begin by saying that they are deliberate test bugs, and signoff rebuilds the views with `make views` in a copy of the project before it runs the row.

## Bench cost

CPU time of one run at tt on the schematic, measured with `/usr/bin/time` at commit c8604b6 with the corner header that signoff wrote:

| Bench | Transients | CPU time (s) |
|---|---:|---:|
| `gain` | 3 and the Gm AC run | 33.6 |
| `rejection` | 11 | 126.6 |
| `match` | 1 | 20.3 |
| `drivers` | 1 | 30.4 |

The whole `signoff run` at commit e02a91c took 6 min 10 s of wall time and 40 min of CPU on eight cores, of which the spec runs took 274 s of wall time and the two faults 86 s.

## Open items

- The block has no layout, so the extracted items of every row and the row `area` are open in `signoff/pending`.
- The schematic netlists carry no source and drain areas, because the signed-off cells are netlisted in the LVS form. With the kit's simulation form (junction areas estimated from W) the block reads a gain error of -0.82 dB and 36.6 dB of rejection at 150 MHz at sf, 1.62 V, 125 °C, against -0.47 dB and 39.2 dB here. In that form the LNTA alone misses its own flatness target (-0.32 dB at tt, -0.37 dB at sf, 1.62 V, 125 °C, against ±0.2 dB) and its leak target (243 ns at sf, 1.62 V, 125 °C, against 250 ns), so the extracted LNTA needs its drain junctions kept small. These runs were made with scratch netlists written by xschem with `lvs_netlist 0` and are not in the repository.
- The 40 mismatch samples at ss, 1.62 V, -40 °C and the rest of the operating range are not run yet (`range:grid`).
- No row judges the drivers bench, because its extracted item could not be listed as pending. `tests/test_cs_filter_drivers.py` holds the gaps instead.
