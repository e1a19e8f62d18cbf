garc_cntbit_1 setup or hold of T, judged on copies of the cell
* ============================================================================
* cntbit_constraint.sp : T constraint of garc_cntbit_1 on copies of the cell
* ============================================================================

.lib "@MODELS@" mos_@PROCESS@
.include "@NETLIST@"
.temp @TEMP@

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* A first clock at t_pre stores Q = 1 in the copies whose T is high around
* it. The race clock rises at t_ck. Every edge is a straight ramp, of the
* race slew on the race edges and of the store slew before them, and each
* time below is the 50 % point of an edge.

.param vdd    = @VDD@
.param ramp   = {@SLEW@ / 0.6 * 1e-9}
.param store  = {@STORE_SLEW@ / 0.6 * 1e-9}
.param t_rst  = 0.3e-9
.param t_pre  = 0.8e-9
.param t_ck   = @T_CK@
.param t_end  = @T_END@
.param t_step = @T_STEP@

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------

vvdd vdd 0 {vdd}
vvss vss 0 0
vrst rst 0 pwl(0 0 {t_rst - store / 2} 0 {t_rst + store / 2} {vdd})
vck  ck  0 pwl(0 0 {t_pre - store / 2} 0 {t_pre + store / 2} {vdd} {t_pre + 0.5e-9 - store / 2} {vdd}
+              {t_pre + 0.5e-9 + store / 2} 0 {t_ck - ramp / 2} 0 {t_ck + ramp / 2} {vdd})

* per start state a far copy for the reference delay, a copy short of the
* written value and one past it
@COPIES@

* ----------------------------------------------------------------------------
* Transient and measures
* ----------------------------------------------------------------------------

.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17
.tran {t_step} {t_end}

.control
run
@MEASURES@
.endc

.end
