# Sign-off configuration of the sampled characterisation tests: the benches match and lnta run the stand-in bench

[library]
schematic = "tests/cases/{cell}.spice"

[[bench]]
name = "match"
command = ".venv/bin/python -m tests.cases.fake_bench"
cell = "fake_block"

[[bench]]
name = "lnta"
command = ".venv/bin/python -m tests.cases.fake_bench"
cell = "fake_block"

[[bench]]
name = "scripted"
command = "bash -c 'echo current_ma = 1'"
cell = "fake_block"

[[spec]]
name = "fake_current"
figure = "lnta.current_ma"
max = 1.2
unit = "mA"

[[spec]]
name = "fake_cm_error"
figure = "lnta.cm_error_mv"
min = -50
max = 50
unit = "mV"
