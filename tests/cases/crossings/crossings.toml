# ---------------------------------------------------------------------------
# crossings.toml   Two-corner configuration for the crossings tests
# ---------------------------------------------------------------------------
include = "base.toml"
name    = "cases-$corner"

[vars]
corner = "hot"

[[corner]]
name    = "hot"
process = "ff"
vdd     = 1.62
temp    = 80
res     = "low"
cap     = "low"    # trailing comment
