# MIM capacitor and unit-capacitor array

The sampling capacitor C0 of the block is a common-centroid array of equal MIM units (sky130_fd_pr__cap_mim_m3_1) with a ring of dummy units and a p-tap guard ring. Its layout comes from two generators: `salve.capacitor.mim` draws one unit and `salve.mimarray.mimarray` places, routes and rings the units.

## The MIM unit

`mim(w, l)` draws a w by l µm capm plate (w and l from 2 µm to 30 µm, on the 5 nm grid) over a met3 bottom plate that encloses it by 0.14 µm. The top plate is contacted by a single column of via3 along its right edge, under a met4 strip. Magic counts met4 over capm as met4 to met3 overlap, so a met4 plate over the whole capm would add about 4% of spurious capacitance to each unit at 16 µm. The edge contact keeps that term below 0.5%.

Sizes outside the kit's range, off-grid sizes and values that are not finite numbers are refused with an error that names the parameter.

## The array

`mimarray(w, l, rows, cols, groups, split=())` fills an active area of rows by cols units and surrounds it with one ring of dummy units. `groups` maps each group name to its unit count, and the groups named in `split` are drawn as two anti-parallel halves.

### Placement

Each unit is paired with its mirror through the centre of the array, and both units of a pair go to the same group, so the centroid of every group falls exactly on the centre. The pairs are handed out in raster order to the group with the largest share still to place, which interleaves the groups. A group with an odd count takes the middle unit, which exists only when rows and cols are both odd. Pairs that no group needs become dummies. The placer is `salve/centroid.py`, which the current mirror uses as well.

In a split group the first unit of each pair has its capm on `NAME_top` and its mirror has its capm on `NAME_bot`, so each plate net is the top plate of half the units and the bottom plate of the other half, and both nets see the same parasitics.

The C0 array places the groups as follows (row 0 at the bottom, dummy ring not shown):

| row | columns 0 to 4 |
|---|---|
| 3 | a b a b a |
| 2 | b a b a b |
| 1 | b a b a b |
| 0 | a b a b a |

### Routing

Each unit sends both plates into the channel on its right. The bottom plate leaves on a met3 stub. The top plate leaves on met4, drops to a met3 island 1.36 µm from capm, and runs under the channel's tracks. The vertical tracks are met4, one per plate net of each group in that column, with a dummy track on both sides of every pair of plate tracks. No track of one group runs beside a track of another, and the group order turns round from one channel to the next. The channels are widened in mirrored pairs, so that the columns lie symmetric about the centre. Above the array every track drops onto a met3 bus of its net, with a dummy bus between the groups. The ports are labelled on these buses.

The spacings follow the kit's capm rules: bottom plates at least 1.2 µm apart (capm.2b), met3 of another net at least 1.34 µm from capm (Magic's capm.11), and via3 on met3 at least 0.14 µm from capm (capm.5).

### Ports

| Port | Layer | Function |
|---|---|---|
| `NAME_top` | met3 | Top plates of half 1 of group NAME, and bottom plates of half 2 |
| `NAME_bot` | met3 | Bottom plates of half 1 of group NAME, and top plates of half 2 |
| `dummy` | met3 | Both plates of every dummy unit |
| `vss` | met1 | The p-tap guard ring |

In a group that is not split every unit has its top plate on `NAME_top`.

The generator refuses a group count of zero or a non-whole count, a group name that is not lower-case letters and digits (or is `dummy` or `vss`), a split group with an odd count, more than one odd group, an odd group without a middle unit, and more units than the active area holds.

## Signed-off cells

| Cell | Unit (µm) | Active area | Groups | Split | Dummy units | Size (µm) |
|---|---|---|---|---|---:|---|
| `mimarray_c0` | 15.7 by 15.7 | 4 by 5 | a 10, b 10 | a, b | 22 | 175.22 by 111.91 |
| `mimarray_small` | 6 by 4 | 3 by 3 | a 4, b 3 | a | 18 | 63.22 by 36.21 |

`mimarray_c0` is the C0 array of the block, with path A on group a and path B on group b. `mimarray_small` holds the other options of the generator: a rectangular unit, a group that is not split, an odd group on the middle unit, and dummies inside the active area. Both are DRC and LVS clean in `signoff run` with the default extraction ("c"). The schematics `xschem/mimarray_c0.sch` and `xschem/mimarray_small.sch` and their symbols are written by `python -m salve.schematics` from the same `ARRAYS` table in `salve/cells.py` that the layouts come from, with one device for each unit, so that a bench can read every unit as ngspice evaluates it. After you change an array, run that command again; a test requires the committed files to equal its output.

## Capacitance

The figures below were made by `make characterize` at commit 8ddf5cb on 2026-12-20, and again with the same figures at bf9fc6e. It runs `signoff extract` on both arrays and then `salve.characterize.mimarray`, which reads every MIM unit of a group from the extracted netlist as ngspice evaluates it, and measures the capacitance between the two plate ports at 1 MHz with every other port at 0 V.

