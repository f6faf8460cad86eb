# LNTA

The LNTA is the transconductor at the front of `cs_filter`. It turns the differential input voltage into two equal and opposite currents, which the commutators steer onto the sampling capacitor C0. Its Gm sets the gain of the block, and the conductance and capacitance of its output nodes set the leak of the charge on C0, which fills the zeros of H(f) and so sets the rejection. The cell also holds its own bias reference, the input coupling, the common-mode feedback (CMFB) and the reset level `vcm` that the block uses for its reset switches.

The LNTA exists as a schematic, `xschem/lnta.sch`, and is held to its targets on that schematic at the six sign-off corners by the `lnta` bench in `signoff run`. It has no layout yet, so its rows are judged on the schematic only (see [Status](#status)).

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

The currents are from an operating point of the schematic at tt with the outputs held at `vcm`.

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

Two pairs of low-threshold pfets (`XMsa1`/`XMsa2` and `XMsb1`/`XMsb2`, 4 × 2/0.5 µm of `pfet_01v8_lvt`) compare `outp` and `outn` with `vcm`. The drains of the `vcm` side meet in the diode `XMcmd` on net `cmfb`, which mirrors into the CMFB sinks beside the fixed sinks. When the outputs rise, more tail current flows to the `vcm` side, the sinks draw more and the outputs fall. The loop has one high-impedance node, the output, so it needs no compensation capacitor. With only Cp on the outputs its unity-gain frequency is 238 MHz to 350 MHz at tt, ff and the two 125 °C corners, and the phase margin is at least 52° at every corner with either load (see [Figures](#figures)).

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

The figures below were printed by `signoff run signoff/salve.toml` in `.ci/run` on a clean clone at commit a1d4b1d, where every `lnta_*/schematic` item passes (`build/signoff/salve/spec/values.csv`), and `signoff sim signoff/salve.toml lnta --schematic` prints the same. The bench reads Gm and the output admittance with the outputs held at `vcm`, the common-mode error and the CMFB margin with the outputs free, and the start-up from a 1 µs supply ramp (see `salve/benches/lnta.py`).

| Figure | Target | tt | ss, -40 °C | ss, 125 °C | ff, -40 °C | sf, 125 °C | fs, -40 °C |
|---|---|---:|---:|---:|---:|---:|---:|
| `gm_ms` | 1 to 2.4 | 1.400 | 1.308 | 1.225 | 1.615 | 1.286 | 1.412 |
| `block_gain`, Gm/C0·\|H(200 MHz)\| | at least 2 | 3.55 | 2.94 | 2.75 | 4.66 | 3.26 | 3.58 |
| `gm_flatness_db` | ±0.2 | -0.110 | -0.157 | -0.140 | -0.080 | -0.121 | -0.115 |
| `gout_us` | | 3.15 | 3.71 | 3.47 | 4.37 | 4.75 | 3.82 |
| `cout_ff` | | 19.9 | 20.1 | 25.5 | 18.7 | 25.5 | 20.2 |
| `gout600_us` | | 1.73 | 1.62 | 7.16 | 2.11 | 8.46 | 1.35 |
| `c0_pf` | | 5.024 | 5.670 | 5.670 | 4.418 | 5.024 | 5.024 |
| `leak_ns` | at least 250 | 371 | 408 | 356 | 324 | 303 | 359 |
| `vcm_v` | 0.45 to 0.6 | 0.534 | 0.481 | 0.481 | 0.588 | 0.481 | 0.481 |
| `cm_error_mv` | ±50 | 5.5 | 4.0 | -10.9 | 23.3 | -17.0 | 9.9 |
| `cmfb_margin_deg` | at least 45 | 52.9 | 71.1 | 59.8 | 55.5 | 62.5 | 72.3 |
| `cmfb_unity_mhz` | | 308 | 82 | 238 | 350 | 253 | 84 |
| `current_ma` | at most 1.2 | 0.827 | 0.615 | 0.865 | 0.853 | 0.959 | 0.688 |
| `startup_us` | at most 2 | 0.93 | 1.14 | 1.20 | 0.71 | 0.96 | 0.91 |

`gout_us` and `cout_ff` are the largest over both sides and over differential offsets of 0 mV and ±50 mV between the outputs, and `leak_ns` uses the C0 of the array's MIM units at the corner, so it is lowest at ff, where the capacitor corner is low. The smaller CMFB margin is the one with Cp alone on the outputs at every corner except ss and fs at -40 °C, where the C0 load sets it (the unity-gain frequency in the table belongs to the smaller margin). The start-up time is counted from the end of the supply ramp, and the bench also requires the supply current to settle within 5% of the held operating point, so a reference that starts into another state fails. One bench run takes 7.6 s of ngspice CPU at tt (0.8 s held, 2.1 s free, 1.3 s and 1.1 s for the two loop loads, 2.3 s start-up).

The bench itself is held against the ideal netlist `tests/cases/ideal_lnta.spice` in `tests/test_lnta_bench.py`, with each side an ideal VCCS of 2 mS on its own half of the input, unequal output loads in both orders, a resistor between the outputs and a common-mode-only conductance. Every figure lies within 1% of its hand value there.

### Mismatch

`make characterize` runs 40 copies of the schematic at tt in one `tt_mm` deck with seed 1 (`salve/characterize/lnta.py`, report in `build/characterize/lnta/mismatch.md`). At commit c8604b6 the output offset current I(outp) - I(outn), with the outputs held at `vcm`, had a mean of +0.05 µA and a sigma of 2.94 µA (worst sample -7.6 µA), against 3.31 µA from the kit's threshold mismatch of the pair, the bleeder and the sinks. The Gm imbalance of the two sides at 10 MHz, |I(outp)|/|I(outn)| - 1, had a mean of -0.01% and a sigma of 0.67% (worst sample -1.72%), and `vcm` a sigma of 2.5 mV. The pair gives the largest term of the offset (2.2 µA per side).

The kit's models divide a device's threshold mismatch by the square root of their `mult` parameter, and the LVS form of the netlist gives a multiplier as `m` alone. The netlist of the LNTA therefore carries `mult` equal to `m` on every transistor (see `xschem/views.mk`). Before that, at commit bdc8285, each side of the pair drew the mismatch of a single 5/0.5 µm finger, and the same run read an offset sigma of 15.1 µA and a Gm imbalance sigma of 4.1%.

The offset current is integrated on C0 through the commutator and leaves with the offset run of the block's benches, and the two sides share one C0, so the Gm imbalance moves the gain of both paths alike.

The CMFB holds the output common mode against the mismatch of the bias replica only within a limited range. In a scratch DC study at tt with the outputs of the LNTA tied together and left free, 40 mismatch samples put the output common mode 236 mV below to 928 mV above `vcm` (sigma 213 mV), because the replica's small devices set the current of the large input pair and bleeder, and the CMFB sinks carry only about 16 µA of each side's 51 µA. Inside the block this does not show, because each window starts from plates reset to `vcm`, and the 40 mismatch samples of the block keep their gain (`doc/cs_filter.md`). A larger replica or a CMFB that acts on the whole n-side current would widen the range. The study was made in scratch ngspice decks and is not in the repository.

## Status

The LNTA has no layout yet. Its rows `lnta_*` in `signoff/salve.toml` are judged on the schematic (the items `lnta_*/schematic`), and their extracted items stay open in `signoff/pending` under one row each (`salve:spec:lnta_gm` and so on) until the cell is laid out and extracted.

The schematic netlist carries no source and drain areas, since it is written in the LVS form, so the figures above leave out the junction capacitance of every device. With the kit's simulation form, which estimates the areas from W (xschem with `lvs_netlist 0`, in a scratch run that is not in the repository), the bench reads a flatness of -0.32 dB at tt and -0.37 dB at sf, 1.62 V, 125 °C, and a leak of 243 ns there, against the targets of ±0.2 dB and 250 ns. The drain junctions of the input pair and the bleeder on `dpp` and `dpn` make a pole with the p cascode, which carries only about 51 µA. The layout must keep those junctions small, for example by sharing drains between fingers, or the extracted cell will miss both targets.
