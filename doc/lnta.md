# LNTA

The LNTA is the transconductor at the front of `cs_filter`. It turns the differential input voltage into two equal and opposite currents, which the commutators steer onto the sampling capacitor C0. Its Gm sets the gain of the block, and the conductance and capacitance of its output nodes set the leak of the charge on C0, which fills the zeros of H(f) and so sets the rejection. The cell also holds its own bias reference, the input coupling, the common-mode feedback (CMFB) and the reset level `vcm` that the block uses for its reset switches.

The LNTA exists as a schematic, `xschem/lnta.sch`, and is held to its targets on that schematic at the six sign-off corners by the `lnta` bench in `signoff run`, and over mismatch samples by the `lnta_cm` bench. It has no layout yet, so its rows are judged on the schematic only. The present circuit misses three of its targets: the flatness of Gm at three corners, once the drain junctions are simulated, and the common mode under injected current and over mismatch (see [Status](#status)). A rework of the circuit follows.

![LNTA schematic](figures/lnta_sch.png)

The schematic, its symbol and this picture are written by `python -m salve.lnta_schematic --png doc/figures/lnta_sch.png`, which draws the sheet from a table of devices and renders it with xschem.

## Ports

| Port | Function |
|---|---|
| `vdd`, `vss` | Supply, 1.62 V to 1.98 V |
| `inp`, `inn` | Differential input, AC-coupled, any source DC level from 0 V to `vdd` |
| `outp`, `outn` | Output currents, to the commutators; their common mode is held at `vcm` |
| `vcm` | Reset level, 0.297·`vdd`, decoupled on 11.9 pF |

## Circuit

The stage is pseudo-differential: each side is a pfet input device with its source on `vdd`, a pfet cascode, an nfet cascode and an nfet sink, and there is no tail. The input pair is `ccpair_p160` (160/0.5 µm per side in a common-centroid pattern). Each input device sees half of the differential input, so Gm = (I(outp) - I(outn))/(2·vid) is half the gm of one device.

The input devices carry about 0.33 mA each, because a Gm above 1 mS at 125 °C needs about 2.4 mS of device gm once the coupling divider is counted. Most of that current does not reach the output node. A bleeder sink (`mirror_nb`, 16 fingers of 2/2 µm per side) takes about 0.28 mA from the drain of each input device, under the p cascode, and only about 50 µA flows through the cascodes and the output node. The output conductance of a cascode grows with its current, and so does the width that an nfet stack needs at a 0.48 V output, so a low current at the output node keeps both the conductance and the capacitance small. The bleeder's drain sits under the p cascode, so its own conductance is divided by the gain of the cascode.

The currents are from an operating point of the schematic at tt with the difference of the outputs held at zero and their common mode set by the CMFB.

| Group | Devices | Size | Current at tt |
|---|---|---|---|
| Input pair | `ccpair_p160`, source and body on `vdd` | 32 × 5/0.5 µm per side | 334 µA per side |
| Bleeder | `mirror_nb` outputs, gate `vbb` | 16 × 2/2 µm per side | 283 µA per side |
| p cascode | pfet, gate `vbpc` | 6 × 4/0.5 µm per side | 51 µA per side |
| n cascode | nfet, gate `vbnc` | 2 × 4/0.5 µm per side | 51 µA per side |
| Fixed sink | `mirror_ns` outputs, gate `vbn` | 12 × 2/1 µm per side | 35 µA per side |
| CMFB sink | nfet, gate `cmfb` | 4 × 1/0.5 µm per side | 16 µA per side |

### Bias

A beta-multiplier reference (`XMref1` to `XMref4`, 8 µm of `res_high_po_0p35` in the source of the wide device) sets a current of about 9 µA that rises with temperature and falls with the resistor. This partly offsets the loss of mobility at 125 °C, so the reference current is 6.6 µA at ss, -40 °C and 10.4 µA at sf, 125 °C. A start-up branch (`XMst1` to `XMst3`) pulls the gate of the pfet mirror down while the reference current is low. Its weak pull-up (0.42/4 µm) is overpowered by a copy of twice the reference current once the reference runs. The start-up device pulls `pb` to `vss` instead of joining `pb` to `nb1`, because a link between the two gates holds the reference in a second state at about 0.2 µA at ss and fs, -40 °C.

The reference's pfet gate `pb` feeds five branches of different sizes (8, 3, 2, 4 and 4 units of 4/1 µm for `vbb`, `vbn`, `vbnc` and the two CMFB tails) and its nfet gate `nb1` two more, so these are drawn as single transistors and not as `mirror` cells, whose outputs are all of one size. The bleeders and the fixed sinks are the two places where a mirror with two equal outputs fits, and they are `mirror_nb` and `mirror_ns`.

The gates of the input pair are biased from `vbp`, the gate of a replica of one side at 1/16 scale: two input fingers (2 × 5/0.5 µm), one bleeder finger, a p cascode of 1.5/0.5 µm and one sink finger of `vbn`, with the replica's cascode drain tied back to `vbp`. The replica's output current is exactly the sink finger's, so each main side delivers 16 finger currents to the output node. The fixed sinks on the same gate `vbn` take 12 of them and the CMFB sinks the rest, so the CMFB only trims what the two sides' mirrors disagree on. Without the replica's bleeder and cascode, the current ratio of the input devices moved by ±3% over the corners, and the output current, as a difference of two large currents, by ±14%.

### Input coupling

Each input is coupled through 5.05 pF of MIM (three 29 × 29 µm units) onto the gate, and the gate is biased from `vbp` through 20 µm of `res_high_po_0p35` (about 20 kΩ). The high-pass corner is 1/(2π·R·(Cc + Cgate)), at most 1.7 MHz at the low-resistance corner. The coupling capacitor and the gate capacitance (about 0.5 pF) form a divider of about 0.91, which acts at 200 MHz as well and so belongs to Gm. Because the input is AC-coupled, Gm does not depend on the source DC level: at tt the Gm at 10 MHz is the same to five digits with the source at 0 V, `vdd`/2 and `vdd`.

### Common-mode feedback

Two pairs of low-threshold pfets (`XMsa1`/`XMsa2` and `XMsb1`/`XMsb2`, 4 × 2/0.5 µm of `pfet_01v8_lvt`) compare `outp` and `outn` with `vcm`. The drains of the `vcm` side meet in the diode `XMcmd` on net `cmfb`, which mirrors into the CMFB sinks beside the fixed sinks. When the outputs rise, more tail current flows to the `vcm` side, the sinks draw more and the outputs fall. The loop has one high-impedance node, the output, so it needs no compensation capacitor. The smaller of its two margins, with C0 or with Cp alone, is at least 48.7° at every corner, at a unity-gain frequency of 211 MHz to 320 MHz (see [Figures](#figures)). It holds the common mode only within a narrow range of current, which mismatch and injected current leave (see [Status](#status)).

The standard pfet cannot sense a 0.48 V output from a 1.62 V supply at the cold corners. Its threshold is about 1 V at tt and more at -40 °C, so the tail source runs out of drain voltage and the sense pair starves. With standard pfets of the same size in place of the low-threshold ones, the tail source keeps 19 mV at ss, 1.62 V, -40 °C and 48 mV at fs, 1.62 V, -40 °C, and with the outputs free the common mode settles 849 mV and 70 mV above `vcm` there, against the 50 mV target. The other four corners hold it within 25 mV. These figures are from an operating point of the final schematic with the device names changed, in the same scratch study as below. The sense pair is therefore the only low-threshold device of the cell, and the layout issue of the LNTA adds `pfet_01v8_lvt` to the device generators. The nfet inputs that would avoid it do not conduct at a 0.48 V gate at the cold corners.

### Reset level

`vcm` comes from a divider of `res_high_po_0p35` (70 µm over 29 µm) across the supply, so `vcm` = 0.297·`vdd`: 0.481 V at 1.62 V and 0.588 V at 1.98 V, inside 0.45 V to 0.6 V at every supply because both resistors move together over the corners. The divider draws about 18 µA.

The C0 plates float, so a reset of a path's two plates to `vcm` draws charge only through the plate parasitics, by the common-mode error of the plates. `mimarray_c0` extracts about 102 fF from each plate to `vss` and to the dummy units (`doc/mimarray.md`). At the common-mode limit of 50 mV the two plates draw 2 × 102 fF × 50 mV = 10.2 fC, so a move of less than 1 mV needs at least 10.2 pF. `XCdec` is seven 29 × 29 µm units, 11.9 pF at the nominal corner and 10.5 pF at the low capacitor corner, which holds the 1 mV at the limit at every corner.

### Area

The cell has no layout yet, so its area is an estimate. Its 13 MIM units of 29 × 29 µm (six for the coupling, seven for `XCdec`) take about 12,100 µm² at a pitch of about 30.5 µm, and the transistors, taken from the signed-off cells (`ccpair_p160` 597 µm², `mirror_nb` 469 µm², `mirror_ns` 228 µm²) and about 1,500 µm² for the other 35 devices with their rings, about 2,800 µm². With the C0 array (19,609 µm²), the switches of the block (eight `tgate_n2`, six `tgate_n25` and four `tgate_n5`, 2,080 µm² by `doc/switch.md`), the resistors and a quarter more for routing, the block comes to about 46,000 µm², against the 50,000 µm² of the specification. `XCdec` is sized for the 50 mV limit of the common-mode error. Sized for the largest error that the schematic shows (23.3 mV at ff) with the same 1 mV, it would need 4.8 pF at the low capacitor corner, four units in place of seven, and save about 2,800 µm², which is the first place to look if the layout runs short.

## Current, Gm and C0

C0 stays at 5 pF per path. The plain cascode of the earlier study reached only about 190 ns at 5 pF, and would have needed 10 pF, where the block gain falls below 2 and the C0 array grows past the area of the specification (`doc/mimarray.md`). A half-circuit study with ideal bias, run in ngspice on the kit's models at the six corners during the design (its decks are not in the repository), gave the trade that led to the bleeder:

| Output stack, ideal bias | Worst leak at 5 pF | Where |
|---|---:|---|
| 0.25 mA through the output node, no bleeder, output at 0.5 V | 120 ns | ss, 1.62 V, 125 °C |
| 0.25 mA input, 0.15 mA bled, output at 0.5 V | 279 ns | ss, 1.62 V, 125 °C |
| 0.25 mA input, 0.15 mA bled, output at 0.55 V | 377 ns | ss, 1.62 V, 125 °C |

The n side carried nearly all of the output conductance (34 µS of 35 µS at ss, 1.62 V, 125 °C, with 0.22 mA and no bleeder). The bleeder costs Gm, because part of the signal current flows into the bleeder's and the input device's conductance at the cascode source, and it costs flatness, because the cascode runs at a lower gm into the capacitance of that node. Both stay well inside their targets. With a Gm of at least 1.2 mS and C0 of 5.02 pF, the block gain Gm/C0·|H(200 MHz)| is at least 2.75 at every corner (at ss it uses the 5.67 pF of the high capacitor corner).

## Figures

The figures below were printed by `signoff run signoff/salve.toml` at commit f9f3c66, on the schematic in the kit's simulation form, with the junction areas of every device. The bench reads Gm, its balance and the output admittance with the difference of the outputs held and their common mode set by the CMFB. It reads the common-mode error and the CMFB margin with the outputs free on C0 and on the 8 kΩ reset path that the block puts across them, the common mode with 50 µA injected into each output and drawn from each, and the start-up from a 1 µs supply ramp (see `salve/benches/lnta.py`).

| Figure | Target | tt | ss, -40 °C | ss, 125 °C | ff, -40 °C | sf, 125 °C | fs, -40 °C |
|---|---|---:|---:|---:|---:|---:|---:|
| `gm_ms` | 1 to 2.4 | 1.393 | 1.301 | 1.219 | 1.605 | 1.279 | 1.403 |
| `gm_balance_pct` | | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| `block_gain`, Gm/C0·\|H(200 MHz)\| | at least 2 | 3.53 | 2.92 | 2.74 | 4.63 | 3.24 | 3.56 |
| `gm_flatness_db` | ±0.2 | -0.180 | **-0.249** | **-0.238** | -0.124 | **-0.203** | -0.181 |
| `gout_us` | | 2.89 | 3.54 | 3.88 | 1.92 | 5.35 | 3.21 |
| `cout_ff` | | 23.3 | 23.8 | 31.4 | 20.3 | 31.6 | 23.3 |
| `gout600_us` | | 1.46 | 1.80 | 9.41 | 1.74 | 11.08 | 1.25 |
| `c0_pf` | | 5.024 | 5.670 | 5.670 | 4.418 | 5.024 | 5.024 |
| `leak_ns` | at least 250 | 341 | 371 | 307 | 337 | 260 | 336 |
| `vcm_v` | 0.45 to 0.6 | 0.534 | 0.481 | 0.481 | 0.588 | 0.481 | 0.481 |
| `cm_error_mv` | ±50 | 5.3 | 3.9 | -11.2 | 23.2 | -17.3 | 9.7 |
| `cm_inject_mv`, 50 µA into each output | ±30 | **1082** | **1029** | **916** | **1229** | **894** | **1011** |
| `cm_inject_mv`, 50 µA out of each output | ±30 | **-530** | **-512** | **-464** | **-583** | **-446** | **-501** |
| `cmfb_margin_deg` | at least 45 | 51.3 | 48.7 | 57.6 | 54.2 | 60.5 | 51.1 |
| `cmfb_unity_mhz` | | 277 | 244 | 211 | 320 | 228 | 252 |
| `current_ma` | at most 1.2 | 0.827 | 0.616 | 0.865 | 0.854 | 0.959 | 0.688 |
| `startup_us` | at most 2 | 0.96 | 1.17 | 1.23 | 0.73 | 0.98 | 0.95 |
| `bleeder_held_ua` | | 283.0 | 212.3 | 297.8 | 290.5 | 330.7 | 236.6 |

The figures in bold miss their targets. `gout_us` and `cout_ff` are the largest over both sides and over differential offsets of 0 mV and ±50 mV between the outputs, and `leak_ns` uses the C0 of the array's MIM units at the corner. `gm_balance_pct` is |I(outp)|/|I(outn)| - 1 at 10 MHz, which is zero without mismatch. The CMFB margin is the smaller of the loop's margins with C0 and with Cp alone, read from the phase at each fall of |T| through 1, and the unity-gain frequency belongs to it. The start-up time is counted from the end of the supply ramp, and the bench also requires the supply current to settle within 5% of the held operating point, so a reference that starts into another state fails.

Every held run prints the current of the two bleeder outputs (`bleeder_held_ua`, both sides at each of the three held offsets) and fails when one lies outside the range that the free run gives it, widened by 1%. A CMFB that rails in a held run would leave the bleeders off or doubled. On the present LNTA the held and free currents agree to better than 0.01%.

One bench run takes 9.3 s of ngspice CPU at tt (1.3 s held, 2.3 s free, 0.8 s injected, 1.2 s and 1.2 s for the two loop loads, 2.5 s start-up). The `lnta_cm` bench runs only the free deck and the two loops, 3.9 s to 4.1 s per sample on average in the same run.

The bench is held against the ideal netlist `tests/cases/ideal_lnta.spice` in `tests/test_lnta_bench.py`. Each side there is an ideal VCCS on its own half of the input, with unequal output loads in both orders, a resistor between the outputs, a common-mode-only conductance, a CMFB with an offset, a slow CMFB path that integrates `cmfb` on `cms` and drives two more sinks, and level-1 stand-ins for the bleeders. Every figure lies within 1% of its hand value, and the cases that the bench must not misread are tested as well: a CMFB of high gain whose held reading would rail if both outputs were held, a differential offset current of 20 µA on the free outputs, 50 µA injected into 2 mS of common-mode conductance (±25 mV), sides of 2 mS and 1.9 mS (+5.26% and -5.0%), and loops with a sharp phase feature, a real part under 1 or a rising crossing.

### Mismatch

The row `lnta_cm_error_mismatch` holds `cm_error_mv` on every one of 40 fixed-seed samples at ss, 1.62 V, -40 °C and at ss, 1.62 V, 125 °C, from the `lnta_cm` bench. The present LNTA fails it. In `signoff run` at commit f9f3c66, 26 of 40 samples leave ±50 mV at ss, 1.62 V, -40 °C (-359 mV to +798 mV), and 9 of those stop, because their common mode has moved so far that the CMFB loop has no gain left (the figures of the stopped samples are from their free runs). At ss, 1.62 V, 125 °C, 25 of 40 leave it (-181 mV to +197 mV, sigma 97 mV). At tt, `signoff sim signoff/salve.toml lnta_cm --samples 40 --corner tt` at the same commit puts the common mode 216 mV below to 323 mV above `vcm` (sigma 120 mV), with 26 of 40 samples outside ±50 mV.

The cause is the structure of the output stage. The output current of each side is what is left of about 0.33 mA from the input device after about 0.28 mA into the bleeder, so the mismatch of these large currents lands on the 51 µA that flows through the cascodes into the fixed sink and the CMFB sink, and the CMFB sink commands only about 16 µA of it. The replica's small devices add their own error to the bias of the large pair and bleeder. The common mode that mismatch moves out of range reaches the block: at ss, 1.62 V, -40 °C, `signoff sim signoff/salve.toml gain --samples 40 --corner ss_1v62_m40c` at commit f9f3c66 reads the gain of a path more than 1 dB under its nominal 8.70 dB in 12 of 40 samples, and in one of them the Gm reading itself finds almost no current (`doc/cs_filter.md`). A CMFB with the authority to absorb these currents is the subject of the rework.

`make characterize` also runs 40 copies of the schematic at tt in one `tt_mm` deck with seed 1 (`salve/characterize/lnta.py`, report in `build/characterize/lnta/mismatch.md`). The outputs of each copy are joined through two meters at a node with no DC path, so the CMFB sets their common mode as in the block. At commit 3e67a33 the output offset current I(outp) - I(outn) had a mean of +0.15 µA and a sigma of 2.87 µA (worst sample -7.2 µA), against 3.31 µA from the kit's threshold mismatch of the pair, the bleeder and the sinks. The Gm imbalance of the two sides at 10 MHz, |I(outp)|/|I(outn)| - 1, had a mean of -0.004% and a sigma of 0.66% (worst sample -1.70%), and `vcm` a sigma of 2.5 mV. The pair gives the largest term of the offset (2.2 µA per side).

The kit's models divide a device's threshold mismatch by the square root of their `mult` parameter and take the width terms of their threshold from the instance's W. The simulated netlist of the LNTA is in the kit's simulation form, which carries `mult` equal to `m` on every transistor, and every device of several fingers is drawn as one transistor a finger, as Magic will extract it (see `README.md`). Before `mult` was carried, at commit bdc8285, each side of the pair drew the mismatch of a single 5/0.5 µm finger, and the characterisation read an offset sigma of 15.1 µA and a Gm imbalance sigma of 4.1%.

The offset current is integrated on C0 through the commutator and leaves with the offset run of the block's benches, and the two sides share one C0, so the Gm imbalance moves the gain of both paths alike.

## Status

The LNTA has no layout yet. Its rows `lnta_*` in `signoff/salve.toml` are judged on the schematic (the items `lnta_*/schematic`), and their extracted items stay open in `signoff/pending` under one row each until the cell is laid out and extracted. Three rows also miss on the schematic, and `signoff/pending` lists them with their figures:

| Row | Worst figure, `signoff run` at commit f9f3c66 | Target | Cause |
|---|---|---|---|
| `lnta_gm_flatness` | -0.249 dB (ss, 1.62 V, -40 °C), -0.238 dB (ss, 1.62 V, 125 °C), -0.203 dB (sf, 1.62 V, 125 °C) | ±0.2 dB | The drain junctions of the pair and the bleeder load the folding node under the p cascode, which carries only about 51 µA |
| `lnta_cm_inject` | +1229 mV and -583 mV (ff, 1.98 V, -40 °C) | ±30 mV | Injected current beyond what the p cascode and the CMFB sinks carry has nowhere to go |
| `lnta_cm_error_mismatch` | 26 and 25 of 40 samples outside ±50 mV at the two ss corners | ±50 mV on every sample | The CMFB sinks command about 16 µA, less than the mismatch of the large currents that meet at each output |

Before the junctions were simulated, the schematic read a flatness of -0.080 dB to -0.157 dB (`signoff run` at commit a1d4b1d), 0.04 dB to 0.10 dB less droop at each corner. With the symbols' single-finger estimate on every finger, which counts every shared drain twice, the flatness read -0.32 dB at tt and the leak 243 ns at sf, 1.62 V, 125 °C. The layout must therefore share the drains at the folding node and at the outputs as the schematic now assumes.
