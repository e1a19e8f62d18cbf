# ============================================================================
# rows.toml : shutter bench rows of the reference clock gate
# ============================================================================
# The reference is the kit's sg13g2_lgcp_1 driving the 16-bit row through
# sg13g2_buf_4. It is run at ss alone, the corner at which the hit latch is
# compared with it, to keep the hit-latch benches within their budget row.

# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

[[bench]]
name    = "ref_shutter"
command = "build/venv/bin/python benches/shutter.py sg13g2_lgcp_1 --pins CLK,GATE,GCLK --buffer sg13g2_buf_4 --width 2 --jobs 2"
cell    = ["sg13g2_lgcp_1", "sg13g2_buf_4", "garc_cnt16_csel"]

# ----------------------------------------------------------------------------
# Rows that the bench must meet on the reference
# ----------------------------------------------------------------------------

[[spec]]
name    = "ref_late_rise"
figure  = "ref_shutter.late_rise"
min     = 1
corners = ["ss"]
reason  = "the reference is compared with the hit latch at ss only"
about   = "SHUT rising gives late CK rises, from which tau and T0 are fitted"

[[spec]]
name    = "ref_fit_points"
figure  = "ref_shutter.fit_points_rise"
min     = 3
corners = ["ss"]
reason  = "the reference is compared with the hit latch at ss only"
about   = "bisection points that enter the fit of tau and T0"

[[spec]]
name    = "ref_fit_residual"
figure  = "ref_shutter.fit_residual_rise_tau"
max     = 0.2
corners = ["ss"]
reason  = "the reference is compared with the hit latch at ss only"
about   = "greatest distance of a fitted point from the fit, in tau"

[[spec]]
name    = "ref_fitted_error"
figure  = "ref_shutter.fitted_error_tau"
max     = 0.35
corners = ["ss"]
reason  = "the reference is compared with the hit latch at ss only"
about   = "CK pulse on the row at the fitted point against the bit's least pulse, in tau"

[[spec]]
name    = "ref_width_wrong"
figure  = "ref_shutter.width_wrong"
max     = 0
corners = ["ss"]
reason  = "the reference is compared with the hit latch at ss only"
about   = "hits at or above the minimum width that did not toggle every Q once"

[[spec]]
name    = "ref_lowtime_row_wrong"
figure  = "ref_shutter.lowtime_row_wrong"
max     = 0
corners = ["ss"]
reason  = "the reference is compared with the hit latch at ss only"
about   = "Q with the wrong swings on the row at the least low time"

[[spec]]
name    = "ref_powerup_wrong"
figure  = "ref_shutter.powerup_wrong"
max     = 0
corners = ["ss"]
reason  = "the reference is compared with the hit latch at ss only"
about   = "Q or CK off 0 after power-up with HIT high and RST_N released after HIT falls"

[[spec]]
name    = "ref_sweep_wrong"
figure  = "ref_shutter.sweep_wrong"
max     = 0
corners = ["ss"]
reason  = "the reference is compared with the hit latch at ss only"
about   = "1 ps sweep points with a clean outcome on the wrong side of the balance"

# ----------------------------------------------------------------------------
# Figures of the reference, printed for the comparison
# ----------------------------------------------------------------------------

[[spec]]
name    = "ref_tau"
figure  = "ref_shutter.tau_ps"
max     = 200
stretch = true
corners = ["ss"]
reason  = "the reference is compared with the hit latch at ss only"
unit    = "ps"

[[spec]]
name    = "ref_t0"
figure  = "ref_shutter.t0_rise_ps"
max     = 100
stretch = true
corners = ["ss"]
reason  = "the reference is compared with the hit latch at ss only"
unit    = "ps"

[[spec]]
name    = "ref_min_width"
figure  = "ref_shutter.min_width_ns"
max     = 2
stretch = true
corners = ["ss"]
reason  = "the reference is compared with the hit latch at ss only"
unit    = "ns"

[[spec]]
name    = "ref_late_window"
figure  = "ref_shutter.late_window_fs"
max     = 10
stretch = true
corners = ["ss"]
reason  = "the reference is compared with the hit latch at ss only"
unit    = "fs"

[[spec]]
name    = "ref_window"
figure  = "ref_shutter.window_fs"
max     = 20000
stretch = true
corners = ["ss"]
reason  = "the reference is compared with the hit latch at ss only"
unit    = "fs"

[[spec]]
name    = "ref_between"
figure  = "ref_shutter.between_ms"
min     = 1
stretch = true
corners = ["ss"]
reason  = "the reference is compared with the hit latch at ss only"
unit    = "ms"

[[spec]]
name    = "ref_hit_ck_rise"
figure  = "ref_shutter.hit_ck_rise_ns"
max     = 0.5
stretch = true
corners = ["ss"]
reason  = "the reference is compared with the hit latch at ss only"
unit    = "ns"

[[spec]]
name    = "ref_sweep_partial"
figure  = "ref_shutter.sweep_partial"
max     = 0
stretch = true
corners = ["ss"]
reason  = "the reference is compared with the hit latch at ss only"
about   = "1 ps sweep points at which CK gives a runt"
