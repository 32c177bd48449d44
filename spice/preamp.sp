.subckt preamp inp inn refhi reflo base vcm vtop outp outn pt ptb tpl thr thrb az azb ib avdd avss

* bias
xdiode ib ib avss avss sg13_lv_nmos w=2u l=0.3u  $ 10 ua reference
xmirror pdiode ib avss avss sg13_lv_nmos w=2u l=0.3u  $ 10 ua into the pmos diode
xpdiode pdiode pdiode avdd avdd sg13_lv_pmos w=2u l=0.3u  $ tail reference
xtail tail pdiode avdd avdd sg13_lv_pmos w=24u l=0.3u ng=6  $ 12x mirror, about 120 ua

* input capacitors
* Each side holds a quarter unit, which moves to its reference after the freeze, and three
* quarters, which move to base on both sides, so the held difference is the input less
* (refhi - reflo) / 4. base is refn, which an nmos switch reaches quickly at every corner where
* vcm, mid-rail, left both devices of a gate weak at ss_cold.
xcap gatep outer_ap cap_cmim w=4.08u l=4.08u mm_ok=1  $ 25 ff, threshold quarter, gate on the top plate, screened from the rows below
xcbp gatep outer_bp cap_cmim w=7.07u l=7.07u mm_ok=1  $ 75 ff, base three quarters, gate on the top plate
xcan gaten outer_an cap_cmim w=4.08u l=4.08u mm_ok=1  $ matches positive quarter
xcbn gaten outer_bn cap_cmim w=7.07u l=7.07u mm_ok=1  $ matches positive three quarters

* input switches, bootstrapped
* Both the switch width per capacitance and the boost ratio follow the mdac's input switches,
* so the comparator's input network lags the pins by the mdac's time constant.
xboostp inp bootp pt ptb avdd avss bootstrap size=9u
xboostn inn bootn pt ptb avdd avss bootstrap size=9u
xinap inp bootp outer_ap avss sg13_lv_nmos w=2.4u l=0.13u  $ 12u per 125 ff, as the mdac
xinbp inp bootp outer_bp avss sg13_lv_nmos w=7.2u l=0.13u  $ 12u per 125 ff, as the mdac
xinan inn bootn outer_an avss sg13_lv_nmos w=2.4u l=0.13u  $ matches positive quarter switch
xinbn inn bootn outer_bn avss sg13_lv_nmos w=7.2u l=0.13u  $ matches positive switch

* top-plate switches, opened by tpl with the mdac's
* The same gate, the same source level (vtop) and the mdac's width per capacitance make them
* open with the mdac's top plates.
xtopd gatep tpl gaten avss sg13_lv_nmos w=8u l=0.13u  $ mdac differential width over five
xtopp gatep tpl vtop avss sg13_lv_nmos w=1.6u l=0.13u  $ mdac common-mode width over five
xtopn gaten tpl vtop avss sg13_lv_nmos w=1.6u l=0.13u  $ mdac common-mode width over five

* threshold switches, closed once the input switches are off
xthapn outer_ap thr refhi avss sg13_lv_nmos w=4u l=0.13u  $ carries refn, settled well before the strobe at ss_cold
xthapp outer_ap thrb refhi avdd sg13_lv_pmos w=12u l=0.13u  $ carries refp
xthbp outer_bp thr base avss sg13_lv_nmos w=12u l=0.13u  $ three times the quarter switch
xthann outer_an thr reflo avss sg13_lv_nmos w=4u l=0.13u  $ matches positive quarter
xthanp outer_an thrb reflo avdd sg13_lv_pmos w=12u l=0.13u  $ matches positive quarter
xthbn outer_bn thr base avss sg13_lv_nmos w=12u l=0.13u  $ matches positive three quarters

* input pair and loads
* A pmos pair, because the held gates sit at vtop, below an nmos pair's reach.
xpairp drainp gatep tail avdd sg13_lv_pmos w=16u l=0.13u ng=4  $ moderate inversion at 60 ua
xpairn drainn gaten tail avdd sg13_lv_pmos w=16u l=0.13u ng=4  $ matches positive pair device
xloadp drainp avss avss rppd w=1u l=19u b=0  $ 5 kohm, drains near 0.3 v
xloadn drainn avss avss rppd w=1u l=19u b=0  $ matches positive load

* offset storage
xstorep outp drainp cap_cmim w=7u l=7u mm_ok=1  $ 75 ff, 15x latch input
xstoren outn drainn cap_cmim w=7u l=7u mm_ok=1  $ matches positive storage

* output reset to latch bias, through the tracking phase
xresetpn outp az vcm avss sg13_lv_nmos w=2u l=0.13u  $ settles well within phi1 at ss_cold
xresetpp outp azb vcm avdd sg13_lv_pmos w=4u l=0.13u  $ balances nmos injection
xresetnn outn az vcm avss sg13_lv_nmos w=2u l=0.13u  $ matches positive reset nmos
xresetnp outn azb vcm avdd sg13_lv_pmos w=4u l=0.13u  $ matches positive reset pmos

.ends
