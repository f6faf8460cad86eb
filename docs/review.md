# Design review

The design review of the plan found eleven faults, each with a fix that the plan now carries. This table says, for each, which test or run shows the fix in the project, or that the part it concerns is not built yet. A later review of the plan found one more case, listed at the end.

| # | Finding | State | Shown by |
|---|---|---|---|
| 1 | The planted guard-ring fault could not be caught | Partly built | Mixed primitives have one ring per device type: every `tgate` cell has a p-tap ring to `vss` around its n transistors and an n-tap ring to `vdd` around its p transistors (`tests/test_tgate.py::test_rings_enclose_their_devices`, and LVS of the four `tgate` cells in `signoff run`). The guard-ring check, its list of required rings and the fault are not built yet (`fault:delete_guard_ring` in `signoff/pending`). |
| 2 | Faults would be judged on a stale build | Built, no fault yet | `make views` builds every GDS and netlist and nothing else, and `make signoff` depends on it (`Makefile`). Each `[[fault]]` will use `build = "make views"`. No fault is listed yet. |
| 3 | Mid-rail switches stop conducting at 1.62 V and -40 °C | Switch built, block not built | The locked corners include ss and fs at 1.62 V and -40 °C. The switches are n-only and sized for a 0.5 V signal. `docs/switch.md` gives the resistance of each switch at 0.5 V and vdd/2 at all six corners, from `make characterize` on the extracted cells. The reset switch `tgate_n25` stays under the 145 Ω that the 10 ns reset needs at every corner. The reset residue of the block is not measured yet. |
| 4 | The input coupling network corrupts the measured rejection | Not built | The benches and the ideal netlist with the coupling network are not written yet (`model:hf`, `salve:spec:rejection_*`). |
| 5 | The ideal-netlist checks sat at zero | Not built | The ideal netlist with unequal paths and the 1 pF load case is not written yet (`model:hf`). |
| 6 | CI did not fit 60 minutes on two cores | Measured for what exists | No bench exists yet. `.ci/run` on a clean clone with an empty HOME took 86 s of wall time on eight cores at commit a6bdea3, and `signoff run` alone took 21 s of CPU and 9 s of wall time at commit c3fb9a2. Each issue that adds a bench measures it again. |
| 7 | The lock did not allow range rows | Built | The locked pending list holds `range:*`, and `signoff lock` passes in every `signoff run`. |
| 8 | Path mismatch was measured only where its corner term vanishes | Not built | The row `path_mismatch_nominal` is in the locked limits. The block and its `match` bench are not built yet. |
| 9 | The capacitor array area was underestimated | Not built | The MIM array generator is not written yet (`cell:mim_array`). |
| 10 | Part of the gate-drive current bypassed the supply row | Built in the switch | `en` drives only the input inverter inv0 of each `tgate`, and every switch gate is driven by an inverter powered from the cell's `vdd` (schematics `xschem/tgate_*.sch`, which the layouts match in LVS). The `supply_current` row of the block is not measured yet. |
| 11 | Break before make must hold at the gates | Partly built | `docs/switch.md` gives the delay from `en` to the switch gate for both edges at all six corners on the extracted cells (82 ps to 344 ps for the n-only switches), which the phase gap must cover, and the n-to-p gate skew of `tgate_np` (within ±33 ps). The driver bench of the block, which prints the smallest gap at the switch gates, is not built yet. |

## Second review

A second reading of the plan raised one case. The shortest simulation that shows it was run, and the case held.

| # | Case | State | Shown by |
|---|---|---|---|
| 1 | Gm is read too low at 10 MHz, which hides a real gain loss in `gain_error` | Not built | See below. The rule is carried by the pending row `salve:spec:gain_error` until the `gain` bench exists. |

The `gain` bench reads Gm as the current into `outp` and `outn` through the readout switches while C0 shunts the plates. With a 5 µm readout switch at ss, 1.62 V, -40 °C (524 Ω from the plan's 2.62 kΩ for 1 µm) and 10 pF per side, the current at 10 MHz is 0.45 dB low. An input high-pass corner at 1.9 MHz takes another 0.15 dB. A deck with a 2 mS transconductor, 10 pF per side, 524 Ω readout resistors and a 1 nF, 83.8 Ω coupling network read Gm 0.60 dB low (ngspice 45, `.ac` at 10 MHz, run on 2026-12-19). Because Gm divides the measured gain, `gain_error_db` would then read 0.6 dB too high, and a true error of -1.4 dB would pass as -0.8 dB.

The rule for the `gain` bench is therefore: the Gm reading adds the C0 current (jωC0 times the saved plate voltage) to the current read at the outputs, and divides out the coupling network's gain at 10 MHz and at 200 MHz. Its test runs the ideal netlist with 500 Ω readout resistors and the coupling network, and must recover the ideal netlist's Gm within 0.1%.

`tgate_n5` as now drawn reads 488 Ω at ss, 1.62 V, -40 °C on the extracted cell (`docs/switch.md`), close to the 524 Ω of the case.
