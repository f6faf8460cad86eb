# Current mirror and common-centroid pair

The current mirror `mirror` and the common-centroid pair `ccpair` are the two matched-transistor primitives of the LNTA. The pair is its input stage, and mirrors give its bias and its current sinks. Both lay their fingers out with one row generator, `devices.row`, and both put every matched device's centroid exactly on the centre of the cell.

## Fingers and units

`devices.row(kind, w, l, columns, gates)` draws fingers of width w and length l on one continuous diffusion. `columns` names the net of every source and drain column from left to right, and `gates` names the gate net of every finger. Each column is contacted along its height and carries a met1 strip. Neighbouring fingers on one gate net share a poly bar beyond the diffusion, contacted along its length under its own met1 pad, and the npc of all bars of a row is drawn as one strip. A bar of one finger that is too short for a licon is widened outwards at the ends of the row and refused inside it.

The mirror and the pair build their rows from units of two fingers about a shared drain column. The source columns between the units are shared, so every source column of a row is on one net (`rail` in a mirror, `s` in a pair). Each row ends in dummy fingers, two at each end by default. Their gates, sources and drains are all on the source net, so LVS drops them as shorted devices and the schematics hold only the real transistors. The pad of each end's dummies is widened over the outermost column, which runs up to it.

## Current mirror

`mirror(kind, w, l, nf, m=1, k=1, cascode=None, dummies=2)` draws a diode-connected reference of nf fingers and k outputs of m·nf fingers each, all of width w and length l.

### Placement

The units of all branches share one row. They are placed in pairs mirrored about the centre of the row, and both units of a pair go to the same branch, so every branch's centroid lies on the centre. The pairs are handed out from the ends inwards to the branch with the largest share still to place, which interleaves the branches (`salve/centroid.py`, the same placer as the MIM array). The outputs are listed before the reference, so the reference lands in the middle of the row. One branch with an odd number of units takes the middle unit.

| Cell | Units along the row (dummies not shown) |
|---|---|
| `mirror_n2` | out1 out2 in out1 out2 out2 out1 in out2 out1 |
| `mirror_pcas` | out1 out2 in in out2 out1 |
| `mirror_nb` | out1 out2 out1 out2 out1 out2 out1 out2 in out2 out1 out2 out1 out2 out1 out2 out1 |
| `mirror_ns` | out1 out2 in out1 out2 out1 out2 out2 out1 out2 out1 in out2 out1 |

### Layout

The gate pad above the row is `in`. In the plain mirror the drain columns of the reference run straight up into it, which makes the diode connection, and the output drains drop to one met2 track each below the row. The `rail` columns run down past the tracks into the guard ring, which is the rail: a p-tap ring for nfet_01v8 and an n-tap ring for pfet_01v8, whose n-well covers the whole cell.

With `cascode = (w, l)`, a second row holds the cascodes, one island of the same finger count per branch, with their gates on `cas`. The mirror takes the wide-swing form: `in` drives the mirror gates and is the drain of the reference cascode, and `cas` is biased from outside. The mirror drains (`nin`, `nout1`, ...) drop to tracks below the mirror row, and met3 lanes at the sides of the cell take them up to the tracks between the rows, where the cascode sources land. The same channel holds `in` and the outputs. The mirror gate pad reaches `in` on the lowest track of that channel. The cascode islands are not common-centroid: a cascode's threshold mismatch moves its source, and so the mirror's drain voltage, and it adds only a small share to the current mismatch (see the measured figures).

### Ports

| Port | Layer | Function |
|---|---|---|
| `in` | met1 pad (plain) or met2 track (cascode) | Reference current input, the mirror gates |
| `out1` to `outk` | met2 | Output currents |
| `cas` | met1 pad | Cascode gate bias (cascode form only) |
| `rail` | met1 | The guard ring, sources and body: vss for nfet_01v8, vdd for pfet_01v8 |

