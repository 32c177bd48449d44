* akimbo-pipe stage 1 settling: stage 1 alone with bench clocks, bias, references and the stage-2 load
.options method=gear reltol=1e-4

* corner tables
* The deck is given vdd but not the temperature, so the control block sets hot above 50 C and
* reloads. Away from the four corners the table of the corner with the nearest supply is taken.
.param hot=0
.param corner={vdd > 1.23 ? 4 : vdd < 1.17 ? 3 - hot : 1}
.func pick(typical, slow_hot, slow_cold, fast_cold)
+ {corner == 1 ? typical : corner == 2 ? slow_hot : corner == 3 ? slow_cold : fast_cold}

* supply and references, ramped from zero over 50 ns for uic
vavdd avdd 0 pwl(0 0 50n {vdd})  $ one supply for the block
vrefp refp_source 0 pwl(0 0 50n 0.8)  $ the converter's refp
vrefn refn_source 0 pwl(0 0 50n 0.4)  $ the converter's refn
vvcm vcm_source 0 pwl(0 0 50n 0.6)  $ the converter's vcm
rrefp refp_source refp 5  $ bench source impedance
rrefn refn_source refn 5  $ bench source impedance
rvcm vcm_source vcm 5  $ bench source impedance
xdec_refp refp 0 cap_cmim w=81.65u l=81.65u  $ 10 pf on-chip decoupling
xdec_refn refn 0 cap_cmim w=81.65u l=81.65u  $ 10 pf on-chip decoupling
xdec_vcm vcm 0 cap_cmim w=81.65u l=81.65u  $ 10 pf on-chip decoupling

* threshold ladder and top-plate divider
* Both are the bias bank's own strings and decoupling, fed from refp and refn, so vtp, vtn and
* vtop see its source impedance at every corner. Its power-down switches, a few ohms, are left out.
xladder1 refp vt3p 0 rppd w=1u l=18.5u b=0  $ 5 kohm segment
xladder2 vt3p tap7 0 rppd w=1u l=18.5u b=0  $ 5 kohm segment
xladder3 tap7 vtp 0 rppd w=1u l=18.5u b=0  $ 5 kohm segment
xladder4 vtp tap5 0 rppd w=1u l=18.5u b=0  $ 5 kohm segment
xladder5 tap5 vtn 0 rppd w=1u l=18.5u b=0  $ 5 kohm segment
xladder6 vtn tap3 0 rppd w=1u l=18.5u b=0  $ 5 kohm segment
xladder7 tap3 vt3n 0 rppd w=1u l=18.5u b=0  $ 5 kohm segment
xladder8 vt3n refn 0 rppd w=1u l=18.5u b=0  $ 5 kohm segment
xdecouple_vt3p vt3p 0 cap_cmim w=18.26u l=18.26u mm_ok=1  $ 0.5 pf, as in the bias bank
xdecouple_vtp vtp 0 cap_cmim w=18.26u l=18.26u mm_ok=1  $ 0.5 pf, as in the bias bank
xdecouple_vtn vtn 0 cap_cmim w=18.26u l=18.26u mm_ok=1  $ 0.5 pf, as in the bias bank
xdecouple_vt3n vt3n 0 cap_cmim w=18.26u l=18.26u mm_ok=1  $ 0.5 pf, as in the bias bank
xtop_upper refn vtop 0 rppd w=2u l=18.5u b=0  $ vtop at 0.75 of refn
xtop_lower1 vtop top1 0 rppd w=2u l=18.5u b=0  $ vtop at 0.75 of refn
xtop_lower2 top1 top2 0 rppd w=2u l=18.5u b=0  $ vtop at 0.75 of refn
xtop_lower3 top2 0 0 rppd w=2u l=18.5u b=0  $ vtop at 0.75 of refn
xdecouple_vtop vtop 0 cap_cmim w=36.5u l=36.5u mm_ok=1  $ 2 pf, as in the bias bank

