* akimbo-pipe settling: stage 1 and stage 2 running, -vref and +vref on successive samples
.include $ROOT/bench/supplies.sp
.include $ROOT/bench/front_end.sp
.options method=gear reltol=1e-4

* full-scale input through 100 ohm a pin, changed 8 ns into each phi2
vinp inp_source 0 pulse(0.4 0.8 48.1n 2n 2n 38n 80n)
vinn inn_source 0 pulse(0.8 0.4 48.1n 2n 2n 38n 80n)
rinp inp_source inp 100
rinn inn_source inn 100

.control
save v(p2) v(p2e) v(out1p) v(out1n)
tran 0.05n 445.1n 0 0.2n uic
set wr_singlescale
wrdata settling.txt v(p2) v(p2e) v(out1p) v(out1n)
.endc
.end