The generator refuses an odd nf (the units are pairs of fingers), nf, m, k or dummies below 1 or not whole, and a set of branches in which more than one has an odd number of units (for example nf = 2 with m = 1 and k = 2), with a message that says to make nf a multiple of 4 or m even. Device sizes outside the kit's range, a cascode that is not a (w, l) pair and a kind other than nfet_01v8 or pfet_01v8 are refused as well.

## Common-centroid pair

`ccpair(kind, w, l, pattern=("ABBA", "BAAB"), dummies=2)` draws two matched transistors, A and B, in two rows of two-finger units. `pattern` gives the top row and the bottom row. The top row must read the same both ways and hold as many A units as B units, and the bottom row must be the top row with A and B exchanged. For every such pattern the centroids of A and B fall on the centre, and turning the cell by 180° about its centre maps every unit of A onto a unit of B.

The generator draws the top half of the cell and then adds the same shapes turned by 180° with A and B exchanged, so the routing of `da` is the image of the routing of `db`, and `ga` that of `gb`. Each half holds:

- the top row, turned over so that its gate pads face the middle of the cell;
- above it, the met2 tracks `s`, `da` and `db`, from the row outwards, with every column dropped to its track;
- below it, in the middle channel, the gate tracks `ga` and `gb` of the top row, and a met1 strip over the left dummies that joins `ga` to the gate track of the bottom row;
- at the left, met3 lanes for `s` and `da` that join the tracks above the top row to those below the bottom row.

The dummy gates are tied to `s` through the outermost column. A single ABBA row is not offered, because within one row no symmetry maps A onto B, so the two drains could not be wired as images of each other.

### Ports

| Port | Layer | Function |
|---|---|---|
| `da`, `db` | met3 lanes, left and right | Drains of A and B |
| `ga`, `gb` | met2, brought out to the left and right edges of the cell | Gates of A and B |
| `s` | met3 lanes on both sides | Sources, shared by both devices and the dummies |
| `body` | met1 | The guard ring: an n-tap ring for pfet_01v8, a p-tap ring for nfet_01v8 |

The generator refuses a pattern that is not two rows of A and B, rows of different length, a top row with unequal counts or that does not read the same both ways, a bottom row that is not the top row exchanged, dummies below 1 or not whole, and sizes outside the kit's range.

## Signed-off cells

| Cell | Kind | Finger (µm) | Devices | Cascode | Size (µm) | Area (µm²) |
|---|---|---|---|---|---|---:|
| `mirror_n2` | nfet_01v8 | 2 / 1 | reference 4 fingers, out1 and out2 8 fingers each (m = 2) | | 32.89 by 5.29 | 173.8 |
| `mirror_pcas` | pfet_01v8 | 2 / 1 | reference, out1 and out2 4 fingers each (m = 1) | 2 / 0.5, 4 fingers a branch | 24.79 by 11.67 | 289.3 |
| `mirror_nb` | nfet_01v8 | 2 / 2 | reference 2 fingers, out1 and out2 16 fingers each (m = 8) | | 88.81 by 5.29 | 469.4 |
| `mirror_ns` | nfet_01v8 | 2 / 1 | reference 4 fingers, out1 and out2 12 fingers each (m = 3) | | 43.13 by 5.29 | 227.9 |
| `ccpair_p160` | pfet_01v8 | 5 / 0.5 | A and B 32 fingers each (160/0.5 µm), pattern ABBA×4 over BAAB×4 | | 33.09 by 18.05 | 597.3 |
| `ccpair_plvt8` | pfet_01v8_lvt | 1 / 0.5 | A and B 8 fingers each (8/0.5 µm), pattern ABBA over BAAB | | 14.37 by 10.05 | 144.4 |

