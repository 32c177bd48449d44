.subckt flash2 inp inn vtp vtn vt3p vt3n refp refn fen dither0 dither1 clk f1 f2 f3 avdd avss

* thresholds at -3vref/4, -vref/4 and +vref/4
xlatch1 inp inn th1p th1n clk f1 f1b set1_a set1_b avdd avss latch
xlatch2 inp inn th2p th2n clk f2 f2b set2_a set2_b avdd avss latch
xlatch3 inp inn th3p th3n clk f3 f3b set3_a set3_b avdd avss latch

* dither decode
xfen_inv fen_b fen avdd avss flash2_inverter
xfen_buf fen_buf fen_b avdd avss flash2_inverter
xdither0_inv dither0_b dither0 avdd avss flash2_inverter
xdither1_inv dither1_b dither1 avdd avss flash2_inverter
xpick0_nand pick0_b fen_buf dither1_b dither0_b avdd avss flash2_nand3
xpick1_nand pick1_b fen_buf dither1_b dither0 avdd avss flash2_nand3
xpick2_nand pick2_b fen_buf dither1 dither0_b avdd avss flash2_nand3
xpick3_nand pick3_b fen_buf dither1 dither0 avdd avss flash2_nand3
xpick0_inv pick0 pick0_b avdd avss flash2_inverter
xpick1_inv pick1 pick1_b avdd avss flash2_inverter
xpick2_inv pick2 pick2_b avdd avss flash2_inverter
xpick3_inv pick3 pick3_b avdd avss flash2_inverter

* select lines past six switches, estimated
cw_fen_b fen_b avss 5f
cw_fen_buf fen_buf avss 5f
cw_pick0 pick0 avss 5f
cw_pick1 pick1 avss 5f
cw_pick2 pick2 avss 5f
cw_pick3 pick3 avss 5f
cw_pick0_b pick0_b avss 5f
cw_pick1_b pick1_b avss 5f
cw_pick2_b pick2_b avss 5f
cw_pick3_b pick3_b avss 5f

* dither ladder
* The taps sit at odd multiples of 12.5 mV above refn. Each threshold input moves by half the
* offset and its partner by the other half the opposite way, so the threshold common mode
* stays where the latch's gain to its threshold was set.
xstep_top1 refp step15 avss rppd w=1u l=4.5u b=0  $ two in parallel, half a step
xstep_top2 refp step15 avss rppd w=1u l=4.5u b=0  $ two in parallel, half a step
xstep15 step15 step14 avss rppd w=1u l=4.5u b=0  $ 1.2 kohm, ladder settles with the hold caps
xstep14 step14 step13 avss rppd w=1u l=4.5u b=0  $ same unit throughout
xstep13 step13 step12 avss rppd w=1u l=4.5u b=0  $ same unit throughout
xstep12 step12 step11 avss rppd w=1u l=4.5u b=0  $ same unit throughout
xstep11 step11 step10 avss rppd w=1u l=4.5u b=0  $ same unit throughout
xstep10 step10 step9 avss rppd w=1u l=4.5u b=0  $ same unit throughout
xstep9 step9 step8 avss rppd w=1u l=4.5u b=0  $ same unit throughout
xstep8 step8 step7 avss rppd w=1u l=4.5u b=0  $ same unit throughout
xstep7 step7 step6 avss rppd w=1u l=4.5u b=0  $ same unit throughout
xstep6 step6 step5 avss rppd w=1u l=4.5u b=0  $ same unit throughout
xstep5 step5 step4 avss rppd w=1u l=4.5u b=0  $ same unit throughout
xstep4 step4 step3 avss rppd w=1u l=4.5u b=0  $ same unit throughout
xstep3 step3 step2 avss rppd w=1u l=4.5u b=0  $ same unit throughout
xstep2 step2 step1 avss rppd w=1u l=4.5u b=0  $ same unit throughout
xstep1 step1 step0 avss rppd w=1u l=4.5u b=0  $ same unit throughout
xstep_bottom1 step0 dither_foot avss rppd w=1u l=4.5u b=0  $ two in parallel, half a step
xstep_bottom2 step0 dither_foot avss rppd w=1u l=4.5u b=0  $ two in parallel, half a step
xdither_off dither_foot fen_buf refn avss sg13_lv_nmos w=20u l=0.13u ng=4  $ off outside calibration, 1 mv drop at 20 ua

