# The m1region bench on a stand-in rcomp (tests/test_m1region.py).
include = "benches/blocks/corners.toml"
name = "m1region-saturated"

[[cell]]
name = "rcomp"
schematic = "tests/cases/m1region/saturated.spice"

[[cell]]
name = "tcdac"
schematic = "build/spice/tcdac.spice"

[[bench]]
name = "m1region"
deck = "benches/blocks/m1region.sp"
