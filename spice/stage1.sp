.subckt stage1 inp inn vcm refp refn vtop sum2p sum2n outp outn p1 p1b p1e p1eb tp1 p2 p2b
+ cal_short fen fsel fpol ib_a ib_p1 ib_p2 dh dl avdd avss
xsampler inp inn vcm refp refn vtop sum1p sum1n outp outn p1 p2 p2b tp1 tpl cal_short
+ enap enapb enam enamb enaz enazb enbp enbpb enbm enbmb enbz enbzb avdd avss stage1_sampler
xdecision inp inn vcm refp refn vtop p2 tp1 tpl fen fsel fpol ib_p1 ib_p2 dh dl
+ enap enapb enam enamb enaz enazb enbp enbpb enbm enbmb enbz enbzb avdd avss stage1_decision
xopa sum1p sum1n sum2p sum2n outp outn p2 p2b p1 p1b vcm ib_a avdd avss opamp_a

.ends

* top-plate drive
* Two local inverters drive every top-plate switch of stage 1, the mdac's and the comparators',
* so the switches open one inverter pair after tp1, about the lag of the sampling network. They sit
* in the sampler, beside its top-plate switches, and tpl leaves it for the comparators.
.subckt stage1_topdrive tp1 tpl avdd avss
xtpdn1 tpb tp1 avss avss sg13_lv_nmos w=8u l=0.13u  $ light load on the shared tp1 driver
xtpdp1 tpb tp1 avdd avdd sg13_lv_pmos w=16u l=0.13u  $ twice nmos, even edges
xtpdn2 tpl tpb avss avss sg13_lv_nmos w=22u l=0.13u  $ opens 78 um of switch gate in 30 ps
xtpdp2 tpl tpb avdd avdd sg13_lv_pmos w=44u l=0.13u  $ twice nmos, even edges
.ends

* capacitor array with its input, top-plate, feedback and dac switches, and the top-plate drive
.subckt stage1_sampler inp inn vcm refp refn vtop sum1p sum1n outp outn p1 p2 p2b tp1 tpl cal_short
+ enap enapb enam enamb enaz enazb enbp enbpb enbm enbmb enbz enbzb avdd avss

* top-plate drive
xdrive tp1 tpl avdd avss stage1_topdrive

* calibration complement
xinvcal calb cal_short avdd avss stage1_inverter

* sampling clocks
xnandsample sampleb p1 calb avdd avss stage1_nand2
xinvsample sample sampleb avdd avss stage1_inverter
xnandshort shortb p1 cal_short avdd avss stage1_nand2
xinvshort short shortb avdd avss stage1_inverter

* bootstrapped input switches
xboostp inp gatep sample sampleb avdd avss bootstrap size=22u
xboostn inn gaten sample sampleb avdd avss bootstrap size=22u
xinap inp gatep bap avss sg13_lv_nmos w=12u l=0.13u  $ 125 ff half, about 60 ohm
xinbp inp gatep bbp avss sg13_lv_nmos w=12u l=0.13u  $ 125 ff half, about 60 ohm
xinfp inp gatep bfp avss sg13_lv_nmos w=24u l=0.13u  $ 250 ff cf, same time constant
xinan inn gaten ban avss sg13_lv_nmos w=12u l=0.13u  $ matches positive side switch
xinbn inn gaten bbn avss sg13_lv_nmos w=12u l=0.13u  $ matches positive side switch
xinfn inn gaten bfn avss sg13_lv_nmos w=24u l=0.13u  $ matches positive side switch

* calibration short to vcm
xshortap bap short shortb vcm avdd avss stage1_gate
xshortbp bbp short shortb vcm avdd avss stage1_gate
xshortfp bfp short shortb vcm avdd avss stage1_gate
xshortan ban short shortb vcm avdd avss stage1_gate
xshortbn bbn short shortb vcm avdd avss stage1_gate
xshortfn bfn short shortb vcm avdd avss stage1_gate

* top plates
* The differential switch carries the signal current at twice the strength of a
* switch to vtop, so most of the top-plate width is placed there.
xtopd sum1p tpl sum1n avss sg13_lv_nmos w=40u l=0.13u  $ differential top plate, about 30 ohm
xtopp sum1p tpl vtop avss sg13_lv_nmos w=8u l=0.13u  $ common mode only
xtopn sum1n tpl vtop avss sg13_lv_nmos w=8u l=0.13u  $ common mode only