`ccpair_p160` is the input pair of the size that the LNTA plan names (160/0.5 µm per side). `mirror_nb` and `mirror_ns` are the LNTA's bleeder sinks and output sinks. `ccpair_plvt8` is the size of one of the LNTA's CMFB sense pairs, 8/0.5 µm of pfet_01v8_lvt per side. The LNTA schematic draws that side as 4 fingers of 2/0.5 µm, but ABBA over BAAB, the smallest pattern that the pair generator accepts, gives each side 8 units, so the cell uses fingers of 1/0.5 µm for the same width and length. The LVTN implant covers each of its two rows, grown 0.18 µm past the diffusion (lvtn.4b). Its area is the `area_um2` figure of `signoff run signoff/salve.toml --only drc,lvs,pex -v` at commit a4ec1c6, where it passes DRC, LVS and extraction with `parasitics = "rc"`. In its extracted netlist the capacitors on each net add up to 6.1 fF on `da` and on `db` and 7.2 fF on `ga` and on `gb`. The areas of the first three cells are the `area_um2` figures of `signoff run signoff/salve.toml` at commit 82db360, where they pass DRC (the kit's KLayout deck and Magic's full rules), LVS and extraction with `parasitics = "rc"`. The areas of `mirror_nb` and `mirror_ns` are the `area_um2` figures of `signoff run signoff/salve.toml --only drc,lvs -v` at commit abddf7a, where both pass DRC and LVS, and they equal the bounding box of their GDS. `signoff run signoff/salve.toml --only pex` extracts them with `parasitics = "rc"` at the same commit. The schematics are `xschem/<cell>.sch` for every cell of the table. They draw each reference, output, cascode and side of the pair as one transistor a finger, with W the finger width and `mult` the finger count (the side A of `ccpair_p160` is W = 5, mult = 32), as Magic extracts the layout. The kit's models take the width terms of the threshold shift at a process corner, and of the mismatch, from the W of each instance, so a row drawn as one device with nf fingers would not shift as its extracted fingers do. The fingers of a row share their diffusion, and each instance therefore sets ad, as, pd and ps to 1/f of the kit symbol's estimate for one device of f fingers. In a simulated schematic the drain of a row then totals int((f+1)/2)·W·0.29 µm², which is 23.2 µm² for `da` against 22.4 µm² from Magic's extraction, where the symbol's single-finger estimate on every finger would give 46.4 µm². `tests/test_junctions.py` holds the estimate within 10% of the extraction. Another size from either generator is checked by DRC and LVS only once you add it as a cell of `signoff/salve.toml` with its schematic.

## Measured figures

The figures below were made by `make characterize` at commit 78c4746 on 2026-12-20, and those of `mirror_nb` and `mirror_ns` by the same `signoff extract` and `python -m salve.characterize.matched` at commit a1d4b1d, where the other cells gave the same figures. It runs `signoff extract` on the cells and then `python -m salve.characterize.matched`, which simulates the extracted netlists (every finger with its wiring R and C) in ngspice at the six sign-off corners, with each corner's resistor and capacitor files, and writes `build/characterize/matched/matched.md`. The run fails rather than write a figure it cannot read, and it checks at every corner that every mirror and cascode transistor keeps |vds| at least 50 mV above its vdsat.

### Mirror current ratio

The reference current is 20 µA into `in` for `mirror_n2`, 35 µA for `mirror_nb` and 13 µA for `mirror_ns` (their currents in the LNTA at tt), and 10 µA out of `in` for `mirror_pcas`. Each output is held by a voltage source at v(in), which gives the ratio of the layout alone, or at vdd/2. `cas` follows v(in) - 0.35 V.