* bias currents
* The bias bank feeds each consumer's diode-connected nmos from a cascoded pmos source, so the
* bench drives the currents that the bank gives at each corner, ramped with the supply.
iib_a avdd ib_a pwl(0 0 50n {pick(9.999u, 9.664u, 9.398u, 10.496u)})  $ op-amp a
iib_p1 avdd ib_p1 pwl(0 0 50n {pick(9.998u, 9.663u, 9.396u, 10.495u)})  $ upper preamp
iib_p2 avdd ib_p2 pwl(0 0 50n {pick(9.998u, 9.663u, 9.396u, 10.495u)})  $ lower preamp

* phases
* Edges, widths and delays from clk's 20 ns rise are those of the clock generator in the whole
* converter at each corner (levels 0 and vdd). Each ramp is 1.25 times the 10 to 90 % edge and
* ends 50 ohm away from its node.
vp1 p1_source 0 pulse(0 {vdd} {pick(21.412n, 21.927n, 21.877n, 21.081n)}
+ {pick(0.114n, 0.163n, 0.161n, 0.084n)} {pick(0.070n, 0.097n, 0.086n, 0.056n)}
+ {pick(19.345n, 19.071n, 19.096n, 19.513n)} 40n)  $ phi1
rp1 p1_source p1 50  $ driver stand-in
vp1b p1b_source 0 pulse({vdd} 0 {pick(21.409n, 21.919n, 21.872n, 21.078n)}
+ {pick(0.065n, 0.089n, 0.079n, 0.052n)} {pick(0.105n, 0.150n, 0.148n, 0.078n)}
+ {pick(19.393n, 19.152n, 19.178n, 19.548n)} 40n)  $ phi1 complement
rp1b p1b_source p1b 50  $ driver stand-in
vp1e p1e_source 0 pulse(0 {vdd} {pick(21.255n, 21.703n, 21.661n, 20.965n)}
+ {pick(0.064n, 0.089n, 0.080n, 0.050n)} {pick(0.063n, 0.088n, 0.080n, 0.049n)}
+ {pick(19.227n, 18.916n, 18.957n, 19.422n)} 40n)  $ early phi1, sampling edge
rp1e p1e_source p1e 50  $ driver stand-in
vp1eb p1eb_source 0 pulse({vdd} 0 {pick(21.256n, 21.704n, 21.662n, 20.966n)}
+ {pick(0.034n, 0.048n, 0.043n, 0.026n)} {pick(0.040n, 0.056n, 0.051n, 0.031n)}
+ {pick(19.244n, 18.940n, 18.977n, 19.436n)} 40n)  $ early phi1 complement
rp1eb p1eb_source p1eb 50  $ driver stand-in
vtp1 tp1_source 0 pulse(0 {vdd} {pick(21.246n, 21.693n, 21.651n, 20.958n)}
+ {pick(0.077n, 0.103n, 0.092n, 0.061n)} {pick(0.077n, 0.103n, 0.092n, 0.064n)}
+ {pick(19.211n, 18.897n, 18.940n, 19.407n)} 40n)  $ top-plate switch drive
rtp1 tp1_source tp1 50  $ driver stand-in
vp2 p2_source 0 pulse({vdd} 0 {pick(20.888n, 21.187n, 21.159n, 20.695n)}
+ {pick(0.073n, 0.101n, 0.090n, 0.058n)} {pick(0.117n, 0.167n, 0.166n, 0.087n)}
+ {pick(20.420n, 20.596n, 20.585n, 20.301n)} 40n)  $ phi2, stage-1 amplification
rp2 p2_source p2 50  $ driver stand-in
vp2b p2b_source 0 pulse(0 {vdd} {pick(20.890n, 21.193n, 21.162n, 20.698n)}
+ {pick(0.086n, 0.123n, 0.120n, 0.063n)} {pick(0.059n, 0.082n, 0.072n, 0.047n)}
+ {pick(20.400n, 20.556n, 20.543n, 20.288n)} 40n)  $ phi2 complement
rp2b p2b_source p2b 50  $ driver stand-in
vp2e p2e_source 0 pulse({vdd} 0 {pick(20.563n, 20.733n, 20.721n, 20.453n)}
+ {pick(0.065n, 0.091n, 0.082n, 0.051n)} {pick(0.067n, 0.091n, 0.083n, 0.052n)}
+ {pick(20.594n, 20.835n, 20.814n, 20.433n)} 40n)  $ early phi2, stage-2 top plates
rp2e p2e_source p2e 50  $ driver stand-in
vste ste_source 0 pulse(0 {vdd} {pick(20.513n, 20.668n, 20.661n, 20.416n)}
+ {pick(0.208n, 0.283n, 0.258n, 0.155n)} {pick(0.268n, 0.368n, 0.328n, 0.220n)}
+ {pick(20.462n, 20.653n, 20.653n, 20.329n)} 40n)  $ stage-2 latch strobe
rste ste_source ste 50  $ driver stand-in

