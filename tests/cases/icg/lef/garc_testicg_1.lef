# ============================================================================
# garc_testicg_1.lef : size of the test clock gate
# ============================================================================

MACRO garc_testicg_1
  CLASS CORE ;
  SIZE 4.80 BY 3.78 ;
END garc_testicg_1
