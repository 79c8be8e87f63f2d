include = "tests/cases/datasheet/drawn.limits.toml"

[library]
cells = ["tia_core", "postamp"]
schematic = "cells/{cell}.sp"
layout = "build/gds/{cell}.gds"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "noise"
deck = "benches/noise.sp"

[[bench]]
name = "eye"
deck = "benches/eye.sp"

[[bench]]
name = "loop"
deck = "benches/loop.sp"

[[bench]]
name = "offset"
deck = "benches/offset.sp"
