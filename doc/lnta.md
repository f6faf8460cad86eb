# LNTA

The LNTA is the transconductor at the front of `cs_filter`. It turns the differential input voltage into two equal and opposite currents, which the commutators steer onto the sampling capacitor C0. Its Gm sets the gain of the block, and the conductance and capacitance of its output nodes set the leak of the charge on C0, which fills the zeros of H(f) and so sets the rejection. The cell also holds its own bias reference, the input coupling, the common-mode feedback (CMFB) and the reset level `vcm` that the block uses for its reset switches.

The LNTA exists as a schematic, `xschem/lnta.sch`. The `lnta` bench in `signoff run` holds it to its targets on that schematic at the six sign-off corners, and the `lnta_cm` bench holds its common mode and its fast CMFB loop over 40 mismatch samples at both ss corners. Every target is met on the schematic (see [Figures](#figures)). The cell has no layout yet, so its rows are judged on the schematic only.

![LNTA schematic](figures/lnta_sch.png)

The schematic, its symbol and this picture are written by `python -m salve.lnta_schematic --png doc/figures/lnta_sch.png`, which draws the sheet from a table of devices and renders it with xschem (the picture needs `xvfb-run`).

## Ports

| Port | Function |
|---|---|
| `vdd`, `vss` | Supply, 1.62 V to 1.98 V |
| `inp`, `inn` | Differential input, AC-coupled, any source DC level from 0 V to `vdd` |
| `outp`, `outn` | Output currents, to the commutators; their common mode is held at `vcm` |
| `vcm` | Reset level, 0.297·`vdd`, decoupled on 11.9 pF |

## Circuit

The stage is pseudo-differential: each side is a pfet input device with its source on `vdd`, a pfet cascode, an nfet cascode and an nfet sink, and there is no tail. The input pair is `ccpair_p160` (160/0.5 µm per side in a common-centroid pattern). Each input device sees half of the differential input, so Gm = (I(outp) - I(outn))/(2·vid) is half the gm of one device.

The input devices carry about 0.3 mA each, because a Gm above 1 mS at 125 °C needs more than 2 mS of device gm once the coupling divider is counted. Most of that current does not reach the output node. A bleeder sink (`mirror_nb`, 16 fingers of 2/2 µm per side) takes about 0.25 mA from the drain of each input device, under the p cascode, and only about 45 µA flows through the cascodes and the output node. The output conductance of a cascode grows with its current, and so does the width that an nfet stack needs at a 0.48 V output, so a low current at the output node keeps both the conductance and the capacitance small. The bleeder's drain sits under the p cascode, so its own conductance is divided by the gain of the cascode.

The currents below are from an operating point of the schematic at tt with the inputs at `vdd`/2 and 8 kΩ across the outputs, as in the bench's free deck.

| Group | Devices | Size | Current at tt |
|---|---|---|---|
| Input pair | `ccpair_p160`, source and body on `vdd` | 32 × 5/0.5 µm per side | 303 µA per side |
| Bleeder | `mirror_nb` outputs, gate `vbbm` | 16 × 2/2 µm per side | 257 µA per side |
| p cascode | pfet, gate `vbpc` | 6 × 3/0.25 µm per side | 45.7 µA per side |
| n cascode | nfet, gate `vbnc` | 2 × 4/0.5 µm per side | 45.7 µA per side |
| Sink | `mirror_ns` outputs, gate `vbns` | 12 × 2/1 µm per side | 32.8 µA per side |
| Fast CMFB sink | nfet, gate `cmfb` | 3 × 1/0.5 µm per side | 12.9 µA per side |

### Folding node

The node under each p cascode joins the drain of an input device, the drain of a bleeder and the source of the cascode. Its capacitance and the cascode's gm form the pole that makes Gm droop at 200 MHz. With the drain junctions simulated, the pair's drain alone is about 23 µm² per side, and its gate-edge sidewall does not shrink with shared diffusion. The p cascode is therefore 6 × 3/0.25 µm per side, where the first transistor-level design had 6 × 4/0.5 µm. Its gate area on the node falls from 12 µm² to 4.5 µm² a side, and its gm at the same current is higher. The replica's cascode is scaled with it to 1.125/0.25 µm. With the bias unchanged and the slow CMFB path added, the change took the worst `gm_flatness_db` at the six corners from -0.249 dB to -0.115 dB (scratch runs of the bench on the netlist during the design, whose decks are not in the repository), with no change to the input capacitance. The layout must share the drains at this node and at the outputs, because the netlist's junction estimate assumes shared diffusion there.

### Bias

A beta-multiplier reference (`XMref1` to `XMref4`, 9.5 µm of `res_high_po_0p35` in the source of the wide device) sets a current of about 7.4 µA that rises with temperature and falls with the resistor, 5.5 µA at ss, 1.62 V, -40 °C and 10.3 µA at ff, 1.98 V, 125 °C. A start-up branch (`XMst1` to `XMst3`) pulls the gate of the pfet mirror down while the reference current is low. Its weak pull-up (0.42/4 µm) is overpowered by a copy of twice the reference current once the reference runs. The start-up device pulls `pb` to `vss` instead of joining `pb` to `nb1`, because a link between the two gates holds the reference in a second state at about 0.2 µA at ss and fs, -40 °C.

The reference's pfet gate `pb` feeds the fixed bias currents as units of 4/2 µm, each carrying half the reference current: `vbb` (8 units), `vbn` (2 × 3/2 µm), `vbnc` (2), the main bleeders' gate `vbbm` (6) and the two CMFB tails (4 each). These are drawn as single transistors and not as `mirror` cells, whose outputs are all of one size. The bleeders and the sinks are the two places where a mirror with two equal outputs fits, and they are `mirror_nb` and `mirror_ns`.

The gates of the input pair are biased from `vbp`, the gate of a replica of one side at 1/8 scale: four input fingers (4 × 5/0.5 µm), two bleeder fingers on `vbb`, a p cascode of 2 × 1.125/0.25 µm and two sink fingers on `vbn`, with the replica's cascode drain tied back to `vbp`. `vbb` and `vbn` are diodes of their own (`XMdbb`, `XMdbn`) on fixed currents, so the replica sets the pair's current from the reference alone. The main bleeders and the main sinks have gate nets of their own, `vbbm` and `vbns`, which the slow CMFB path moves. A push on a gate that the replica shares is undone by the replica, which lowers `vbp` and so the pair's current by nearly as much as the push adds.

The pair's current sets Gm and so the gain of the block, and over mismatch it is the product of the reference current, the bias mirrors' ratio and the replica's ratios. The first sizing had a reference pfet mirror of 2 × 4/1 µm, bias mirrors of 4/1 µm and a replica at 1/16. Over 40 samples at ss, 1.62 V, -40 °C the pair's current then spread with a sigma of 6.0%: 7.1% from the reference, whose pfet mirror ran near weak inversion, 3.8% from the bias mirrors, 3.5% from the replica's input devices against the pair and 1.8% from its bleeder fingers against their diode (operating points of the schematic over the kit's mismatch during the design, whose decks are not in the repository). In the block one sample at ss, 1.62 V, -40 °C lay 1.32 dB and one at fs, 1.62 V, -40 °C 1.19 dB under the nominal gain (`make characterize` at commit e19d214). The reference's pfets are therefore 4 × 4/4 µm on each side, the bias mirrors 4/2 µm and the replica 1/8, which brings the sigma to 3.4% (2.4%, 1.2%, 2.5% and 1.2% for the four terms). With the bias mirrors at L = 4 µm as well, `pb` sat 1.4 V below the supply at ss, 1.62 V, -40 °C, more than the mirrors' outputs have across them there, and the supply current was still moving 8 µs after the ramp.

The reference resistor sets the whole cell's current. With 8 µm and the first sizing the cell drew 1.198 mA at ff, 1.98 V, 125 °C, off the six corners, and from 1.097 mA to 1.299 mA over 40 mismatch samples there (scratch operating points). 9.5 µm takes the reference current down by about 16%. The larger replica takes some of that back, and the narrower spread of the bias keeps every sample under 1.2 mA (see [Mismatch](#mismatch)). Gm falls by about 4% with it, which the target allows.

### Input coupling

Each input is coupled through 5.05 pF of MIM (three 29 × 29 µm units) onto the gate, and the gate is biased from `vbp` through 20 µm of `res_high_po_0p35` (about 20 kΩ). The high-pass corner is 1/(2π·R·(Cc + Cgate)), at most 1.7 MHz at the low-resistance corner. The coupling capacitor and the gate capacitance (about 0.5 pF) form a divider of about 0.91, which acts at 200 MHz as well and so belongs to Gm. Because the input is AC-coupled, Gm does not depend on the source DC level.

### Common-mode feedback

The CMFB has two paths. The fast path holds the outputs during a window and sets the stability at the output nodes. The slow path has the authority to absorb the common-mode current that mismatch or an external source puts on the outputs.

**Fast path.** Two pairs of low-threshold pfets (`XMsa1`/`XMsa2` and `XMsb1`/`XMsb2`, 4 × 2/0.5 µm of `pfet_01v8_lvt`) compare `outp` and `outn` with `vcm`. The drains of the `vcm` side meet in the diode `XMcmd` on net `cmfb`, which mirrors into the fast CMFB sinks beside the main sinks. The drains of the output side meet in an equal diode `XMcmx` on net `cmfbx`. When the outputs rise, more tail current flows to the `vcm` side, the sinks draw more and the outputs fall. The loop has one high-impedance node, the output, so it needs no compensation capacitor. Its unity-gain frequency is 128 MHz to 202 MHz at the six corners. The fast sinks have three fingers each, where the first design had four, because with four the fast loop's margin fell to 40.7° in 7 of 40 mismatch samples at ss, 1.62 V, -40 °C once the slow path was in place (scratch runs during the design). With three, the least margin over the same samples is 53.0°.

The standard pfet cannot sense a 0.48 V output from a 1.62 V supply at the cold corners. Its threshold is about 1 V at tt and more at -40 °C, so the tail source runs out of drain voltage and the sense pair starves. The sense pair is therefore the only low-threshold device of the cell, and the layout issue of the LNTA adds `pfet_01v8_lvt` to the device generators. The nfet inputs that would avoid it do not conduct at a 0.48 V gate at the cold corners.

**Slow path.** The slow path senses the fast loop's control node, not the outputs, so it puts no gate on `outp` or `outn`. Two nfets of 0.42/8 µm copy the currents of the two diodes: `XMxa` on `cmfb` and `XMxb` on `cmfbx`, about 0.29 µA each at tt. A pfet mirror of 0.42/4 µm (`XMxp`, `XMxq`) subtracts them at the node `cms`, which carries 22 × 22 µm of MIM to `vss` and 15 × 15 µm to `vdd` and integrates the difference. The fast loop leaves a common-mode error in proportion to the current that it carries, and that error unbalances the two diodes, so `cms` moves until the sense pair is balanced again, which is when the outputs sit at `vcm` less the sense pair's offset. The long devices keep the drain-voltage error between the two copies small. `cms` drives two pfets of 4/1 µm of their own: `XMsob` (2 fingers) adds current to the diode of the main bleeders' gate `vbbm`, beside 6 fixed units from `pb`, and `XMsos` (3 fingers) feeds the diode of the main sinks' gate `vbns` alone. Both output devices stay in saturation. At ss, 1.62 V, 125 °C with 50 µA injected into each output, where `vbbm` is highest for its supply, `XMsob` keeps 0.61 V across it against a vdsat of 0.25 V.

Per unit of current in each output finger, the bleeders take 16 units more from the folding nodes and the sinks 9 units more from the outputs. Current injected into the outputs beyond what the p cascode carries (about 33 µA at ss, 1.62 V, -40 °C) can leave only through the n side, so the sinks share the correction. Current drawn from the outputs is made up by the p cascode when the bleeders back off, and `XMsob` carries about a quarter of the bleeders' gate current at tt, so the bleeders can fall by that much. An earlier sizing of the slow path, with one finger on the bleeders, two on the sinks and one fixed unit on `vbns`, held the injected case at four corners and missed it with 50 µA drawn at ss, 1.62 V, -40 °C (-111 mV) and fs, 1.62 V, -40 °C (-56 mV), because the bleeders could back off by only 12% (scratch runs).

The slow loop crosses unity at 2.2 MHz to 5.2 MHz, at least 12.9 times below the fast loop at the six corners. Its poles beyond the crossing are the bleeders' gate, near 25 MHz to 32 MHz (about 0.8 pF of gates on the two-finger diode of `mirror_nb`), and the sinks' gate. A single 15 × 15 µm capacitor to `vdd` gave a split of only 5.3 to 8 once the fast sinks had three fingers. A 24 × 24 µm capacitor to `vss` gave 11.5, but the start-up took 2.15 µs at ss, 1.62 V, 125 °C, because `cms` starts at one rail and the slow path slews it with its own 0.3 µA. The capacitor split between the two rails starts `cms` near a third of the supply, close to where it settles (0.38 V at ss, 1.62 V, -40 °C to 0.94 V at ff, 1.98 V, 125 °C), and the start-up then takes at most 1.16 µs.

Each loop's margin is read with the other loop closed and with both loads, C0 with its wiring and Cp alone. The fast loop's margin is at least 58.9° at the six corners and at least 53.0° over the 40 samples at ss, 1.62 V, -40 °C, and the slow loop's at least 68.8°.

### Reset level

`vcm` comes from a divider of `res_high_po_0p35` (70 µm over 29 µm) across the supply, so `vcm` = 0.297·`vdd`: 0.481 V at 1.62 V and 0.588 V at 1.98 V, inside 0.45 V to 0.6 V at every supply because both resistors move together over the corners. The divider draws about 18 µA.

The C0 plates float, so a reset of a path's two plates to `vcm` draws charge only through the plate parasitics, by the common-mode error of the plates. `mimarray_c0` extracts about 102 fF from each plate to `vss` and to the dummy units (`doc/mimarray.md`). At the common-mode limit of 50 mV the two plates draw 2 × 102 fF × 50 mV = 10.2 fC, so a move of less than 1 mV needs at least 10.2 pF. `XCdec` is seven 29 × 29 µm units, 11.9 pF at the nominal corner and 10.5 pF at the low capacitor corner, which holds the 1 mV at the limit at every corner.

### Current

The cell draws 0.807 mA at tt. The input pair takes 606 µA of it. The rest is the reference and start-up (18 µA), the vcm divider (18 µA), the replica (38 µA), the fixed bias currents (107 µA, of which the two CMFB tails take 31 µA and the replica's diodes 38 µA), the slow path's output devices (21 µA) and the slow path's sense (0.6 µA). Over the six corners the current is 0.606 mA to 0.910 mA, and over 40 samples at ff, 1.98 V, 125 °C it stays under 1.2 mA (see [Mismatch](#mismatch)).

### Area

The cell has no layout yet, so its area is an estimate. Its 13 MIM units of 29 × 29 µm (six for the coupling, seven for `XCdec`) take about 12,100 µm² at a pitch of about 30.5 µm, and the two capacitors of the slow path about 820 µm². The transistors, taken from the signed-off cells (`ccpair_p160` 597 µm², `mirror_nb` 469 µm², `mirror_ns` 228 µm²) and about 2,400 µm² for the other 45 devices with their rings, take about 3,700 µm². The cell therefore comes to about 16,600 µm² before routing. With the C0 array (19,609 µm²), the switches of the block (eight `tgate_n2`, six `tgate_n25` and four `tgate_n5`, 2,080 µm² by `doc/switch.md`), the resistors and a quarter more for routing, the block comes to about 48,200 µm², against the 50,000 µm² of the specification. `XCdec` is sized for the 50 mV limit of the common-mode error. Sized for the largest error that the schematic shows over mismatch (23.3 mV) with the same 1 mV, it would need 4.8 pF at the low capacitor corner, four units in place of seven, and save about 2,800 µm². The slow path's capacitors can sit over its own transistors. These are the first places to look if the layout runs short.

## Current, Gm and C0

C0 stays at 5 pF per path. The plain cascode of the earlier study reached only about 190 ns at 5 pF, and would have needed 10 pF, where the block gain falls below 2 and the C0 array grows past the area of the specification (`doc/mimarray.md`). A half-circuit study with ideal bias, run in ngspice on the kit's models at the six corners during the design (its decks are not in the repository), gave the trade that led to the bleeder:

| Output stack, ideal bias | Worst leak at 5 pF | Where |
|---|---:|---|
| 0.25 mA through the output node, no bleeder, output at 0.5 V | 120 ns | ss, 1.62 V, 125 °C |
| 0.25 mA input, 0.15 mA bled, output at 0.5 V | 279 ns | ss, 1.62 V, 125 °C |
| 0.25 mA input, 0.15 mA bled, output at 0.55 V | 377 ns | ss, 1.62 V, 125 °C |

The n side carried nearly all of the output conductance (34 µS of 35 µS at ss, 1.62 V, 125 °C, with 0.22 mA and no bleeder). The bleeder costs Gm, because part of the signal current flows into the bleeder's and the input device's conductance at the cascode source, and it costs flatness, because the cascode runs at a lower gm into the capacitance of that node. Both stay inside their targets. With a Gm of at least 1.164 mS and C0 of 5.02 pF, the block gain Gm/C0·|H(200 MHz)| is at least 2.61 at every corner (at ss it uses the 5.67 pF of the high capacitor corner).

## Figures

The figures below were printed by `signoff run signoff/salve.toml` at commit 58b65f2, on the schematic in the kit's simulation form, with the junction areas of every device. The bench reads Gm, its balance and the output admittance with the difference of the outputs held and their common mode set by the CMFB. It reads the common-mode error and both CMFB loops with the outputs free on C0 and on the 8 kΩ reset path that the block puts across them, the common mode with 50 µA injected into each output and drawn from each, and the start-up from a 1 µs supply ramp (see `salve/benches/lnta.py`).

| Figure | Target | tt | ss, -40 °C | ss, 125 °C | ff, -40 °C | sf, 125 °C | fs, -40 °C |
|---|---|---:|---:|---:|---:|---:|---:|
| `gm_ms` | 1 to 2.4 | 1.340 | 1.277 | 1.164 | 1.562 | 1.229 | 1.390 |
| `gm_balance_pct` | ±1 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| `block_gain`, Gm/C0·\|H(200 MHz)\| | at least 2 | 3.40 | 2.87 | 2.61 | 4.50 | 3.12 | 3.52 |
| `gm_flatness_db` | ±0.2 | -0.102 | -0.143 | -0.149 | -0.066 | -0.123 | -0.096 |
| `gout_us` |  | 1.96 | 1.77 | 3.94 | 2.15 | 4.91 | 2.04 |
| `cout_ff` |  | 21.8 | 21.2 | 27.5 | 19.8 | 26.2 | 22.6 |
| `gout600_us` |  | 3.18 | 3.07 | 7.77 | 3.37 | 7.83 | 3.09 |
| `c0_pf` |  | 5.024 | 5.670 | 5.670 | 4.418 | 5.024 | 5.024 |
| `leak_ns` | at least 250 | 367 | 424 | 334 | 340 | 297 | 358 |
| `vcm_v` | 0.45 to 0.6 | 0.534 | 0.481 | 0.481 | 0.588 | 0.481 | 0.481 |
| `cm_error_mv` | ±50 | 2.1 | 3.0 | 1.8 | 1.9 | 1.3 | 2.7 |
| `cm_inject_mv`, 50 µA into each output | ±30 | 0.11 | 0.47 | 0.04 | 0.12 | -0.10 | 0.36 |
| `cm_inject_mv`, 50 µA out of each output | ±30 | -0.38 | -0.42 | -0.89 | -0.20 | -0.87 | -0.30 |
| `cmfb_margin_deg`, fast loop | at least 45 | 62.7 | 58.9 | 67.8 | 63.3 | 67.2 | 64.7 |
| `cmfb_unity_mhz` |  | 173 | 162 | 128 | 202 | 148 | 153 |
| `cmfb_slow_margin_deg` | at least 45 | 73.3 | 74.2 | 76.1 | 68.8 | 74.3 | 71.4 |
| `cmfb_slow_unity_mhz` |  | 3.34 | 3.09 | 2.24 | 5.18 | 2.85 | 3.85 |
| `cmfb_split` | at least 10 | 17.2 | 17.2 | 20.1 | 12.9 | 18.3 | 13.2 |
| `current_ma` | at most 1.2 | 0.807 | 0.606 | 0.826 | 0.839 | 0.910 | 0.689 |
| `startup_us` | at most 2 | 0.81 | 1.08 | 1.16 | 0.60 | 0.84 | 0.83 |
| `bleeder_held_ua` |  | 257.1 | 193.9 | 263.7 | 267.0 | 291.2 | 220.3 |

`gout_us` and `cout_ff` are the largest over both sides and over differential offsets of 0 mV and ±50 mV between the outputs, and `leak_ns` uses the C0 of the array's MIM units at the corner. `gm_balance_pct` is |I(outp)|/|I(outn)| - 1 at 10 MHz, which is zero without mismatch and moves when one side's coupling or gate changes. With the coupling capacitor of `inn` halved (`XCcn` at 29 × 14.5 µm in a copy of the netlist at commit 58b65f2) the bench reads +10.3% at tt and +9.8% at sf, 1.62 V, 125 °C, against the ±1% of the row. Each CMFB margin is the smaller of the loop's margins with C0 and with Cp alone, read from the phase at each fall of |T| through 1, with the other loop closed, and the unity-gain frequency belongs to it. `cmfb_split` is the fast loop's unity-gain frequency over the slow loop's, the smaller of the two loads. The start-up time is counted from the end of the supply ramp, and the bench also requires the supply current to settle within 5% of the held operating point, so a reference that starts into another state fails.

Every held run prints the current of the two bleeder outputs (`bleeder_held_ua`, both sides at each of the three held offsets) and fails when one lies outside the range that the free run gives it, widened by 1%. A CMFB that rails in a held run would leave the bleeders off or doubled. The held and free currents agree to better than 0.01%.

The output node leaves room for the layout. At sf, 1.62 V, 125 °C the leak is 297 ns with Cp = 36.2 fF (the 26.2 fF of the cell and 10 fF for the switches and wiring) and 4.9 µS of gout, so about 8 fF more on each output node would take it to 250 ns.

One bench run takes 11.7 s of ngspice CPU at tt (1.7 s held, 2.2 s free, 0.8 s injected, 1.5 s and 1.5 s for the fast loop's two loads, 1.5 s and 0.9 s for the slow loop's, 1.6 s start-up). The `lnta_cm` bench runs only the free deck and the four loop decks, 7.5 s to 7.7 s per sample on average in the same run.

The bench is held against the ideal netlist `tests/cases/ideal_lnta.spice` in `tests/test_lnta_bench.py`. Each side there is an ideal VCCS on its own half of the input, with unequal output loads in both orders, a resistor between the outputs, a common-mode-only conductance, a fast CMFB with an offset, a slow CMFB path on the fast loop's control node and level-1 stand-ins for the bleeders. Every figure lies within 1% of its hand value, and the cases that the bench must not misread are tested as well: a CMFB of high gain whose held reading would rail if both outputs were held, a differential offset current of 20 µA on the free outputs, 50 µA injected into 2 mS of common-mode conductance (±25 mV), sides of 2 mS and 1.9 mS (+5.26% and -5.0%), and loops with a sharp phase feature, a real part under 1 or a rising crossing.

### Mismatch

The rows `lnta_cm_error_mismatch` and `lnta_cmfb_margin_mismatch` hold `cm_error_mv` and the fast loop's `cmfb_margin_deg` on every one of 40 fixed-seed samples at ss, 1.62 V, -40 °C and at ss, 1.62 V, 125 °C, from the `lnta_cm` bench. In `signoff run` at commit 58b65f2:

| Figure, 40 samples | Target | ss, 1.62 V, -40 °C | ss, 1.62 V, 125 °C |
|---|---|---|---|
| `cm_error_mv` | ±50 on each | -15.9 to +23.1 (sigma 11.8) | -16.9 to +23.2 (sigma 11.5) |
| `cmfb_margin_deg`, fast loop | at least 45 on each | 53.0 to 62.9 | 63.3 to 72.0 |
| `cmfb_slow_margin_deg` | | 71.8 to 77.5 | 74.8 to 78.0 |
| `cmfb_split` | | 13.2 to 24.1 | 16.7 to 25.3 |

The common-mode error that is left over mismatch is the offset of the sense pairs and of the slow path's copies, because the slow path absorbs the current. The first transistor-level LNTA, whose CMFB sinks commanded only about 16 µA, left ±50 mV in 26 and 25 of the same 40 samples, and 9 samples at -40 °C stopped with no loop gain left (`signoff run` at commit f9f3c66).

`make characterize` runs the `lnta` bench, as signoff runs it, on 40 fixed-seed samples at ff, 1.98 V, 125 °C, off the six corners, where the cell draws the most current (`salve/characterize/sampled.py`, report in `build/characterize/sampled/sampled.md`). At commit 58b65f2 the current there was 1.106 mA without mismatch and 1.051 mA to 1.163 mA over the samples (sigma 0.023 mA), so every sample holds the 1.2 mA. Every other `lnta_*` target held on every sample there as well: Gm 1.365 mS to 1.463 mS, flatness -0.063 dB to -0.086 dB, leak 279 ns to 299 ns, `cm_error_mv` -17.7 mV to +23.8 mV, `cm_inject_mv` -17.2 mV to +22.3 mV, the fast loop's margin 66.6° to 73.4° and the slow loop's 70.2° to 73.9°, a split of 12.6 to 18.4 and a start-up of at most 1.19 µs. The row `lnta_gm_balance` holds the corners without mismatch, and the report also applies it to the samples, where 6 of 40 lie outside ±1% (-1.28% to +1.85%, sigma 0.73%). That spread is the mismatch of the two sides' input devices and coupling, and because both paths of the block share the LNTA it moves the gain of both alike.

`make characterize` also runs 40 copies of the schematic at tt in one `tt_mm` deck with seed 1 (`salve/characterize/lnta.py`, report in `build/characterize/lnta/mismatch.md`). The outputs of each copy are joined through two meters at a node with no DC path, so the CMFB sets their common mode as in the block. At commit 58b65f2 the output offset current I(outp) - I(outn) had a mean of +0.21 µA and a sigma of 3.14 µA (worst sample +6.4 µA), against 3.13 µA from the kit's threshold mismatch of the pair, the bleeders and the sinks. The Gm imbalance of the two sides at 10 MHz had a sigma of 0.80% (worst sample +1.76%), `vcm` a sigma of 3.6 mV and the supply current a sigma of 2.8% (5.4% with the first sizing of the bias, at commit e19d214). The pair gives the largest term of the offset (2.1 µA per side).

The kit's models divide a device's threshold mismatch by the square root of their `mult` parameter and take the width terms of their threshold from the instance's W. The simulated netlist of the LNTA is in the kit's simulation form, which carries `mult` equal to `m` on every transistor, and every device of several fingers is drawn as one transistor a finger, as Magic will extract it (see `README.md`).

The offset current is integrated on C0 through the commutator and leaves with the offset run of the block's benches, and the two sides share one C0, so the Gm imbalance moves the gain of both paths alike.

## Status

The LNTA has no layout yet. Its rows `lnta_*` in `signoff/salve.toml` are judged on the schematic (the items `lnta_*/schematic`), and every one of them is met there. With the extracted `ccpair_p160` and `mirror_nb` in place of their schematics, `gm_flatness_db` fails its ±0.2 dB target at every corner, because the pair's wiring lowers its current and loads the folding node. The extracted items of the `lnta_*` rows stay open in `signoff/pending` under one row each until the cell is laid out and extracted. The schematic assumes shared diffusion at the folding nodes and at the outputs, so the layout must share those drains.
