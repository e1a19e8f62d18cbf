hit-latch review case width_ss_d2_0.400
.lib "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" mos_ss
.include "/work/h_review/build/extracted/garc_cntbit_1.spice"
.include "/work/h_review/tests/cases/hitlatch_review/row.spice"
.include "/work/h_review/tests/cases/hitlatch_review/proposal.spice"
.temp 125
vvdd vdd 0 1.08
vrst rst 0 pwl(0.000000e+00 0.0000 2.845000e-10 0.0000 3.155000e-10 1.0800)
vhit hit 0 pwl(0.000000e+00 0.0000 9.845000e-10 0.0000 1.015500e-09 1.0800 1.384500e-09 1.0800 1.415500e-09 0.0000)
vshut shut 0 pwl(0.000000e+00 1.0800)
XH hit shut ck vdd 0 garc_hitlatch_1 wnd=1.5u wkp=4.48u wkn=2.96u
XR ck vdd rst Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 ckf vdd 0 garc_ckrow
.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17
.tran 1e-12 2.4000e-09 5e-10
.control
run
set wr_vecnames
set wr_singlescale
wrdata out.txt v(hit) v(shut) v(ck) v(ckf) v(xh.hd) v(xh.ce) v(xh.l) v(xh.lb) v(xh.f) v(xh.n) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
