# =============================================================================
# datasheet.toml : configuration for the datasheet table tests
# =============================================================================
include = "datasheet.limits.toml"

[[cell]]
name      = "blk_core"
layout    = "blk_core.gds"
extracted = "blk_core.spice"

[[bench]]
name = "sweep"
deck = "datasheet_deck.sp"

[[bench]]
name    = "pair"
command = "python3 pair.py"
cell    = ["blk_bias", "blk_mixer"]

[[bench]]
name = "loop"
deck = "datasheet_loop.sp"
