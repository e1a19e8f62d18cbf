# ============================================================================
# char.toml : flip-flop and output of garc_testdff_1 for the characteriser
# ============================================================================

[ff]
state      = ["IQ", "IQN"]
clocked_on = "CK"
next_state = "D"
clear      = "!RST_N"

[output.Q]
function = "IQ"
