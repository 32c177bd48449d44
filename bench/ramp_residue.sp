* akimbo-pipe ramp residue: stage 1 and stage 2 running on a slow ramp over the whole input range, so
* that every stage-1 residue level is held by stage 2 once (make ramp-residue, outside CI)
.include $ROOT/bench/supplies.sp
.include $ROOT/bench/front_end.sp
.options method=gear reltol=1e-4

* -0.38 V to +0.38 V differential over 24 samples, after 6 cycles for start-up
vinp inp_source 0 pwl(0 0.41 260n 0.41 1220n 0.79)
vinn inn_source 0 pwl(0 0.79 260n 0.79 1220n 0.41)
rinp inp_source inp 100
rinn inn_source inn 100

.control
save v(p2) v(p2e) v(xstage1.tpl) v(inp) v(inn) v(out1p) v(out1n) v(xstage2.bsp) v(xstage2.bsn) v(dh1) v(dl1) v(refp) v(refn)
tran 0.05n 1260n 0 0.2n uic
set wr_singlescale
wrdata ramp.txt v(p2) v(p2e) v(xstage1.tpl) v(inp) v(inn) v(out1p) v(out1n) v(xstage2.bsp) v(xstage2.bsn) v(dh1) v(dl1) v(refp) v(refn)
.endc
.end