| Cell | Corner | out1 / in, at v(in) | out2 / in, at v(in) | out1 / in, at vdd/2 | out2 / in, at vdd/2 |
|---|---|---:|---:|---:|---:|
| `mirror_n2` | tt | 2.0020 | 2.0009 | 2.0349 | 2.0337 |
| `mirror_n2` | ss_1v62_m40c | 2.0023 | 2.0010 | 2.0099 | 2.0086 |
| `mirror_n2` | ss_1v62_125c | 2.0017 | 2.0007 | 2.0203 | 2.0194 |
| `mirror_n2` | ff_1v98_m40c | 2.0024 | 2.0011 | 2.0532 | 2.0519 |
| `mirror_n2` | sf_1v62_125c | 2.0017 | 2.0008 | 2.0308 | 2.0298 |
| `mirror_n2` | fs_1v62_m40c | 2.0024 | 2.0011 | 2.0076 | 2.0063 |
| `mirror_nb` | tt | 7.9511 | 7.9549 | 7.9337 | 7.9374 |
| `mirror_nb` | ss_1v62_m40c | 7.9422 | 7.9467 | 7.8851 | 7.8894 |
| `mirror_nb` | ss_1v62_125c | 7.9614 | 7.9644 | 7.9008 | 7.9037 |
| `mirror_nb` | ff_1v98_m40c | 7.9402 | 7.9448 | 7.9614 | 7.9661 |
| `mirror_nb` | sf_1v62_125c | 7.9604 | 7.9634 | 7.9176 | 7.9206 |
| `mirror_nb` | fs_1v62_m40c | 7.9415 | 7.9460 | 7.8811 | 7.8855 |
| `mirror_ns` | tt | 3.0030 | 3.0028 | 3.0663 | 3.0662 |
| `mirror_ns` | ss_1v62_m40c | 3.0034 | 3.0033 | 3.0251 | 3.0249 |
| `mirror_ns` | ss_1v62_125c | 3.0025 | 3.0024 | 3.0432 | 3.0431 |
| `mirror_ns` | ff_1v98_m40c | 3.0035 | 3.0034 | 3.0968 | 3.0966 |
| `mirror_ns` | sf_1v62_125c | 3.0025 | 3.0024 | 3.0602 | 3.0601 |
| `mirror_ns` | fs_1v62_m40c | 3.0035 | 3.0033 | 3.0212 | 3.0210 |
| `mirror_pcas` | tt | 1.0021 | 0.9999 | 1.0019 | 0.9997 |
| `mirror_pcas` | ss_1v62_m40c | 1.0023 | 0.9999 | 1.0020 | 0.9996 |
| `mirror_pcas` | ss_1v62_125c | 1.0018 | 0.9999 | 1.0015 | 0.9997 |
| `mirror_pcas` | ff_1v98_m40c | 1.0024 | 0.9999 | 1.0023 | 0.9998 |
| `mirror_pcas` | sf_1v62_125c | 1.0018 | 0.9999 | 1.0015 | 0.9997 |
| `mirror_pcas` | fs_1v62_m40c | 1.0024 | 0.9999 | 1.0021 | 0.9996 |

With the outputs at v(in) every ratio of `mirror_n2`, `mirror_ns` and `mirror_pcas` lies within 0.24% of m (2, 3 and 1), the hand value, and `mirror_nb` reads 0.5% to 0.75% low (7.94 to 7.96 against 8); the run fails at tt beyond 2%. The plain n mirror gains up to 2.7% at vdd/2 (ff, 1.98 V, -40 °C) from the higher drain voltage of its outputs, and the cascode holds the p mirror within 0.25% there. The least saturation margin of `mirror_pcas` is 154 mV, at the two 125 °C corners.

In both cells out1 reads 0.1% to 0.2% more than out2 at every corner. out1 holds the units at the ends of the row. With the pattern drawn with out2 at the ends instead, in a scratch copy at tt (not kept), out2 read 1.0021 and out1 0.9999, so the step comes from the row ends and not from the routing. The likely cause is that the source column between an end unit and the dummies carries the current of one finger where every other source column carries two, so the end units see less source resistance. It is small beside the random mismatch below.

### Mirror mismatch

Over 40 copies of each extracted cell in one ngspice run of the kit's `tt_mm` section (seed 1), with the outputs at v(in):

| Cell | Output | Mean of Iout/(m·Iin) - 1 | Sigma | Sigma, hand value |
|---|---|---:|---:|---:|
| `mirror_n2` | out1 | +0.443% | 2.241% | 2.139% |
| `mirror_n2` | out2 | +0.286% | 2.251% | 2.139% |
| `mirror_nb` | out1 | -0.602% | 0.787% | 0.675% |
| `mirror_nb` | out2 | -0.554% | 0.726% | 0.675% |
| `mirror_ns` | out1 | +0.427% | 2.578% | 2.330% |
| `mirror_ns` | out2 | +0.183% | 2.225% | 2.330% |
| `mirror_pcas` | out1 | +0.488% | 2.549% | 2.737% |
| `mirror_pcas` | out2 | +0.679% | 2.539% | 2.737% |