* threshold switches
* Every threshold input stays on one side of mid-rail at all five settings, so the inputs
* below 0.6 V switch through NMOS alone and those above through PMOS alone.
xth1p_hold th1p fen_b vt3n avss sg13_lv_nmos w=2u l=0.13u  $ ample overdrive below 0.5 v
xth1p_0 th1p pick0 step0 avss sg13_lv_nmos w=2u l=0.13u  $ ample overdrive below 0.5 v
xth1p_1 th1p pick1 step1 avss sg13_lv_nmos w=2u l=0.13u  $ ample overdrive below 0.5 v
xth1p_2 th1p pick2 step2 avss sg13_lv_nmos w=2u l=0.13u  $ ample overdrive below 0.5 v
xth1p_3 th1p pick3 step3 avss sg13_lv_nmos w=2u l=0.13u  $ ample overdrive below 0.5 v
xth1n_hold th1n fen_buf vt3p avdd sg13_lv_pmos w=2u l=0.13u  $ ample overdrive above 0.7 v
xth1n_0 th1n pick0_b step15 avdd sg13_lv_pmos w=2u l=0.13u  $ ample overdrive above 0.7 v
xth1n_1 th1n pick1_b step14 avdd sg13_lv_pmos w=2u l=0.13u  $ ample overdrive above 0.7 v
xth1n_2 th1n pick2_b step13 avdd sg13_lv_pmos w=2u l=0.13u  $ ample overdrive above 0.7 v
xth1n_3 th1n pick3_b step12 avdd sg13_lv_pmos w=2u l=0.13u  $ ample overdrive above 0.7 v
xth2p_hold th2p fen_b vtn avss sg13_lv_nmos w=4u l=0.13u  $ doubled, less overdrive near 0.6 v
xth2p_0 th2p pick0 step4 avss sg13_lv_nmos w=4u l=0.13u  $ doubled, less overdrive near 0.6 v
xth2p_1 th2p pick1 step5 avss sg13_lv_nmos w=4u l=0.13u  $ doubled, less overdrive near 0.6 v
xth2p_2 th2p pick2 step6 avss sg13_lv_nmos w=4u l=0.13u  $ doubled, less overdrive near 0.6 v
xth2p_3 th2p pick3 step7 avss sg13_lv_nmos w=4u l=0.13u  $ doubled, less overdrive near 0.6 v
xth2n_hold th2n fen_buf vtp avdd sg13_lv_pmos w=4u l=0.13u  $ doubled, less overdrive near 0.6 v
xth2n_0 th2n pick0_b step11 avdd sg13_lv_pmos w=4u l=0.13u  $ doubled, less overdrive near 0.6 v
xth2n_1 th2n pick1_b step10 avdd sg13_lv_pmos w=4u l=0.13u  $ doubled, less overdrive near 0.6 v
xth2n_2 th2n pick2_b step9 avdd sg13_lv_pmos w=4u l=0.13u  $ doubled, less overdrive near 0.6 v
xth2n_3 th2n pick3_b step8 avdd sg13_lv_pmos w=4u l=0.13u  $ doubled, less overdrive near 0.6 v
xth3p_hold th3p fen_buf vtp avdd sg13_lv_pmos w=4u l=0.13u  $ doubled, less overdrive near 0.6 v
xth3p_0 th3p pick0_b step8 avdd sg13_lv_pmos w=4u l=0.13u  $ doubled, less overdrive near 0.6 v
xth3p_1 th3p pick1_b step9 avdd sg13_lv_pmos w=4u l=0.13u  $ doubled, less overdrive near 0.6 v
xth3p_2 th3p pick2_b step10 avdd sg13_lv_pmos w=4u l=0.13u  $ doubled, less overdrive near 0.6 v
xth3p_3 th3p pick3_b step11 avdd sg13_lv_pmos w=4u l=0.13u  $ doubled, less overdrive near 0.6 v
xth3n_hold th3n fen_b vtn avss sg13_lv_nmos w=4u l=0.13u  $ doubled, less overdrive near 0.6 v
xth3n_0 th3n pick0 step7 avss sg13_lv_nmos w=4u l=0.13u  $ doubled, less overdrive near 0.6 v
xth3n_1 th3n pick1 step6 avss sg13_lv_nmos w=4u l=0.13u  $ doubled, less overdrive near 0.6 v
xth3n_2 th3n pick2 step5 avss sg13_lv_nmos w=4u l=0.13u  $ doubled, less overdrive near 0.6 v
xth3n_3 th3n pick3 step4 avss sg13_lv_nmos w=4u l=0.13u  $ doubled, less overdrive near 0.6 v

* threshold hold
xhold1p th1p avss cap_cmim w=11.55u l=11.55u  $ 200 ff holds the strobe kickback near 6 mv
xhold1n th1n avss cap_cmim w=11.55u l=11.55u  $ 200 ff holds the strobe kickback near 6 mv
xhold2p th2p avss cap_cmim w=11.55u l=11.55u  $ 200 ff holds the strobe kickback near 6 mv
xhold2n th2n avss cap_cmim w=11.55u l=11.55u  $ 200 ff holds the strobe kickback near 6 mv
xhold3p th3p avss cap_cmim w=11.55u l=11.55u  $ 200 ff holds the strobe kickback near 6 mv
xhold3n th3n avss cap_cmim w=11.55u l=11.55u  $ 200 ff holds the strobe kickback near 6 mv

.ends

.subckt flash2_inverter y a avdd avss
xn y a avss avss sg13_lv_nmos w=0.5u l=0.13u  $ static selects, speed uncritical
xp y a avdd avdd sg13_lv_pmos w=1u l=0.13u  $ twice nmos
.ends

.subckt flash2_nand3 y a b c avdd avss
xna y a mid1 avss sg13_lv_nmos w=1u l=0.13u  $ stack of three
xnb mid1 b mid2 avss sg13_lv_nmos w=1u l=0.13u  $ stack of three
xnc mid2 c avss avss sg13_lv_nmos w=1u l=0.13u  $ stack of three
xpa y a avdd avdd sg13_lv_pmos w=1u l=0.13u  $ single pull-up strength
xpb y b avdd avdd sg13_lv_pmos w=1u l=0.13u  $ single pull-up strength
xpc y c avdd avdd sg13_lv_pmos w=1u l=0.13u  $ single pull-up strength
.ends