* capacitor array
xcsap sum1p bap cap_cmim w=9.13u l=9.13u mm_ok=1  $ 125 ff unit
xcsbp sum1p bbp cap_cmim w=9.13u l=9.13u mm_ok=1  $ 125 ff unit
xcf1p sum1p bfp cap_cmim w=9.13u l=9.13u mm_ok=1  $ 125 ff unit
xcf2p sum1p bfp cap_cmim w=9.13u l=9.13u mm_ok=1  $ 125 ff unit
xcsan sum1n ban cap_cmim w=9.13u l=9.13u mm_ok=1  $ 125 ff unit
xcsbn sum1n bbn cap_cmim w=9.13u l=9.13u mm_ok=1  $ 125 ff unit
xcf1n sum1n bfn cap_cmim w=9.13u l=9.13u mm_ok=1  $ 125 ff unit
xcf2n sum1n bfn cap_cmim w=9.13u l=9.13u mm_ok=1  $ 125 ff unit

* feedback
* In op-amp A's loop. At 0.6 V, mid-swing, both devices of a gate see only 0.54 V of drive at ss and
* 1.14 V: the plain gate reads 10 kohm at 0 C (2.3 kohm at tt), which with the 250 fF cf rang the
* loop and slowed every mid-scale residue. Four times the width reads 2.6 kohm there.
xfeedp bfp p2 p2b outp avdd avss stage1_feedback_gate
xfeedn bfn p2 p2b outn avdd avss stage1_feedback_gate

* dac switches, half a
xdacapp bap enap enapb refp avdd avss stage1_gate
xdacapm bap enam enamb refn avdd avss stage1_gate
xdacapz bap enaz enazb vcm avdd avss stage1_gate
xdacanp ban enap enapb refn avdd avss stage1_gate
xdacanm ban enam enamb refp avdd avss stage1_gate
xdacanz ban enaz enazb vcm avdd avss stage1_gate

* dac switches, half b
xdacbpp bbp enbp enbpb refp avdd avss stage1_gate
xdacbpm bbp enbm enbmb refn avdd avss stage1_gate
xdacbpz bbp enbz enbzb vcm avdd avss stage1_gate
xdacbnp bbn enbp enbpb refn avdd avss stage1_gate
xdacbnm bbn enbm enbmb refp avdd avss stage1_gate
xdacbnz bbn enbz enbzb vcm avdd avss stage1_gate

.ends

* comparators and dac logic
.subckt stage1_decision inp inn vcm refp refn vtop p2 tp1 tpl fen fsel fpol ib_p1 ib_p2 dh dl
+ enap enapb enam enamb enaz enazb enbp enbpb enbm enbmb enbz enbzb avdd avss

* control complements
xinvfen fenb fen avdd avss stage1_inverter
xinvsel fselb fsel avdd avss stage1_inverter
xinvpol fpolb fpol avdd avss stage1_inverter

* preamp output reset, released by tp1 one inverter ahead of the freeze
xinvaz azb tp1 avdd avss stage1_driver wn=2u

* comparator input switches open one gate pair after tpl, so always after the freeze, and
* the threshold switches close as they turn off
xinvtrkb trkb tpl avdd avss stage1_driver wn=3u
xinvtrk trk trkb avdd avss stage1_driver wn=2u
xinvthrb thrb trkb avdd avss stage1_driver wn=4u
xinvthr thr thrb avdd avss stage1_driver wn=8u

* latch strobe from tpl, once the held difference has reached the latch inputs
* Long-channel stages set the delay, so it tracks the clock generator's own lead over corners.
xstrobe1 strobe1 tpl avdd avss stage1_slow length=0.32u
xstrobe2 strobe2 strobe1 avdd avss stage1_slow length=0.32u
xstrobe3 strobe3 strobe2 avdd avss stage1_slow length=0.32u
xstrobe4 strobe4 strobe3 avdd avss stage1_slow length=0.32u
xstrobe5 st strobe4 avdd avss stage1_driver wn=1u

* ready once both latches have resolved, so the dac drives no earlier decision
* A latch has resolved once one of its set nodes is high. The two stages after the set nodes'
* nor gates match the two from a set node to the latch's output, so the decision is in place
* before the enables, and the enables add two more.
xnorreadyh waitingh setha sethb avdd avss stage1_nor2
xnorreadyl waitingl setla setlb avdd avss stage1_nor2
xnorready resolved waitingh waitingl avdd avss stage1_nor2
xinvready readyb resolved avdd avss stage1_inverter
xdrvready ready readyb avdd avss stage1_driver wn=2u

* comparators sampling on tpl
xpreh inp inn refp refn refn vcm vtop preouthp preouthn trk trkb tpl thr thrb tp1 azb ib_p1 avdd avss preamp
xprel inp inn refn refp refn vcm vtop preoutlp preoutln trk trkb tpl thr thrb tp1 azb ib_p2 avdd avss preamp
xlatchh preouthp preouthn vcm vcm st dh dhb setha sethb avdd avss latch
xlatchl preoutlp preoutln vcm vcm st dl dlb setla setlb avdd avss latch