The hand value is the kit's model, C = sw_cap_mim_ca · (w + dw) · (l + dw) per unit, with 2 fF/µm² and dw = 0.15 µm at the nominal corner. For a 15.7 µm unit that is 2 fF/µm² · 15.85² µm² = 502.4 fF.

| Cell | Group | Units | Hand value (pF) | Sum of units, tt (pF) | Between the plates, tt (pF) |
|---|---|---:|---:|---:|---:|
| `mimarray_c0` | a | 10 | 5.0245 | 5.0244 | 5.1061 |
| `mimarray_c0` | b | 10 | 5.0245 | 5.0244 | 5.1087 |
| `mimarray_small` | a | 4 | 0.2042 | 0.2042 | 0.2154 |
| `mimarray_small` | b | 3 | 0.1531 | 0.1531 | 0.1587 |

The value between the plates also holds the extracted wiring between the two plate nets: 81.6 fF for group a and 84.3 fF for group b of the C0 array, 1.6% and 1.7% of C0. The gain bench divides by the sum of the MIM units, so this wiring will read as about -0.14 dB of gain error in the block. The 2.6 fF difference between the groups is 0.05% of path mismatch.

At the passive corners the units move with the kit's capacitor corner, and the wiring does not:

| Corner | Capacitor corner | Sum of units, group a of `mimarray_c0` (pF) |
|---|---|---:|
| tt, sf_1v62_125c, fs_1v62_m40c | nominal | 5.0244 |
| ss_1v62_m40c, ss_1v62_125c | high | 5.6696 |
| ff_1v98_m40c | low | 4.4183 |

Each plate net of the C0 array sees nearly the same extracted wiring (fF, at tt):

| Net | To its other plate | To the other group | To `dummy` | To `vss` |
|---|---:|---:|---:|---:|
| `a_top` | 81.6 | 6.9 | 67.2 | 33.6 |
| `a_bot` | 81.6 | 6.9 | 68.1 | 34.6 |
| `b_top` | 84.3 | 6.9 | 68.7 | 34.2 |
| `b_bot` | 84.3 | 6.9 | 69.7 | 35.3 |

In `mimarray_small`, group b is not split, and its bottom plate sees 2.9 fF to `vss` against 0.8 fF for its top plate. The split group a sees 2.9 fF and 3.2 fF.

`tests/test_mimarray.py` holds these figures at tt. Each group of both arrays must have its unit count and a sum of units within 2% of the hand value, the C0 array's capacitance between the plates must also lie within 2% of the hand value, and the AC reading must equal the sum of units plus the extracted wiring between the plates within 0.01%. A netlist with one unit of group b removed reads 4.606 pF and fails. The same file checks from the drawn layout, with the plate nets traced through via3 and met4 to the labels, that every group has its centroid on the centre of the array within one grid step and the right number of flipped units, and that a layout with one unit of group a swapped with its neighbour fails.

## Mismatch

The kit gives each unit a random area error of relative sigma sw_mm_cmim / sqrt((w + dw)(l + dw)), with sw_mm_cmim = 4.7·10⁻³ µm, which is 0.030% for a 15.7 µm unit. `make characterize` places 40 copies of each extracted array in one ngspice run of section `tt_mm` with seed 1, so that every copy draws its own units, and takes the ratio of the first two groups unit for unit.

| Cell | Ratio | Mean (%) | Sigma (%) | Sigma, hand formula (%) |
|---|---|---:|---:|---:|
| `mimarray_c0` | a / b | +0.0038 | 0.0131 | 0.0133 |
| `mimarray_small` | a / b | -0.0144 | 0.0759 | 0.0711 |

The hand value is the unit sigma times sqrt(1/na + 1/nb). These figures come from the run at bf9fc6e. For the C0 array, 3 sigma is 0.04% of path mismatch, against the 1% of the `path_mismatch` row, so the capacitor array leaves nearly the whole budget to the switches and the hand-over term. These are 40 draws of one seed, a score and not a gate. `tests/test_mimarray.py` holds the C0 array's sigma within 35% of the hand value, which catches a lost factor of 2.

## Area

The C0 array measures 175.22 µm by 111.91 µm, 19,609 µm² with its guard ring (`mimarray_c0.area_um2` in `signoff run`). The routing channels take about a third of the width. The plan had budgeted about 13,000 µm² for the array and 30,000 µm² for the whole block, so with the drawn array the block estimate becomes about 36,600 µm², still under the 50,000 µm² of the specification. The same pattern with 22.2 µm units (9.99 pF per path by the hand value) comes out of the generator at 220.72 µm by 150.91 µm, 33,309 µm². That would put the block estimate at about 50,300 µm², over the 50,000 µm² of the specification, so a C0 near 10 pF needs a denser array (for example one channel shared by two mirrored columns). That size is not signed off.
