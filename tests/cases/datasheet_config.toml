# ------------------------------------------------------------------------------
# datasheet_config.toml  configuration of the results-table test
# ------------------------------------------------------------------------------
include = "tests/cases/datasheet_limits.toml"

[[cell]]
name      = "amp_leaf"
schematic = "tests/cases/datasheet_parent.spice"
extracted = "build/extracted/amp_leaf.spice"

[[cell]]
name      = "amp"
schematic = "tests/cases/datasheet_parent.spice"

[[bench]]
name = "amp_loop"
deck = "tests/cases/datasheet_loop.sp"

[[bench]]
name = "step"
deck = "tests/cases/datasheet_plain.sp"

[[bench]]
name = "loop"
deck = "tests/cases/datasheet_plain.sp"

[[bench]]
name = "gain"
deck = "tests/cases/datasheet_plain.sp"

[[bench]]
name    = "model"
command = "python3 model/model_bench.py"
cell    = ["amp_leaf"]