* dac code
xnandnormalplus normalplusb fenb dh dl avdd avss stage1_nand3
xnandnormalminus normalminusb fenb dhb dlb avdd avss stage1_nand3
xnandforceaplus forceaplusb fen fselb fpol avdd avss stage1_nand3
xnandforceaminus forceaminusb fen fselb fpolb avdd avss stage1_nand3
xnandforcebplus forcebplusb fen fsel fpol avdd avss stage1_nand3
xnandforcebminus forcebminusb fen fsel fpolb avdd avss stage1_nand3
xnandaplus aplus normalplusb forceaplusb avdd avss stage1_nand2
xnandaminus aminus normalminusb forceaminusb avdd avss stage1_nand2
xnandbplus bplus normalplusb forcebplusb avdd avss stage1_nand2
xnandbminus bminus normalminusb forcebminusb avdd avss stage1_nand2
xnorazero azero aplus aminus avdd avss stage1_nor2
xnorbzero bzero bplus bminus avdd avss stage1_nor2

* dac enables in p2, once ready
xenableap p2 ready aplus enap enapb avdd avss stage1_enable
xenableam p2 ready aminus enam enamb avdd avss stage1_enable
xenableaz p2 ready azero enaz enazb avdd avss stage1_enable
xenablebp p2 ready bplus enbp enbpb avdd avss stage1_enable
xenablebm p2 ready bminus enbm enbmb avdd avss stage1_enable
xenablebz p2 ready bzero enbz enbzb avdd avss stage1_enable

.ends

.subckt stage1_slow y a avdd avss length=0.3u
xn y a avss avss sg13_lv_nmos w=0.3u l={length}  $ long channel for delay
xp y a avdd avdd sg13_lv_pmos w=0.6u l={length}  $ long channel for delay
.ends

.subckt stage1_inverter y a avdd avss
xn y a avss avss sg13_lv_nmos w=0.5u l=0.13u  $ light local load
xp y a avdd avdd sg13_lv_pmos w=1u l=0.13u  $ balances nmos drive
.ends

.subckt stage1_driver y a avdd avss wn=1u
xn y a avss avss sg13_lv_nmos w={wn} l=0.13u  $ set by the caller for the load
xp y a avdd avdd sg13_lv_pmos w={2*wn} l=0.13u  $ twice nmos, even edges
.ends

.subckt stage1_nand2 y a b avdd avss
xna y a mid avss sg13_lv_nmos w=1u l=0.13u  $ stacked, twice inverter width
xnb mid b avss avss sg13_lv_nmos w=1u l=0.13u  $ stacked, twice inverter width
xpa y a avdd avdd sg13_lv_pmos w=1u l=0.13u  $ single pull-up strength
xpb y b avdd avdd sg13_lv_pmos w=1u l=0.13u  $ single pull-up strength
.ends

.subckt stage1_nand3 y a b c avdd avss
xna y a mid1 avss sg13_lv_nmos w=1.5u l=0.13u  $ stack of three
xnb mid1 b mid2 avss sg13_lv_nmos w=1.5u l=0.13u  $ stack of three
xnc mid2 c avss avss sg13_lv_nmos w=1.5u l=0.13u  $ stack of three
xpa y a avdd avdd sg13_lv_pmos w=1u l=0.13u  $ single pull-up strength
xpb y b avdd avdd sg13_lv_pmos w=1u l=0.13u  $ single pull-up strength
xpc y c avdd avdd sg13_lv_pmos w=1u l=0.13u  $ single pull-up strength
.ends

.subckt stage1_nor2 y a b avdd avss
xna y a avss avss sg13_lv_nmos w=0.5u l=0.13u  $ single pull-down strength
xnb y b avss avss sg13_lv_nmos w=0.5u l=0.13u  $ single pull-down strength
xpa mid a avdd avdd sg13_lv_pmos w=2u l=0.13u  $ stacked, twice inverter width
xpb y b mid avdd sg13_lv_pmos w=2u l=0.13u  $ stacked, twice inverter width
.ends

* en = clock, ready and select, driving a transmission gate pair
.subckt stage1_enable clock ready select en enb avdd avss
xnand enb clock ready select avdd avss stage1_nand3
xna en enb avss avss sg13_lv_nmos w=1u l=0.13u  $ drives one gate pair
xpa en enb avdd avdd sg13_lv_pmos w=2u l=0.13u  $ drives one gate pair
.ends

.subckt stage1_gate a en enb b avdd avss
xn a en b avss sg13_lv_nmos w=2u l=0.13u  $ at ss and 0 c 1.8 kohm at refn or refp, 10 kohm at vcm: 1.3 ns on 125 ff
xp a enb b avdd sg13_lv_pmos w=4u l=0.13u  $ covers refp and high outputs
.ends

.subckt stage1_feedback_gate a en enb b avdd avss
xn a en b avss sg13_lv_nmos w=8u l=0.13u  $ 2.6 kohm at mid-swing at ss 0 c, a pole of 0.65 ns with cf
xp a enb b avdd sg13_lv_pmos w=16u l=0.13u  $ twice nmos, as in stage1_gate
.ends
