/* =========================================================================
   bit.lib : least CK pulses of a made-up bit slice
   ========================================================================= */

library (nokit_bit) {
  cell (garc_cntbit_1) {
    pin (CK) {
      direction : input;
      timing () {
        related_pin : "CK";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.02, 0.3, 2.5");
          values ( \
            "0.4, 0.47, 2.4" \
          );
        }
        fall_constraint (pulse_3) {
          index_1 ("0.02, 0.3, 2.5");
          values ( \
            "0.34, 0.41, 2.2" \
          );
        }
      }
    }
  }
}
