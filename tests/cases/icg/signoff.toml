# ============================================================================
# signoff.toml : models sign-off of the test clock gate on its schematic
# ============================================================================

kind = "models"
name = "testicg"
kit  = "ihp-sg13g2"

[library]
cells     = ["garc_testicg_1"]
schematic = "tests/cases/icg/cells/{cell}/{cell}.spice"
verilog   = "build/icg/verilog/{cell}.v"

# ----------------------------------------------------------------------------
# Liberty of each corner
# ----------------------------------------------------------------------------

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.20
temp    = 25
lib     = ["build/icg/lib/garc_tt_1p20V_25C.lib"]

[[corner]]
name    = "ss"
process = "ss"
vdd     = 1.08
temp    = 125
lib     = ["build/icg/lib/garc_ss_1p08V_125C.lib"]