* stage-2 decisions
* The residue alternates sign, so both stage-2 latches decide high on the ste edge that ends the
* phi2 of every +vref residue, with the latch delay and edges of the same runs.
vdh2 dh2_source 0 pulse(0 {vdd} {pick(100.840n, 101.109n, 101.119n, 100.657n)}
+ {pick(0.064n, 0.085n, 0.079n, 0.049n)} {pick(0.075n, 0.103n, 0.094n, 0.059n)}
+ {pick(39.910n, 39.882n, 39.890n, 39.933n)} 80n)  $ high comparator's decision
rdh2 dh2_source dh2 50  $ driver stand-in
vdl2 dl2_source 0 pulse(0 {vdd} {pick(100.828n, 101.096n, 101.105n, 100.647n)}
+ {pick(0.048n, 0.064n, 0.059n, 0.037n)} {pick(0.068n, 0.091n, 0.085n, 0.054n)}
+ {pick(39.944n, 39.921n, 39.929n, 39.961n)} 80n)  $ low comparator's decision
rdl2 dl2_source dl2 50  $ driver stand-in
vdl2b dl2b_source 0 pulse({vdd} 0 {pick(100.828n, 101.096n, 101.105n, 100.647n)}
+ {pick(0.048n, 0.064n, 0.059n, 0.037n)} {pick(0.068n, 0.091n, 0.085n, 0.054n)}
+ {pick(39.944n, 39.921n, 39.929n, 39.961n)} 80n)  $ low comparator's complement output
rdl2b dl2b_source dl2b 50  $ driver stand-in

* calibration idle
vlow low 0 0  $ cal_short, fen, fsel and fpol low

* full-scale input through 100 ohm a pin, changed 8 ns into each phi2
vinp inp_source 0 pulse(0.4 0.8 48.1n 2n 2n 38n 80n)  $ -vref, then +vref from 48.1 ns
vinn inn_source 0 pulse(0.8 0.4 48.1n 2n 2n 38n 80n)  $ -vref, then +vref from 48.1 ns
rinp inp_source inp 100  $ the converter's input pin
rinn inn_source inn 100  $ the converter's input pin

xstage1 inp inn vcm refp refn vtop sum2p sum2n out1p out1n p1 p1b p1e p1eb tp1 p2 p2b
+ low low low low ib_a ib_p1 ib_p2 dh1 dl1 avdd 0 stage1  $ block under test

