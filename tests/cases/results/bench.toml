# ----------------------------------------------------------------------------
# bench.toml  benches of the results-table netlist cases
# ----------------------------------------------------------------------------
[[bench]]
name = "top"
deck = "tests/cases/results/top.sp"

[[bench]]
name = "block"
deck = "tests/cases/results/block.sp"

[[bench]]
name = "model"
command = "true"
