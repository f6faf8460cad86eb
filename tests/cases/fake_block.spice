* Stand-in netlist of the sampled characterisation tests, read by tests/cases/fake_bench.py and never simulated
.subckt fake_block a b
r1 a b 1k
.ends
