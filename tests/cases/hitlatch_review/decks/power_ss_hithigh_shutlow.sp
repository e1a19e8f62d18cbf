hit-latch review case power_ss_hithigh_shutlow
.lib "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" mos_ss
.include "/work/h_review/build/extracted/garc_cntbit_1.spice"
.include "/work/h_review/tests/cases/hitlatch_review/row.spice"
.include "/work/h_review/tests/cases/hitlatch_review/proposal.spice"
.temp 125
vvdd vdd 0 pwl(0 0 1e-09 1.08)
vrst rst 0 pwl(0.000000e+00 0.0000 2.845000e-10 0.0000 3.155000e-10 1.0800)
vhit vdd hit 0
vshut shut 0 pwl(0.000000e+00 0.0000)
XH hit shut ck vdd 0 garc_hitlatch_1 wnd=1.5u wkp=4.48u wkn=2.96u
CL ck 0 95f
RF ck ckf 1
.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-17
.tran 1e-12 3.0000e-09 0
.control
run
set wr_vecnames
set wr_singlescale
wrdata out.txt v(hit) v(shut) v(ck) v(ckf) v(xh.hd) v(xh.ce) v(xh.l) v(xh.lb) v(xh.f) v(xh.n)
.endc
.end
