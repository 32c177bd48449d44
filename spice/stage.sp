.subckt stage vip vin sump sumn outp outn ps psb pse pseb pa pab stb refp refn vcm vtop vtp vtn dh dl
+ avdd avss unit=8.165u

* capacitors
xcsp sump bsp cap_cmim w={unit} l={unit} mm_ok=1  $ one unit, gain of two
xcfp sump bfp cap_cmim w={unit} l={unit} mm_ok=1  $ one unit, gain of two
xcsn sumn bsn cap_cmim w={unit} l={unit} mm_ok=1  $ one unit, gain of two
xcfn sumn bfn cap_cmim w={unit} l={unit} mm_ok=1  $ one unit, gain of two

* input sampling
xsspn bsp ps vip avss sg13_lv_nmos w=1.5u l=0.13u  $ settles 125 ff within phase
xsspp bsp psb vip avdd sg13_lv_pmos w=3u l=0.13u  $ twice nmos, covers upper swing
xsfpn bfp ps vip avss sg13_lv_nmos w=1.5u l=0.13u  $ settles 125 ff within phase
xsfpp bfp psb vip avdd sg13_lv_pmos w=3u l=0.13u  $ twice nmos, covers upper swing
xssnn bsn ps vin avss sg13_lv_nmos w=1.5u l=0.13u  $ settles 125 ff within phase
xssnp bsn psb vin avdd sg13_lv_pmos w=3u l=0.13u  $ twice nmos, covers upper swing
xsfnn bfn ps vin avss sg13_lv_nmos w=1.5u l=0.13u  $ settles 125 ff within phase
xsfnp bfn psb vin avdd sg13_lv_pmos w=3u l=0.13u  $ twice nmos, covers upper swing

* top plates to vtop, opened early
* vtop sits near 0.3 v, where a pmos would barely conduct, so these are nmos only and pseb is unused
xtopp sump pse vtop avss sg13_lv_nmos w=1u l=0.13u  $ small, limits injected charge
xtopn sumn pse vtop avss sg13_lv_nmos w=1u l=0.13u  $ small, limits injected charge

* feedback capacitors to the outputs
xfbpn bfp pa outp avss sg13_lv_nmos w=2u l=0.13u  $ in feedback loop, low resistance
xfbpp bfp pab outp avdd sg13_lv_pmos w=4u l=0.13u  $ twice nmos, covers upper swing
xfbnn bfn pa outn avss sg13_lv_nmos w=2u l=0.13u  $ in feedback loop, low resistance
xfbnp bfn pab outn avdd sg13_lv_pmos w=4u l=0.13u  $ twice nmos, covers upper swing

* sub-dac
* a bubble (dh high, dl low) selects refp like d=+1, so the three selects never overlap
xdacph bsp selhb refp avdd sg13_lv_pmos w=3u l=0.13u  $ pmos passes 0.8 v well
xdacpl bsp sell refn avss sg13_lv_nmos w=1.5u l=0.13u  $ nmos passes 0.4 v well
xdacpmn bsp selm vcm avss sg13_lv_nmos w=1.5u l=0.13u  $ mid-rail, both devices
xdacpmp bsp selmb vcm avdd sg13_lv_pmos w=3u l=0.13u  $ mid-rail, both devices
xdacnh bsn selh refn avss sg13_lv_nmos w=1.5u l=0.13u  $ nmos passes 0.4 v well
xdacnl bsn sellb refp avdd sg13_lv_pmos w=3u l=0.13u  $ pmos passes 0.8 v well
xdacnmn bsn selm vcm avss sg13_lv_nmos w=1.5u l=0.13u  $ mid-rail, both devices
xdacnmp bsn selmb vcm avdd sg13_lv_pmos w=3u l=0.13u  $ mid-rail, both devices

* sub-dac decoder
xhp1 selhb pa avdd avdd sg13_lv_pmos w=0.5u l=0.13u  $ light switch gate load
xhp2 selhb dh avdd avdd sg13_lv_pmos w=0.5u l=0.13u  $ light switch gate load
xhn1 selhb pa selhmid avss sg13_lv_nmos w=0.5u l=0.13u  $ stacked pair, light load
xhn2 selhmid dh avss avss sg13_lv_nmos w=0.5u l=0.13u  $ stacked pair, light load
xhip selh selhb avdd avdd sg13_lv_pmos w=0.5u l=0.13u  $ light switch gate load
xhin selh selhb avss avss sg13_lv_nmos w=0.3u l=0.13u  $ light switch gate load

xlp1 sellm1 pab avdd avdd sg13_lv_pmos w=1u l=0.13u  $ three stacked, wider
xlp2 sellm2 dh sellm1 avdd sg13_lv_pmos w=1u l=0.13u  $ three stacked, wider
xlp3 sell dl sellm2 avdd sg13_lv_pmos w=1u l=0.13u  $ three stacked, wider
xln1 sell pab avss avss sg13_lv_nmos w=0.3u l=0.13u  $ light switch gate load
xln2 sell dh avss avss sg13_lv_nmos w=0.3u l=0.13u  $ light switch gate load
xln3 sell dl avss avss sg13_lv_nmos w=0.3u l=0.13u  $ light switch gate load
xlip sellb sell avdd avdd sg13_lv_pmos w=0.5u l=0.13u  $ light switch gate load
xlin sellb sell avss avss sg13_lv_nmos w=0.3u l=0.13u  $ light switch gate load

xmp1 selmm1 pab avdd avdd sg13_lv_pmos w=1u l=0.13u  $ three stacked, wider
xmp2 selmm2 dh selmm1 avdd sg13_lv_pmos w=1u l=0.13u  $ three stacked, wider
xmp3 selm dlb selmm2 avdd sg13_lv_pmos w=1u l=0.13u  $ three stacked, wider
xmn1 selm pab avss avss sg13_lv_nmos w=0.3u l=0.13u  $ light switch gate load
xmn2 selm dh avss avss sg13_lv_nmos w=0.3u l=0.13u  $ light switch gate load
xmn3 selm dlb avss avss sg13_lv_nmos w=0.3u l=0.13u  $ light switch gate load
xmip selmb selm avdd avdd sg13_lv_pmos w=0.5u l=0.13u  $ light switch gate load
xmin selmb selm avss avss sg13_lv_nmos w=0.3u l=0.13u  $ light switch gate load

* comparators at +vref/4 and -vref/4
xlatchh vip vin vtp vtn stb dh dhb seth_a seth_b avdd avss latch
xlatchl vip vin vtn vtp stb dl dlb setl_a setl_b avdd avss latch

.ends
