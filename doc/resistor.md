# High-resistance poly resistor

The bias and common-mode circuits of the block use the kit's P+ poly resistor `sky130_fd_pr__res_high_po` of about 325 Ω per square. `res_high_po(width, length, segments)` in `salve/resistor.py` draws it as `segments` straight bars of poly side by side, joined head to head in series. The two free heads are the terminals. Each bar is one device of the fixed-width model that its width names, so a cell of n bars extracts as n resistors in series.

```python
from salve import draw
from salve.resistor import res_high_po, res_high_po_cell

layout = draw.new_layout()
cell = layout.create_cell("my_bias_res")
res_high_po_cell(0.35, 20.0, 2).write(layout, cell)    # two 20 um bars of the 0p35 model in a p-tap ring
draw.save(layout, "my_bias_res.gds")
```

`res_high_po` returns the resistor alone, with its shapes in `canvas` and its terminal pads in `ports`. `res_high_po_cell` places it inside a p-tap guard ring and labels the ports.

## Sizes

| Parameter | Allowed values | Source |
|---|---|---|
| `width` | 0.35, 0.69, 1.41, 2.85 or 5.73 µm (models `_0p35` to `_5p73`) | rpm.1b to rpm.1f |
| `length` | 0.51 µm to 100 µm on the 5 nm grid, the marker length of each bar | Magic's full rules (P+ poly.1a) |
| `segments` | a whole number, at least 1 | |

Magic's generator accepts lengths from 0.5 µm (lmin of `sky130_fd_pr__res_high_po_*_defaults`), but Magic reads the resistor body 0.08 µm short of each marker end, and its full rules require that body to be at least 0.35 µm long. A 0.5 µm resistor fails them, Magic's own generated cell included, so the minimum here is 0.51 µm. The kit sets no maximum length, so 100 µm is the project's own limit. Any other value, including a string, None, NaN or a bool, is refused with a `ResistorError` (a `ValueError`) that names the parameter.

## Ports

