* akimbo-pipe converter, analog top with its logic interface
.subckt adc inp inn refp refn vcm ibias clk en
+ dh1 dh2 dh3 dh4 dh5 dh6 dl1 dl2 dl3 dl4 dl5 dl6 f1 f2 f3
+ cal_short_logic fen_logic fsel_logic fpol_logic dither_logic0 dither_logic1
+ code_logic0 code_logic1 code_logic2 code_logic3 code_logic4 code_logic5 code_logic6 code_logic7
+ code0 code1 code2 code3 code4 code5 code6 code7 cal_done
+ cal_done_logic
+ avdd avss dvdd dvss

* enable buffer
xen_n1 enb en avss avss sg13_lv_nmos w=0.5u l=0.13u
xen_p1 enb en avdd avdd sg13_lv_pmos w=1u l=0.13u
xen_n2 en_buf enb avss avss sg13_lv_nmos w=0.5u l=0.13u
xen_p2 en_buf enb avdd avdd sg13_lv_pmos w=1u l=0.13u

* calibration controls from the logic
xcs_n1 cal_short_b cal_short_logic dvss dvss sg13_lv_nmos w=0.5u l=0.13u
xcs_p1 cal_short_b cal_short_logic dvdd dvdd sg13_lv_pmos w=1u l=0.13u
xcs_n2 cal_short cal_short_b dvss dvss sg13_lv_nmos w=0.5u l=0.13u
xcs_p2 cal_short cal_short_b dvdd dvdd sg13_lv_pmos w=1u l=0.13u
xfe_n1 fen_b fen_logic dvss dvss sg13_lv_nmos w=0.5u l=0.13u
xfe_p1 fen_b fen_logic dvdd dvdd sg13_lv_pmos w=1u l=0.13u
xfe_n2 fen fen_b dvss dvss sg13_lv_nmos w=0.5u l=0.13u
xfe_p2 fen fen_b dvdd dvdd sg13_lv_pmos w=1u l=0.13u
xfs_n1 fsel_b fsel_logic dvss dvss sg13_lv_nmos w=0.5u l=0.13u
xfs_p1 fsel_b fsel_logic dvdd dvdd sg13_lv_pmos w=1u l=0.13u
xfs_n2 fsel fsel_b dvss dvss sg13_lv_nmos w=0.5u l=0.13u
xfs_p2 fsel fsel_b dvdd dvdd sg13_lv_pmos w=1u l=0.13u
xfp_n1 fpol_b fpol_logic dvss dvss sg13_lv_nmos w=0.5u l=0.13u
xfp_p1 fpol_b fpol_logic dvdd dvdd sg13_lv_pmos w=1u l=0.13u
xfp_n2 fpol fpol_b dvss dvss sg13_lv_nmos w=0.5u l=0.13u
xfp_p2 fpol fpol_b dvdd dvdd sg13_lv_pmos w=1u l=0.13u
xdt0_n1 dither_b0 dither_logic0 dvss dvss sg13_lv_nmos w=0.5u l=0.13u
xdt0_p1 dither_b0 dither_logic0 dvdd dvdd sg13_lv_pmos w=1u l=0.13u
xdt0_n2 dither0 dither_b0 dvss dvss sg13_lv_nmos w=0.5u l=0.13u
xdt0_p2 dither0 dither_b0 dvdd dvdd sg13_lv_pmos w=1u l=0.13u
xdt1_n1 dither_b1 dither_logic1 dvss dvss sg13_lv_nmos w=0.5u l=0.13u
xdt1_p1 dither_b1 dither_logic1 dvdd dvdd sg13_lv_pmos w=1u l=0.13u
xdt1_n2 dither1 dither_b1 dvss dvss sg13_lv_nmos w=0.5u l=0.13u
xdt1_p2 dither1 dither_b1 dvdd dvdd sg13_lv_pmos w=1u l=0.13u

