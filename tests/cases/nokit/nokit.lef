# ============================================================================
# nokit.lef : made-up library LEF of two cells
# ============================================================================

MACRO nokit_and2_10
  CLASS CORE ;
  SIZE 9.60 BY 3.78 ;
END nokit_and2_10

MACRO nokit_and2_1
  CLASS CORE ;
  ORIGIN 0 0 ;
  SIZE 2.40 BY 3.78 ;
  SITE CoreSite ;
END nokit_and2_1
