* stage 1 with op-amp a and the stage-2 load, calibration controls idle

* the converter's own reference decoupling
xdec_refp refp 0 cap_cmim w=81.65u l=81.65u
xdec_refn refn 0 cap_cmim w=81.65u l=81.65u
xdec_vcm vcm 0 cap_cmim w=81.65u l=81.65u

xclock clk p1 p1b p1e p1eb p2 p2b p2e p2eb tp1 sto ste avdd 0 clkgen
xbias ibias en enb ib_a ib_b ib_c ib_p1 ib_p2 vtop vtp vtn vt3p vt3n refp refn avdd 0 bias
xstage1 inp inn vcm refp refn vtop sum2p sum2n out1p out1n p1 p1b p1e p1eb tp1 p2 p2b
+ low low low low ib_a ib_p1 ib_p2 dh1 dl1 avdd 0 stage1
xwiring1 tp1 xstage1.tpl xstage1.xdecision.st xstage1.sum1p xstage1.sum1n stage1_wiring
.include ../spice/stage1_wiring.sp
xstage2 out1p out1n sum2p sum2n out1p out1n p2 p2b p2e p2eb p1 p1b ste refp refn vcm vtop vtp vtn
+ dh2 dl2 avdd 0 stage unit=9.13u
ven en 0 {vdd}
venb enb 0 0
vlow low 0 0
