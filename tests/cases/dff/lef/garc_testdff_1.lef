# ============================================================================
# garc_testdff_1.lef : size of the test D flip-flop
# ============================================================================

MACRO garc_testdff_1
  CLASS CORE ;
  SIZE 9.60 BY 3.78 ;
END garc_testdff_1
