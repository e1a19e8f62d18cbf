garc_cntbit_1 races from walked start states, judged on copies of the cell
* ============================================================================
* cntbit_walks.sp : garc_cntbit_1 races from walked start states
* ============================================================================

.lib "@MODELS@" mos_@PROCESS@
.include "@NETLIST@"
.temp @TEMP@

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------
* Every copy has its own CK, T and RST_N. Each powers up with RST_N low,
* walks to its start state by moves 1 ns apart at the store slew, and then
* takes its two race edges at the race slew. Every edge is a straight ramp.

.param vdd    = @VDD@
.param t_end  = @T_END@
.param t_step = @T_STEP@

* ----------------------------------------------------------------------------
* Circuit
* ----------------------------------------------------------------------------

vvdd vdd 0 {vdd}
vvss vss 0 0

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
