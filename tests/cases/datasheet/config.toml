include = "tests/cases/datasheet/limits.toml"

[library]
cells = ["core", "mirror"]

[[cell]]
name = "core"
layout = "build/layout/core.gds"

[[spec]]
name = "settle"
figure = "startup.settle_us"
max = 20
unit = "us"
at = {tramp = ["1u", "100u"], range_hi = [0, 1]}

[[spec]]
name = "mismatch_mean"
figure = "mismatch.mean_ua"
min = 1.6
max = 2.4
unit = "uA"
samples = 50