| Port | Layer | Function |
|---|---|---|
| `p` | met1 | Bottom head of the first bar |
| `m` | met1 | Free head of the last bar, at the bottom for an even number of bars |
| `b` | met1 | Bottom side of the p-tap ring, which ties the substrate under the resistor (the model's body terminal) |

## Signed-off cells

| Cell | Use in the plan | Model | w (µm) | l per bar (µm) | Bars | R at tt (kΩ) | Area (µm²) |
|---|---|---|---:|---:|---:|---:|---:|
| `res_hpo_0p35` | bias reference and input bias | `sky130_fd_pr__res_high_po_0p35` | 0.35 | 20 | 2 | 41.72 | 97.5 |
| `res_hpo_1p41` | common-mode divider | `sky130_fd_pr__res_high_po_1p41` | 1.41 | 10 | 2 | 5.162 | 96.2 |

The areas are the `area_um2` figures of `signoff run signoff/salve.toml --only drc,lvs,pex -v` at commit 03eff64 on 2026-12-20. That run passed DRC (the kit's KLayout deck and Magic's full rules), LVS and extraction for both cells.

## Layout

Each bar is poly of the class width. The poly resistor marker (66/13) covers exactly the length `l`, and the poly runs on for 2.08 µm (licon.1c + licon.8a) past each marker end to form a head. Each head holds the licon slots of its class (rpm.1g to rpm.1k: 1, 1, 2, 4 and 8), 0.19 by 2.0 µm (licon.1b, licon.1c), each ending at the marker. The slots are placed 0.52 µm apart, as Magic's generator places them. li covers the head and 0.08 µm (li.5) of the marker, because Magic takes the head and that strip as the resistor terminal, which must be 2.16 µm long. An array of mcon joins the li to a met1 pad.

npc covers each bar with 0.095 µm to spare (rpm.5). One rpm (86/20) covers all bars with 0.2 µm to spare (rpm.3) and is widened to at least 1.27 µm (rpm.1a). psdm has the same shape as the rpm. Neighbouring bars are 0.48 µm apart (poly.9), and their met1 pads are joined alternately at the top and at the bottom. The ring is placed so that its own psdm lies 0.38 µm from the resistor's psdm, which leaves 0.705 µm between the tap and the poly.

Magic reads the resistor as `xhrpoly` (rpm, marker, poly, psdm and npc together) and reports the marker length as `l`. signoff's LVS merges the bars of a cell in series and compares the merged length and the width with the schematic's, within 1%. A copy of `res_hpo_0p35` whose schematic gave one bar 21 µm in place of 20 µm failed it with "XR1 is res_high_po W=0.35 L=41 in the schematic and W=0.35 L=40 in the layout" (`signoff run signoff/salve.toml --only lvs` on a scratch copy at commit 130daca). It does not compare the body terminal or the number of bars, so `tests/test_resistor.py` extracts both cells with `signoff extract` and checks that each holds exactly its number of resistors of the right model and length, in series from `p` to `m`, with their bodies on `b`.

## Resistance

In the kit's combined library, section `tt` of `sky130.lib.spice` includes `rescap/res_typical__cap_typical.spice`, which includes `rescap/sky130_fd_pr__model__res.model.spice`. There each fixed-width model is the scalable `sky130_fd_pr__res_high_po` of `continuous/models_resistors.spice` at its width. That model is one head resistor in series with the body, so one bar of width w and marker length l has, at temperature T in °C,

    R = rhead_ps · sw_poly_head_res / (weff + 0.1558) + rs · (l + 0.247) / weff · (1 + tc1 · (T − 30) + tc2 · (T − 30)²)
    weff = w − 0.001 + 2·10⁶ · sw_polycd − 0.0672 · max(0.69 − w, 0) + 2 · sw_polycd

with lengths in µm. A cell's resistance is its number of bars times R. The parameters are read from the files that the section loads:

| Parameter | Value at tt | File |
|---|---|---|
| `rhead_ps` | 345.8312 Ω·µm | `continuous/models_resistors.spice` |
| `sw_poly_head_res` | 1 | `continuous/parameters_res_nom.spice` |
| `rs` (`sw_sky130_fd_pr__res_high_po_rs`) | 325 Ω/sq | `continuous/parameters_res_nom.spice` |
| `sw_polycd` | 0 (5.5 nm at ss, −5.5 nm at ff) | `continuous/parameters_fet_<process>.spice` |
| `tc1`, `tc2` | 0.514·10⁻³ /K, 1.22·10⁻⁶ /K² | `continuous/models_resistors.spice` |

`salve/characterize/resistor.py` computes this value and refuses to do so when the model no longer contains any term of the formula. At the ss and ff corners the nominal resistor files are replaced by the kit's high and low ones (`parameters_res_high.spice` with rs of 370 Ω/sq, `parameters_res_low.spice` with 277 Ω/sq), as the sign-off corners ask, and the hand value reads its parameters from the same files. The script also simulates the extracted cells in ngspice (1 V on `p`, with `m` and `b` grounded, one run for each corner) and fails if the two values differ by more than 2%. `make characterize` runs it after extracting the cells. You can also run the steps alone:

```
make views
signoff extract signoff/salve.toml res_hpo_0p35 res_hpo_1p41
.venv/bin/python -m salve.characterize.resistor
```

These commands were run at commit 936e017 on 2026-12-20. The six ngspice runs and the hand values took 4.9 s of CPU. The script writes `build/characterize/resistor/resistor.md` and `resistor.csv`.

| Corner | Process | Temp (°C) | res | `res_hpo_0p35` formula (Ω) | ngspice (Ω) | `res_hpo_1p41` formula (Ω) | ngspice (Ω) |
|---|---|---:|---|---:|---:|---:|---:|
| tt | tt | 27 | typ | 41724.3 | 41724.3 | 5161.92 | 5161.92 |
| ss_1v62_m40c | ss | −40 | high | 44684.5 | 44684.5 | 5673.57 | 5673.57 |
| ss_1v62_125c | ss | 125 | high | 48677.0 | 48677.0 | 6153.33 | 6153.33 |
| ff_1v98_m40c | ff | −40 | low | 35809.1 | 35809.1 | 4328.36 | 4328.36 |
| sf_1v62_125c | sf | 125 | typ | 44200.7 | 44200.7 | 5452.04 | 5452.04 |
| fs_1v62_m40c | fs | −40 | typ | 40575.5 | 40575.5 | 5027.34 | 5027.34 |

The hand value and ngspice agree to better than 0.001% at every corner. The extracted capacitance does not affect these DC figures. Over the six corners `res_hpo_0p35` spans 35.8 kΩ to 48.7 kΩ, −14% to +17% about tt, which the bias reference has to absorb.
