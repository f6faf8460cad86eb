# SALVE

SALVE is a library of analog layout primitives for the SKY130 1.8 V devices, written in Python on klayout.db, and a charge-sampling receiver slice built from them. Each primitive has a layout generator, an xschem schematic and symbol, and signed-off variants that are DRC and LVS clean on their own and are simulated after Magic extraction.

| Primitive | Module | Signed-off cells |
|---|---|---|
| nfet_01v8, pfet_01v8, pfet_01v8_lvt | `salve/devices.py` | (used inside every cell) |
| Guard ring | `salve/guardring.py` | `guardring_p`, `guardring_n` |
| CMOS switch | `salve/tgate.py` | `tgate_n2`, `tgate_n5`, `tgate_n25`, `tgate_np` |
| cap_mim_m3_1 | `salve/capacitor.py` | (used inside every array) |
| Unit MIM-capacitor array | `salve/mimarray.py` | `mimarray_c0`, `mimarray_small` |
| sky130_fd_pr__res_high_po | `salve/resistor.py` | `res_hpo_0p35`, `res_hpo_1p41` |
| Current mirror | `salve/mirror.py` | `mirror_n2`, `mirror_pcas`, `mirror_nb`, `mirror_ns` |
| Common-centroid pair | `salve/ccpair.py` | `ccpair_p160`, `ccpair_plvt8` |

The mirror and the pair draw their fingers with the row generator `devices.row`. The LNTA, the transconductor of the block, exists as a transistor-level schematic (`xschem/lnta.sch`) built from `ccpair_p160`, `mirror_nb` and `mirror_ns`, and its bench `lnta` (`salve/benches/lnta.py`) holds it to its targets on that schematic at every sign-off corner, with `lnta_cm` running its common-mode figures and its fast CMFB loop over 40 mismatch samples at the two ss corners. Its CMFB has a fast loop on the sinks and a slow, integrating loop that moves the bleeders' and the sinks' own gates, and the LNTA meets every one of its targets on the schematic. The block `cs_filter`, the two-path charge-sampling filter, exists as a schematic (`xschem/cs_filter.sch`) built from `lnta`, the switches and `mimarray_c0`, and `signoff run` holds it to every row of the specification on that schematic with the benches `gain`, `rejection` and `match` (`salve/benches/`). Neither has a layout yet. `doc/lnta.md` and `doc/cs_filter.md` describe them and give their figures. The control waveform (`salve/waveform.py`) and the transfer function H(f) with its leak (`salve/transfer.py`) are shared by the benches, and the benches are also tested against an ideal netlist. `signoff/pending` lists everything that is still open.

## Using it

Two commands do all the work, including the set-up of the Python environment in `.venv` on a fresh machine:

```
make            # build every layout and netlist, then run the sign-off
make test       # run the tests
```

The documents are in `doc/`. `doc/cs_filter.md` describes the block, its ports, its timing and its figures at every sign-off corner. `doc/switch.md` describes the switch and gives its measured resistance and gate timing. `doc/mimarray.md` describes the MIM unit and the array, with the capacitance of each group and the area of the C0 array. `doc/resistor.md` describes the poly resistor and gives the resistance of its cells at every corner, from the formula of the kit's model and in ngspice. `doc/matched.md` describes the current mirror and the common-centroid pair, with the mirrors' current ratio at every corner and the pair's input offset over mismatch samples. `doc/transfer.md` describes the control waveform, the H(f) model and the benches, with the checks of the model against ngspice. `doc/design_review.rst` is the design-review table: for each finding of the design review it gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it.

