include = "tests/cases/crossings.toml"

# each measurement window read again 300 ns later in the same record, outside ci
[[bench]]
name = "oob_iip3_settled"
command = "python3 tools/linearity_bench.py oob_iip3 --later 300e-9"
cell = ["termination", "transconductor", "switch_bank", "cap_array", "phase_generator", "bias"]
minutes = 90

[[bench]]
name = "blocker_settled"
command = "python3 tools/linearity_bench.py blocker --later 300e-9"
cell = ["termination", "transconductor", "switch_bank", "cap_array", "phase_generator", "bias"]
minutes = 60

[[bench]]
name = "main_settled"
deck = "bench/main_settled.sp"
post = "python3 tools/ifmeasure.py tone $SIGNOFF_DIR/if.txt --window 150e-9 250e-9 --dbm -30 --later 300e-9"

[[bench]]
name = "trim_settled"
command = "python3 tools/trim_bench.py --later 300e-9"
cell = ["termination", "transconductor", "switch_bank", "cap_array", "phase_generator", "bias"]
minutes = 90
