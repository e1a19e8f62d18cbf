# ============================================================================
# char.toml : clock gate of garc_testicg_1 for the characteriser
# ============================================================================

[icg]
kind   = "latch_posedge"
clock  = "HIT"
enable = "SHUT"
out    = "CK"
state  = ["IQ", "IQN"]