* stage-2 load: capacitors, input, top-plate and feedback switches as spice/stage.sp at unit=9.13u
xs2_csp sum2p s2_bsp cap_cmim w=9.13u l=9.13u mm_ok=1  $ one unit, gain of two
xs2_cfp sum2p s2_bfp cap_cmim w=9.13u l=9.13u mm_ok=1  $ one unit, gain of two
xs2_csn sum2n s2_bsn cap_cmim w=9.13u l=9.13u mm_ok=1  $ one unit, gain of two
xs2_cfn sum2n s2_bfn cap_cmim w=9.13u l=9.13u mm_ok=1  $ one unit, gain of two
xs2_sspn s2_bsp p2 out1p 0 sg13_lv_nmos w=1.5u l=0.13u  $ samples out1 in phi2
xs2_sspp s2_bsp p2b out1p avdd sg13_lv_pmos w=3u l=0.13u  $ samples out1 in phi2
xs2_sfpn s2_bfp p2 out1p 0 sg13_lv_nmos w=1.5u l=0.13u  $ samples out1 in phi2
xs2_sfpp s2_bfp p2b out1p avdd sg13_lv_pmos w=3u l=0.13u  $ samples out1 in phi2
xs2_ssnn s2_bsn p2 out1n 0 sg13_lv_nmos w=1.5u l=0.13u  $ samples out1 in phi2
xs2_ssnp s2_bsn p2b out1n avdd sg13_lv_pmos w=3u l=0.13u  $ samples out1 in phi2
xs2_sfnn s2_bfn p2 out1n 0 sg13_lv_nmos w=1.5u l=0.13u  $ samples out1 in phi2
xs2_sfnp s2_bfn p2b out1n avdd sg13_lv_pmos w=3u l=0.13u  $ samples out1 in phi2
xs2_topp sum2p p2e vtop 0 sg13_lv_nmos w=1u l=0.13u  $ top plate to vtop, opened early
xs2_topn sum2n p2e vtop 0 sg13_lv_nmos w=1u l=0.13u  $ top plate to vtop, opened early
xs2_fbpn s2_bfp p1 out1p 0 sg13_lv_nmos w=2u l=0.13u  $ closes the loop in phi1
xs2_fbpp s2_bfp p1b out1p avdd sg13_lv_pmos w=4u l=0.13u  $ closes the loop in phi1
xs2_fbnn s2_bfn p1 out1n 0 sg13_lv_nmos w=2u l=0.13u  $ closes the loop in phi1
xs2_fbnp s2_bfn p1b out1n avdd sg13_lv_pmos w=4u l=0.13u  $ closes the loop in phi1