The hand value is (gm/Id)·sqrt(sigma_vth(in)² + sigma_vth(out)²), with sigma_vth from the kit's own expression for the threshold shift of each extracted finger (1.399 mV for the reference and 0.990 mV for each output of `mirror_n2`, 1.338 mV and 0.473 mV for `mirror_nb`, 1.399 mV and 0.808 mV for `mirror_ns`, 2.070 mV for each device of `mirror_pcas`) and gm/Id from the same run (12.48 /V, 4.76 /V, 14.42 /V and 9.35 /V). The cascodes of `mirror_pcas` add their own small share, which the hand value leaves out. The means lie within 2 standard errors (0.35% to 0.40% for 40 samples) of the systematic step above.

### Input pair offset

Both drains of `ccpair_p160` are held at vdd - 0.5 V, with `s` and `body` at vdd, and the common gate voltage is set so that each side carries 0.22 mA, the current of the LNTA plan.

| Corner | Gate voltage (V) | Vos (µV) | gm of each side (mS) |
|---|---:|---:|---:|
| tt | 0.7036 | +0.035 | 2.590 |
| ss_1v62_m40c | 0.3987 | +0.034 | 2.994 |
| ss_1v62_125c | 0.6663 | +0.034 | 2.167 |
| ff_1v98_m40c | 0.7929 | +0.037 | 3.053 |
| sf_1v62_125c | 0.6344 | +0.035 | 2.183 |
| fs_1v62_m40c | 0.4663 | +0.036 | 3.024 |

Vos is v(ga) - v(gb) at which both drain currents are equal; a positive Vos means that ga must rise to bring the current of A down to that of B. Without mismatch it stays below 0.04 µV at every corner, and gm of A and B agree to four digits, which is what the symmetric layout should give. The least gm, 2.167 mS at ss, 1.62 V, 125 °C, is a Gm of 1.08 mS in the block's definition (half the gm of one device), above the 1 mS floor.

Over 40 copies in one `tt_mm` run (seed 1) at the tt gate voltage, Vos has a mean of -0.157 mV and a sigma of 1.041 mV. The hand value is sqrt(2)·sigma_vth = 0.926 mV, with sigma_vth = 0.655 mV from the kit's expression for each of the 32 fingers of a device. The sample sigma of 40 draws carries about 11% of statistical error, and the two agree within 13%.

### Extracted wiring of the pair

From the extracted `ccpair_p160` of the same run, the wiring capacitance is 38.10 fF on `da` and on `db`, and 32.81 fF on `ga` and on `gb`. `da` and `db` couple to each other through 5.45 fF, where the drain strips of one device cross the other device's track.

### CPU time

On one ngspice thread each, a ratio run of a mirror at one corner takes 0.6 s to 1.0 s, an offset run of the pair 3.0 s to 3.6 s, and the 40-sample mismatch runs take 7.3 s (`mirror_n2`), 9.7 s (`mirror_pcas`) and 27 s (`ccpair_p160`).

## Tests

`tests/test_mirror.py` and `tests/test_ccpair.py` extract every finger of the drawn layouts with KLayout, find each device by the nets of its gate, source and drain (through the cascode for the internal nodes of `mirror_pcas`), and require the centroids of the reference and every output, and of A and B, to coincide within one 5 nm grid step. A mirror with one unit exchanged with a neighbour of another branch, and a pair whose top row has one unit moved, are drawn without the pattern check and must fail. For the pair, the wiring of `da` turned by 180° must equal that of `db`, and that of `ga` that of `gb`, shape for shape; a short met3 stub added to one drain lane must break it. On the extracted `ccpair_p160` the wiring capacitance of `da` and `db`, and of `ga` and `gb`, must agree within 1%. The refusals of both generators are tested with the cases just past each limit and with garbled parameters.
