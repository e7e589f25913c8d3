include = ["tests/cases/datasheet/datasheet.limits.toml"]

[[cell]]
name = "lna_core"
layout = "build/layout/lna_core.gds"
parasitics = "c"

[[spec]]
name = "startup_alive"
figure = "startup.iref_min_ua"
min = 40
unit = "uA"
about = "smaller of the two reference currents at 1 ms"