* stage-2 sub-dac and its decoder
xs2_dacph s2_bsp s2_selhb refp avdd sg13_lv_pmos w=3u l=0.13u  $ refp select
xs2_dacpl s2_bsp s2_sell refn 0 sg13_lv_nmos w=1.5u l=0.13u  $ refn select
xs2_dacpmn s2_bsp s2_selm vcm 0 sg13_lv_nmos w=1.5u l=0.13u  $ vcm select
xs2_dacpmp s2_bsp s2_selmb vcm avdd sg13_lv_pmos w=3u l=0.13u  $ vcm select
xs2_dacnh s2_bsn s2_selh refn 0 sg13_lv_nmos w=1.5u l=0.13u  $ refn select
xs2_dacnl s2_bsn s2_sellb refp avdd sg13_lv_pmos w=3u l=0.13u  $ refp select
xs2_dacnmn s2_bsn s2_selm vcm 0 sg13_lv_nmos w=1.5u l=0.13u  $ vcm select
xs2_dacnmp s2_bsn s2_selmb vcm avdd sg13_lv_pmos w=3u l=0.13u  $ vcm select
xs2_hp1 s2_selhb p1 avdd avdd sg13_lv_pmos w=0.5u l=0.13u  $ select decoder
xs2_hp2 s2_selhb dh2 avdd avdd sg13_lv_pmos w=0.5u l=0.13u  $ select decoder
xs2_hn1 s2_selhb p1 s2_selhmid 0 sg13_lv_nmos w=0.5u l=0.13u  $ select decoder
xs2_hn2 s2_selhmid dh2 0 0 sg13_lv_nmos w=0.5u l=0.13u  $ select decoder
xs2_hip s2_selh s2_selhb avdd avdd sg13_lv_pmos w=0.5u l=0.13u  $ select decoder
xs2_hin s2_selh s2_selhb 0 0 sg13_lv_nmos w=0.3u l=0.13u  $ select decoder
xs2_lp1 s2_sellm1 p1b avdd avdd sg13_lv_pmos w=1u l=0.13u  $ select decoder
xs2_lp2 s2_sellm2 dh2 s2_sellm1 avdd sg13_lv_pmos w=1u l=0.13u  $ select decoder
xs2_lp3 s2_sell dl2 s2_sellm2 avdd sg13_lv_pmos w=1u l=0.13u  $ select decoder
xs2_ln1 s2_sell p1b 0 0 sg13_lv_nmos w=0.3u l=0.13u  $ select decoder
xs2_ln2 s2_sell dh2 0 0 sg13_lv_nmos w=0.3u l=0.13u  $ select decoder
xs2_ln3 s2_sell dl2 0 0 sg13_lv_nmos w=0.3u l=0.13u  $ select decoder
xs2_lip s2_sellb s2_sell avdd avdd sg13_lv_pmos w=0.5u l=0.13u  $ select decoder
xs2_lin s2_sellb s2_sell 0 0 sg13_lv_nmos w=0.3u l=0.13u  $ select decoder
xs2_mp1 s2_selmm1 p1b avdd avdd sg13_lv_pmos w=1u l=0.13u  $ select decoder
xs2_mp2 s2_selmm2 dh2 s2_selmm1 avdd sg13_lv_pmos w=1u l=0.13u  $ select decoder
xs2_mp3 s2_selm dl2b s2_selmm2 avdd sg13_lv_pmos w=1u l=0.13u  $ select decoder
xs2_mn1 s2_selm p1b 0 0 sg13_lv_nmos w=0.3u l=0.13u  $ select decoder
xs2_mn2 s2_selm dh2 0 0 sg13_lv_nmos w=0.3u l=0.13u  $ select decoder
xs2_mn3 s2_selm dl2b 0 0 sg13_lv_nmos w=0.3u l=0.13u  $ select decoder
xs2_mip s2_selmb s2_selm avdd avdd sg13_lv_pmos w=0.5u l=0.13u  $ select decoder
xs2_min s2_selmb s2_selm 0 0 sg13_lv_nmos w=0.3u l=0.13u  $ select decoder

* stage-2 comparator inputs
* Only the input and threshold pairs of spice/latch.sp load out1, vtp and vtn, so they are kept
* with their tail on ste and their drains held at avdd as the latch's reset holds them in phi2.
xs2_tailh s2_tailh ste 0 0 sg13_lv_nmos w=2u l=0.13u  $ comparator tail on ste
xs2_sigph avdd out1p s2_tailh 0 sg13_lv_nmos w=1.5u l=0.13u  $ comparator input on out1
xs2_signh avdd out1n s2_tailh 0 sg13_lv_nmos w=1.5u l=0.13u  $ comparator input on out1
xs2_thrnh avdd vtn s2_tailh 0 sg13_lv_nmos w=1.5u l=0.13u  $ comparator threshold input
xs2_thrph avdd vtp s2_tailh 0 sg13_lv_nmos w=1.5u l=0.13u  $ comparator threshold input
xs2_taill s2_taill ste 0 0 sg13_lv_nmos w=2u l=0.13u  $ comparator tail on ste
xs2_sigpl avdd out1p s2_taill 0 sg13_lv_nmos w=1.5u l=0.13u  $ comparator input on out1
xs2_signl avdd out1n s2_taill 0 sg13_lv_nmos w=1.5u l=0.13u  $ comparator input on out1
xs2_thrnl avdd vtp s2_taill 0 sg13_lv_nmos w=1.5u l=0.13u  $ comparator threshold input
xs2_thrpl avdd vtn s2_taill 0 sg13_lv_nmos w=1.5u l=0.13u  $ comparator threshold input

.control
if $temp > 50
  alterparam hot=1
  reset
end
save v(p2) v(p2e) v(out1p) v(out1n)
tran 0.05n 445.1n 0 0.2n uic
set wr_singlescale
wrdata settling.txt v(p2) v(p2e) v(out1p) v(out1n)
.endc
.end
