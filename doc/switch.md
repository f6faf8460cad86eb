# CMOS switch

The switch `tgate` connects `a` to `b` while `en` is high. It is the one switch of the charge sampler: the commutators, the reset and the readout are all built from it. Every switch of the block passes a node near the reset level of about 0.5 V, where an nfet keeps about 0.3 V of overdrive even at ss, 1.62 V, -40 °C. The plan therefore uses the n-only form, and the n+p form is kept for nodes that swing towards mid-rail.

`en` drives only a small input inverter (inv0). Each switch gate has its own driver, powered from `vdd`, so the whole gate-drive current is drawn from the cell's supply. In the n+p form the p gate needs one more inversion than the n gate (inv1). An always-on pass gate (tg) in the n path gives that path the same delay, so that the two gates move together.

| Net path | Stages |
|---|---|
| n gate | `en` → inv0 → `enb` → drv_n → `gn` (n-only form) |
| n gate, n+p form | `en` → inv0 → `enb` → tg → `enbd` → drv_n → `gn` |
| p gate, n+p form | `en` → inv0 → `enb` → inv1 → `enbb` → drv_p → `gp` |

## Ports

| Port | Direction | Function |
|---|---|---|
| `a`, `b` | inout | Switch terminals, labelled on met2 (n-only) or met3 (n+p) at the right of the cell |
| `en` | input | Logic enable, high closes the switch |
| `vdd` | supply | Top side of the n-tap ring, which also ties every n-well |
| `vss` | supply | Bottom side of the p-tap ring, which also ties the substrate |

## Signed-off cells

All devices have L = 0.15 µm. Sizes are given as width per finger times fingers.

| Cell | Use in the plan | Switch nfet | Switch pfet | inv0 n / p | drv_n n / p | inv1 n / p | tg n / p | drv_p n / p | Area (µm²) |
|---|---|---|---|---|---|---|---|---|---|
| `tgate_n2` | commutator | 1 × 2 | | 0.42 / 0.84 | 0.5 / 1 | | | | 85.7 |
| `tgate_n5` | readout | 2.5 × 2 | | 0.42 / 0.84 | 1 / 2 | | | | 108.7 |
| `tgate_n25` | reset | 2.5 × 10 | | 0.42 / 0.84 | 1 × 3 / 2 × 3 | | | | 159.6 |
| `tgate_np` | mid-rail nodes | 2.5 × 2 | 2.5 × 4 | 0.84 / 1.68 | 1 / 2 | 0.65 / 0.84 × 2 | 0.42 / 0.84 | 1 × 2 / 2 × 2 | 224.1 |

The areas are the `area_um2` figures of `signoff run signoff/salve.toml` at commit d0a80ef.

The schematics (`xschem/<cell>.sch`) draw every transistor as one device a finger, with the sizes of the table (the switch nfet of `tgate_n5` is W = 2.5, mult = 2), as Magic extracts the layout. The layout shares the diffusion between the fingers of a device, so each finger sets ad, as, pd and ps to its share of the kit symbol's estimate for the whole row. The n switch has `a` on its source pin, because the layout takes `a` out on the outer diffusion strips, which are the source columns of the device. The estimate in a simulated schematic then gives `a` the larger side, as the layout does.

## Layout

The n transistors sit in one row inside a p-tap ring tied to `vss`, and the p transistors in a row above it inside an n-tap ring tied to `vdd`, whose n-well covers the whole row. Each inverter is one column: a met2 wire joins its two gate contacts, and a met3 wire in a lane at its right joins its two drains. The nets between columns run on two met1 tracks in the channel between the rings. The switch terminals leave both rings on met2 to the right. Sources and drains of every transistor are gathered on met2 buses on the far side of the diffusion from the gate contacts.

The tg pass gate has its n gate tied to the `vdd` ring and its p gate to the `vss` ring. Its sizes and those of inv1 were chosen in ngspice against the extracted cell at the six sign-off corners. inv1's pull-down balances the falling edge of `en` and its pull-up the rising edge.

## Resistance and gate timing

The table comes from `make characterize` at commit d0a80ef on 2026-12-19 (152 s of CPU for the extraction and the 24 ngspice runs). The same command at commit 4716ea7 (144 s of CPU) printed every figure of this section again, digit for digit. It runs `signoff extract` on the four cells with wire resistance (`parasitics = "rc"`), then `python -m salve.characterize.switch` on the extracted netlists with the kit's models of each corner's process. Ron is 10 mV divided by the DC current from `a` to `b` with `en` high, at the real signal level of 0.5 V and at vdd/2. The delays run from `en` to `gn`, both at vdd/2, with a 50 ps edge on `en` and 100 fF on `b`. The skew is t(gp) - t(gn) at vdd/2, so a positive value means that the p gate moves after the n gate.

