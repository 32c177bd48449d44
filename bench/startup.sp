* akimbo-pipe start-up: supply ramp, then en at 130 ns, with the inputs at common mode
.include $ROOT/bench/supplies.sp
.include $ROOT/spice/adc.sp
* klu saves about 15 % of the cpu; rshunt changed neither the figures nor the iterations
.options reltol=1e-3 klu

vdvdd dvdd 0 pwl(0 0 50n {vdd})
ven en 0 pwl(0 0 130n 0 130.2n {vdd})
vinp inp 0 pwl(0 0 50n 0.6)
vinn inn 0 pwl(0 0 50n 0.6)
vlow low 0 0

xadc inp inn refp refn vcm ibias clk en
+ dh1 dh2 dh3 dh4 dh5 dh6 dl1 dl2 dl3 dl4 dl5 dl6 f1 f2 f3
+ low low low low low low low low low low low low low low
+ code0 code1 code2 code3 code4 code5 code6 code7 cal_done
+ low
+ avdd 0 dvdd 0 adc

.control
save v(clk) v(xadc.out1p) v(xadc.out1n) v(xadc.out3p) v(xadc.out3n) v(xadc.out5p) v(xadc.out5n)
+ v(xadc.ib_a) v(xadc.ib_b) v(xadc.ib_c) v(xadc.ib_p1) v(xadc.ib_p2) v(xadc.vtop)
tran 0.2n 850n 0 0.5n uic
set wr_singlescale
wrdata startup.txt v(xadc.out1p) v(xadc.out1n) v(xadc.out3p) v(xadc.out3n) v(xadc.out5p) v(xadc.out5n)
+ v(xadc.ib_a) v(xadc.ib_b) v(xadc.ib_c) v(xadc.ib_p1) v(xadc.ib_p2) v(xadc.vtop)
.endc
.end