`make views` builds only the views: GDS in `build/gds/` and netlists from the xschem schematics in `build/spice/`, where `lnta` and `cs_filter` have a netlist and no GDS yet. The signed-off cells are netlisted in the LVS form, which LVS compares with their layouts. `lnta` and `cs_filter`, which signoff simulates, are netlisted in the kit's simulation form, and so are the cells that xschem writes into their netlists. There every transistor carries drain and source areas and perimeters, so the simulated schematic includes the junction capacitance, and the kit's `mult`, by which its models scale mismatch. A device of several fingers is drawn as one transistor a finger (W is the finger width, nf = 1 and `mult` is the finger count), because Magic extracts every finger as a device of its own and the kit's models take the width terms of their corner threshold shift and mismatch from the instance's W. The fingers of such a row share their diffusion, so each instance sets ad, as, pd and ps to its share of the kit symbol's estimate for one device of f fingers (ad = 'int((f+1)/2) * W * 0.29 / f' and so on, with the number f written in). A single finger keeps the symbol's own estimate. `make characterize` extracts the switches, the resistors, the arrays, the mirrors and the pair, and writes at every sign-off corner the switches' resistance and gate timing to `build/characterize/switch/`, the resistance of each resistor cell to `build/characterize/resistor/`, the capacitance of each array group to `build/characterize/mimarray/`, the mirrors' current ratio and the pair's input offset to `build/characterize/matched/`, the LNTA's output offset current and Gm imbalance over 40 mismatch samples to `build/characterize/lnta/`, and the block's gain and rejection beside the H(f) model with the leak of its LNTA outputs to `build/characterize/cs_filter/`. It also runs the benches `match` and `lnta`, as signoff runs them, on 40 fixed-seed mismatch samples at the points listed in `salve/characterize/sampled.py` (`match` at ss_1v62_m40c and fs_1v62_m40c, `lnta` at ff, 1.98 V and 125 C) and writes the spread of every figure, with the samples outside the project's limits, to `build/characterize/sampled/`. `make figures` sweeps the ideal netlist in ngspice and redraws `doc/figures/hf_ideal.png`, the model against ngspice. Everything the build writes goes under `build/`.

A generator is called with sizes in micrometres and returns the shapes of one cell:

```python
from salve import devices, draw
from salve.tgate import tgate

layout = draw.new_layout()
cell = layout.create_cell("my_switch")
tgate((2.5, 2)).write(layout, cell)          # 5 um n-only switch
draw.save(layout, "my_switch.gds")
```

An array takes the unit size, the active rows and columns, and the unit count of each group:

```python
from salve.mimarray import mimarray

array = mimarray(15.7, 15.7, 4, 5, {"a": 10, "b": 10}, split=("a", "b"))   # the C0 array
```

A mirror takes the finger width and length, the reference's finger count, the ratio m and the number of outputs k; a pair takes its two-row pattern of two-finger units:

```python
from salve.ccpair import ccpair
from salve.mirror import mirror

bias = mirror("nfet_01v8", 2.0, 1.0, 4, m=2, k=2)                       # mirror_n2
load = mirror("pfet_01v8", 2.0, 1.0, 4, m=1, k=2, cascode=(2.0, 0.5))   # mirror_pcas, gate of the cascodes on cas
pair = ccpair("pfet_01v8", 5.0, 0.5, ("ABBA" * 4, "BAAB" * 4))          # ccpair_p160
sense = ccpair("pfet_01v8_lvt", 1.0, 0.5, ("ABBA", "BAAB"))             # ccpair_plvt8
```

Sizes outside the kit's range (for example an nfet_01v8 narrower than 0.42 um or shorter than 0.15 um, or a pfet_01v8_lvt shorter than 0.35 um) or off the 5 nm grid are refused with an error that names the parameter. A pfet_01v8_lvt is drawn with the LVTN implant (125/44) over its whole diffusion, grown by 0.18 um onto the outline of its n-well.

## Sign-off

The project needs the `signoff` command, which is installed on the build machines. `make` runs `signoff run signoff/salve.toml`, which judges DRC (the kit's KLayout deck and Magic's full rules), LVS, extraction and the specification of `signoff/salve.limits.toml`. Only its last line `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, each row with its reason.

## Tools

The flow was run with these versions. No package had to be replaced by another.

| Tool | Version |
|---|---|
| Python | 3.11 (numpy, scipy, klayout 0.30.12, matplotlib, pytest, docutils) |
| KLayout | 0.30.8 |
| Magic | 8.3.629 |
| Netgen | 1.5.321 |
| xschem | 3.4.7 |
| ngspice | 45 |
| signoff | 1.6c |
| PDK | sky130A in `$PDK_ROOT` |

`.ci/run` installs the system packages it uses (`make`, `util-linux` for `flock`) with apt-get, sets up the Python environment, runs `make test` and `make`, and prints `signoff/pending`. It passes with `HOME` pointing to an empty folder.
