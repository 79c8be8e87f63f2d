include = "tests/cases/datasheet/drawn.limits.toml"

[library]
cells = ["tia_core", "postamp"]
schematic = "cells/{cell}.sp"

[[bench]]
name = "ac"
deck = "benches/ac.sp"