* output buffers
xc0_n1 code_b0 code_logic0 dvss dvss sg13_lv_nmos w=0.5u l=0.13u
xc0_p1 code_b0 code_logic0 dvdd dvdd sg13_lv_pmos w=1u l=0.13u
xc0_n2 code0 code_b0 dvss dvss sg13_lv_nmos w=1u l=0.13u
xc0_p2 code0 code_b0 dvdd dvdd sg13_lv_pmos w=2u l=0.13u
xc1_n1 code_b1 code_logic1 dvss dvss sg13_lv_nmos w=0.5u l=0.13u
xc1_p1 code_b1 code_logic1 dvdd dvdd sg13_lv_pmos w=1u l=0.13u
xc1_n2 code1 code_b1 dvss dvss sg13_lv_nmos w=1u l=0.13u
xc1_p2 code1 code_b1 dvdd dvdd sg13_lv_pmos w=2u l=0.13u
xc2_n1 code_b2 code_logic2 dvss dvss sg13_lv_nmos w=0.5u l=0.13u
xc2_p1 code_b2 code_logic2 dvdd dvdd sg13_lv_pmos w=1u l=0.13u
xc2_n2 code2 code_b2 dvss dvss sg13_lv_nmos w=1u l=0.13u
xc2_p2 code2 code_b2 dvdd dvdd sg13_lv_pmos w=2u l=0.13u
xc3_n1 code_b3 code_logic3 dvss dvss sg13_lv_nmos w=0.5u l=0.13u
xc3_p1 code_b3 code_logic3 dvdd dvdd sg13_lv_pmos w=1u l=0.13u
xc3_n2 code3 code_b3 dvss dvss sg13_lv_nmos w=1u l=0.13u
xc3_p2 code3 code_b3 dvdd dvdd sg13_lv_pmos w=2u l=0.13u
xc4_n1 code_b4 code_logic4 dvss dvss sg13_lv_nmos w=0.5u l=0.13u
xc4_p1 code_b4 code_logic4 dvdd dvdd sg13_lv_pmos w=1u l=0.13u
xc4_n2 code4 code_b4 dvss dvss sg13_lv_nmos w=1u l=0.13u
xc4_p2 code4 code_b4 dvdd dvdd sg13_lv_pmos w=2u l=0.13u
xc5_n1 code_b5 code_logic5 dvss dvss sg13_lv_nmos w=0.5u l=0.13u
xc5_p1 code_b5 code_logic5 dvdd dvdd sg13_lv_pmos w=1u l=0.13u
xc5_n2 code5 code_b5 dvss dvss sg13_lv_nmos w=1u l=0.13u
xc5_p2 code5 code_b5 dvdd dvdd sg13_lv_pmos w=2u l=0.13u
xc6_n1 code_b6 code_logic6 dvss dvss sg13_lv_nmos w=0.5u l=0.13u
xc6_p1 code_b6 code_logic6 dvdd dvdd sg13_lv_pmos w=1u l=0.13u
xc6_n2 code6 code_b6 dvss dvss sg13_lv_nmos w=1u l=0.13u
xc6_p2 code6 code_b6 dvdd dvdd sg13_lv_pmos w=2u l=0.13u
xc7_n1 code_b7 code_logic7 dvss dvss sg13_lv_nmos w=0.5u l=0.13u
xc7_p1 code_b7 code_logic7 dvdd dvdd sg13_lv_pmos w=1u l=0.13u
xc7_n2 code7 code_b7 dvss dvss sg13_lv_nmos w=1u l=0.13u
xc7_p2 code7 code_b7 dvdd dvdd sg13_lv_pmos w=2u l=0.13u
xcd_n1 cal_done_b cal_done_logic dvss dvss sg13_lv_nmos w=0.5u l=0.13u
xcd_p1 cal_done_b cal_done_logic dvdd dvdd sg13_lv_pmos w=1u l=0.13u
xcd_n2 cal_done cal_done_b dvss dvss sg13_lv_nmos w=1u l=0.13u
xcd_p2 cal_done cal_done_b dvdd dvdd sg13_lv_pmos w=2u l=0.13u

* reference decoupling, 10 pF each
xdec_refp refp avss cap_cmim w=81.65u l=81.65u
xdec_refn refn avss cap_cmim w=81.65u l=81.65u
xdec_vcm vcm avss cap_cmim w=81.65u l=81.65u

* clocks and bias
xclock clk p1 p1b p1e p1eb p2 p2b p2e p2eb tp1 sto ste avdd avss clkgen
xbias ibias en_buf enb ib_a ib_b ib_c ib_p1 ib_p2 vtop vtp vtn vt3p vt3n refp refn avdd avss bias

* phase wiring across the chain, estimated
cw_p1 p1 avss 60f
cw_p2 p2 avss 60f
cw_p1e p1e avss 30f
cw_p2e p2e avss 30f
cw_sto sto avss 20f
cw_ste ste avss 20f

* calibration lines to the flash, estimated
cw_fen fen avss 20f
cw_dither0 dither0 avss 20f
cw_dither1 dither1 avss 20f

* stage 1 holds op-amp a, shared with stage 2
xstage1 inp inn vcm refp refn vtop sum2p sum2n out1p out1n p1 p1b p1e p1eb tp1 p2 p2b
+ cal_short fen fsel fpol ib_a ib_p1 ib_p2 dh1 dl1 avdd avss stage1
xwiring1 tp1 xstage1.tpl xstage1.xdecision.st xstage1.sum1p xstage1.sum1n stage1_wiring
xstage2 out1p out1n sum2p sum2n out1p out1n p2 p2b p2e p2eb p1 p1b ste refp refn vcm vtop vtp vtn
+ dh2 dl2 avdd avss stage unit=9.13u

* op-amp b for stages 3 and 4
xopamp_b sum3p sum3n sum4p sum4n out3p out3n p2 p2b p1 p1b vcm ib_b avdd avss opamp scale=0.6
xstage3 out1p out1n sum3p sum3n out3p out3n p1 p1b p1e p1eb p2 p2b sto refp refn vcm vtop vtp vtn
+ dh3 dl3 avdd avss stage unit=8.165u
xstage4 out3p out3n sum4p sum4n out3p out3n p2 p2b p2e p2eb p1 p1b ste refp refn vcm vtop vtp vtn
+ dh4 dl4 avdd avss stage unit=8.165u

* op-amp c for stages 5 and 6
xopamp_c sum5p sum5n sum6p sum6n out5p out5n p2 p2b p1 p1b vcm ib_c avdd avss opamp scale=0.6
xstage5 out3p out3n sum5p sum5n out5p out5n p1 p1b p1e p1eb p2 p2b sto refp refn vcm vtop vtp vtn
+ dh5 dl5 avdd avss stage unit=8.165u
xstage6 out5p out5n sum6p sum6n out5p out5n p2 p2b p2e p2eb p1 p1b ste refp refn vcm vtop vtp vtn
+ dh6 dl6 avdd avss stage unit=8.165u

* flash resolves stage 6 at the end of phi1, dithered during calibration
xflash out5p out5n vtp vtn vt3p vt3n refp refn fen dither0 dither1 sto f1 f2 f3 avdd avss flash2

.ends

.include stage1_wiring.sp
