# ---------------------------------------------------------------------------
# base.toml   Typical corner, benches and rows for the crossings tests
# ---------------------------------------------------------------------------
kind = "models"
kit  = "sky130"

[library]
cells     = ["tia", "la_stage"]
schematic = "build/spice/{cell}.spice"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.80
temp    = 27

[[bench]]
name = "tia_ac"
deck = "benches/tia_ac.sp"

[[bench]]
name = "chain_ac"
deck = "benches/chain_ac.sp"

[[spec]]
name   = "transimpedance"
figure = "tia_ac.zt_ohm"
min    = 1300
unit   = "ohm"
about  = "TIA transimpedance, \"differential\" output"
at     = {imean = ["10u", "200u"]}

[[spec]]
name    = "offset"
figure  = "psr.offset_ua"
max     = 2
samples = 20
corners = ["tt"]
stretch = false
