# ============================================================================
# char.toml : function of the made-up library cell nokit_and2_1
# ============================================================================

[output.X]
function = "A & B"