| Cell | Corner | Ron at 0.5 V (Ω) | Ron at vdd/2 (Ω) | en to gn, rise (ps) | en to gn, fall (ps) | gp - gn, rise (ps) | gp - gn, fall (ps) |
|---|---|---:|---:|---:|---:|---:|---:|
| tgate_n2 | tt | 860 | 6813 | 107.6 | 123.3 | | |
| tgate_n2 | ss_1v62_m40c | 1419 | 188923 | 158.8 | 184.2 | | |
| tgate_n2 | ss_1v62_125c | 1769 | 19106 | 153.9 | 167.1 | | |
| tgate_n2 | ff_1v98_m40c | 519 | 2053 | 82.4 | 94.4 | | |
| tgate_n2 | sf_1v62_125c | 1240 | 5745 | 118.0 | 137.2 | | |
| tgate_n2 | fs_1v62_m40c | 1459 | 317375 | 133.5 | 148.5 | | |
| tgate_n5 | tt | 328 | 1927 | 123.6 | 141.8 | | |
| tgate_n5 | ss_1v62_m40c | 488 | 40296 | 180.0 | 210.6 | | |
| tgate_n5 | ss_1v62_125c | 613 | 5247 | 178.9 | 187.2 | | |
| tgate_n5 | ff_1v98_m40c | 210 | 681 | 92.2 | 112.0 | | |
| tgate_n5 | sf_1v62_125c | 472 | 2017 | 134.6 | 164.2 | | |
| tgate_n5 | fs_1v62_m40c | 476 | 49460 | 155.6 | 164.5 | | |
| tgate_n25 | tt | 71 | 391 | 187.2 | 229.8 | | |
| tgate_n25 | ss_1v62_m40c | 103 | 8064 | 272.7 | 344.4 | | |
| tgate_n25 | ss_1v62_125c | 128 | 1055 | 275.6 | 300.5 | | |
| tgate_n25 | ff_1v98_m40c | 47 | 142 | 137.8 | 182.9 | | |
| tgate_n25 | sf_1v62_125c | 100 | 409 | 202.6 | 266.9 | | |
| tgate_n25 | fs_1v62_m40c | 101 | 9897 | 238.8 | 266.1 | | |
| tgate_np | tt | 337 | 1565 | 189.5 | 235.1 | 19.7 | 10.3 |
| tgate_np | ss_1v62_m40c | 496 | 39174 | 274.1 | 389.1 | 33.0 | -30.8 |
| tgate_np | ss_1v62_125c | 620 | 2655 | 277.1 | 318.9 | 12.6 | 10.8 |
| tgate_np | ff_1v98_m40c | 219 | 631 | 138.5 | 176.6 | 18.7 | 12.6 |
| tgate_np | sf_1v62_125c | 479 | 1517 | 214.5 | 268.6 | 30.9 | 13.3 |
| tgate_np | fs_1v62_m40c | 484 | 31771 | 239.8 | 293.9 | 9.7 | 7.1 |

The switch holds only MOS devices, so the high and low resistor and capacitor settings of three corners do not bear on it. The extracted wire resistance and capacitance are the same at every corner.

### Reading the table

At 0.5 V every n-only switch stays within a factor of 1.7 of its tt value over the six corners. At vdd/2 the cold, low-supply corners raise Ron by a factor of about 25 (ss) and 45 (fs), which is why the plan holds every switched node near 0.5 V. The fs corner, not ss, is the worst for the nfet, because the kit's fs section shifts the nfet threshold further than its ss section.

The p half of `tgate_np` adds nothing at 0.5 V, where the pfet has only 0.5 V of gate drive. At vdd/2 it lowers Ron from 1927 Ω to 1565 Ω at tt, but at 1.62 V and -40 °C it barely helps (39.2 kΩ against 40.3 kΩ). A mid-rail node that must be switched at the cold corners needs boosted gates, not a wider pfet.

The reset switch must keep 2*Ron*C0 at most 1.45 ns with C0 = 5 pF, so Ron must stay under 145 Ω at every corner. A first version with 20 µm of nfet read 159 Ω at ss, 1.62 V, 125 °C (the same command at commit 8c13771), so the reset switch was widened to 25 µm (`tgate_n25`), which reads at most 128 Ω.

The delay from `en` to `gn` spreads from 82 ps (ff, -40 °C) to 344 ps (ss, -40 °C) across the n-only cells, and the falling edge of `en` is always the slower one. The break-before-make gap of the commutator phases must cover the difference between the two edges at the switch gates. It is set from the driver bench of the block (`salve/benches/drivers.py`), and `doc/cs_filter.md` gives its figures.

Before the pass gate was added, `tgate_np` had its p gate one inverter later than its n gate, with a skew from 78 ps to 192 ps over the six corners on the extracted cell (the same command at commit fb59b56, without wire resistance). The pass gate brings the skew within ±33 ps at the cost of about 60 ps more delay from `en` to `gn`.

### Cross-checks

Ron of `tgate_n5` at tt and 0.5 V was measured a second way, from the time constant of a 10 mV step charging 1 pF on `b` through the switch. The extracted capacitance on `b` adds to the 1 pF and is not subtracted. The table comes from the same `make characterize` run at commit d0a80ef.

| Cell | Corner | Signal (V) | Ron from DC (Ω) | Ron from RC (Ω) | Difference (%) |
|---|---|---:|---:|---:|---:|
| tgate_n5 | tt | 0.5 | 328.4 | 328.1 | -0.1 |

The plan's ngspice figure for a lone 1 µm nfet at 0.5 V and tt, 1.47 kΩ, gives 294 Ω for 5 µm. The extracted switch reads 268 Ω without wire resistance (`parasitics = "c"`, the same command at commit fb59b56, where `tgate_n5` was drawn as now) and 328 Ω with it, so about 60 Ω of `tgate_n5` comes from the contacts and wires of its terminals.

The delays and skews of `tgate_np` at tt are measured twice from the same transient, by the edge code of `salve/characterize/switch.py` and by ngspice's own `.meas`, and the command fails if the two differ by more than 1 ps. They agreed to 0.01 ps in a run of `python -m salve.characterize.switch --cells tgate_np` on 2026-12-19 at commit eb6ef1c (189.52 ps and 235.05 ps of delay, 19.73 ps and 10.31 ps of skew).
