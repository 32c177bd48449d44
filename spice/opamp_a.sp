.subckt opamp_a ina_p ina_n inb_p inb_n outp outn pa pab pb pbb vcm ib avdd avss

* bias from ib
xbias_diode ib ib avss avss sg13_lv_nmos w=4u l=1u ng=1 $ 10 ua, length of fold sinks
xbias_psink vbp ib avss avss sg13_lv_nmos w=4u l=1u ng=1 $ 10 ua into pmos diode
xbias_pdiode vbp vbp avdd avdd sg13_lv_pmos w=4u l=0.5u ng=1 $ pmos reference diode
xbias_csink vcp ib avss avss sg13_lv_nmos w=4u l=1u ng=1 $ 10 ua for vcp
xbias_cpdiode vcp vcp avdd avdd sg13_lv_pmos w=2.5u l=2u ng=1 $ weak diode sets vcp
xbias_csource vcn vbp avdd avdd sg13_lv_pmos w=4u l=0.5u ng=1 $ 10 ua for vcn
xbias_cndiode vcn vcn avss avss sg13_lv_nmos w=0.7u l=2u ng=1 $ weak diode sets vcn

* input switches
xswitch_ap ina_p pa gate_p avss sg13_lv_nmos w=2u l=0.13u ng=1 $ low vtop, nmos suffices
xswitch_an ina_n pa gate_n avss sg13_lv_nmos w=2u l=0.13u ng=1 $ low vtop, nmos suffices
xswitch_bp inb_p pb gate_p avss sg13_lv_nmos w=2u l=0.13u ng=1 $ low vtop, nmos suffices
xswitch_bn inb_n pb gate_n avss sg13_lv_nmos w=2u l=0.13u ng=1 $ low vtop, nmos suffices

* input pair, crossed so the p gate inverts to outp
xtail tail vbp avdd avdd sg13_lv_pmos w=48u l=0.5u ng=12 $ 135 ua tail
xinput_p fold_n gate_p tail tail sg13_lv_pmos w=32u l=0.2u ng=8 $ 1 ms, input capacitance below cf
xinput_n fold_p gate_n tail tail sg13_lv_pmos w=32u l=0.2u ng=8 $ 1 ms, input capacitance below cf

* folded cascode first stage
xsink_p fold_p ib avss avss sg13_lv_nmos w=40u l=1u ng=10 $ 95 ua, long for offset
xsink_n fold_n ib avss avss sg13_lv_nmos w=40u l=1u ng=10 $ 95 ua, long for offset
xcascn_p first_p vcn fold_p avss sg13_lv_nmos w=8u l=0.3u ng=2 $ 25 ua cascode
xcascn_n first_n vcn fold_n avss sg13_lv_nmos w=8u l=0.3u ng=2 $ 25 ua cascode
xcascp_p first_p vcp upper_p avdd sg13_lv_pmos w=12u l=0.3u ng=2 $ 25 ua cascode
xcascp_n first_n vcp upper_n avdd sg13_lv_pmos w=12u l=0.3u ng=2 $ 25 ua cascode

* cross-gated load halves
* Each side's load is split between both first-stage outputs, so it is a current source to the
* difference and a diode to the common mode, which keeps first_p and first_n at the driver gate level.
xload_pp upper_p first_p avdd avdd sg13_lv_pmos w=7u l=0.3u ng=2 $ half load, match output pmos
xload_pn upper_p first_n avdd avdd sg13_lv_pmos w=7u l=0.3u ng=2 $ half load, match output pmos
xload_np upper_n first_p avdd avdd sg13_lv_pmos w=7u l=0.3u ng=2 $ half load, match output pmos
xload_nn upper_n first_n avdd avdd sg13_lv_pmos w=7u l=0.3u ng=2 $ half load, match output pmos

* output stage
xdrive_p outp first_p avdd avdd sg13_lv_pmos w=63u l=0.3u ng=18 $ 140 ua output driver
xdrive_n outn first_n avdd avdd sg13_lv_pmos w=63u l=0.3u ng=18 $ 140 ua output driver
xpull_p outp cm_ctrl avss avss sg13_lv_nmos w=38u l=0.5u ng=19 $ 140 ua, centres output common mode
xpull_n outn cm_ctrl avss avss sg13_lv_nmos w=38u l=0.5u ng=19 $ 140 ua, centres output common mode

* miller compensation
xzero_p first_p comp_p avss rppd w=1u l=5.5u b=0 $ lhp zero, above output 1/gm
xzero_n first_n comp_n avss rppd w=1u l=5.5u b=0 $ lhp zero, above output 1/gm
xcomp_p comp_p outp cap_cmim w=18u l=18u mm_ok=1 $ 490 ff, sets unity-gain frequency
xcomp_n comp_n outn cap_cmim w=18u l=18u mm_ok=1 $ 490 ff, sets unity-gain frequency

* common-mode sense
xsense_p cm_ctrl outp cap_cmim w=7.07u l=7.07u mm_ok=1 $ 75 ff, light load on outputs
xsense_n cm_ctrl outn cap_cmim w=7.07u l=7.07u mm_ok=1 $ 75 ff, light load on outputs

* refresh bank a, on the outputs while pa is high
* The idle bank is charged between vcm and the reference diode, so cm_ctrl rests at the diode
* voltage when the outputs sit at vcm.
xbank_ap top_ap bottom_ap cap_cmim w=7.07u l=7.07u mm_ok=1 $ 75 ff, matches sense caps
xbank_an top_an bottom_an cap_cmim w=7.07u l=7.07u mm_ok=1 $ 75 ff, matches sense caps
xrefresh_a1 top_ap pa cm_ctrl avss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ passes low control level
xrefresh_a2 top_an pa cm_ctrl avss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ passes low control level
xrefresh_a3 top_ap pb ib avss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ passes low bias level
xrefresh_a4 top_an pb ib avss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ passes low bias level
xrefresh_a5 bottom_ap pa outp avss sg13_lv_nmos w=1u l=0.13u ng=1 $ transmission gate at mid-rail
xrefresh_a6 bottom_ap pab outp avdd sg13_lv_pmos w=2u l=0.13u ng=1 $ transmission gate at mid-rail
xrefresh_a7 bottom_an pa outn avss sg13_lv_nmos w=1u l=0.13u ng=1 $ transmission gate at mid-rail
xrefresh_a8 bottom_an pab outn avdd sg13_lv_pmos w=2u l=0.13u ng=1 $ transmission gate at mid-rail
xrefresh_a9 bottom_ap pb vcm avss sg13_lv_nmos w=1u l=0.13u ng=1 $ transmission gate at mid-rail
xrefresh_a10 bottom_ap pbb vcm avdd sg13_lv_pmos w=2u l=0.13u ng=1 $ transmission gate at mid-rail
xrefresh_a11 bottom_an pb vcm avss sg13_lv_nmos w=1u l=0.13u ng=1 $ transmission gate at mid-rail
xrefresh_a12 bottom_an pbb vcm avdd sg13_lv_pmos w=2u l=0.13u ng=1 $ transmission gate at mid-rail

* refresh bank b, on the outputs while pb is high
xbank_bp top_bp bottom_bp cap_cmim w=7.07u l=7.07u mm_ok=1 $ 75 ff, matches sense caps
xbank_bn top_bn bottom_bn cap_cmim w=7.07u l=7.07u mm_ok=1 $ 75 ff, matches sense caps
xrefresh_b1 top_bp pb cm_ctrl avss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ passes low control level
xrefresh_b2 top_bn pb cm_ctrl avss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ passes low control level
xrefresh_b3 top_bp pa ib avss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ passes low bias level
xrefresh_b4 top_bn pa ib avss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ passes low bias level
xrefresh_b5 bottom_bp pb outp avss sg13_lv_nmos w=1u l=0.13u ng=1 $ transmission gate at mid-rail
xrefresh_b6 bottom_bp pbb outp avdd sg13_lv_pmos w=2u l=0.13u ng=1 $ transmission gate at mid-rail
xrefresh_b7 bottom_bn pb outn avss sg13_lv_nmos w=1u l=0.13u ng=1 $ transmission gate at mid-rail
xrefresh_b8 bottom_bn pbb outn avdd sg13_lv_pmos w=2u l=0.13u ng=1 $ transmission gate at mid-rail
xrefresh_b9 bottom_bp pa vcm avss sg13_lv_nmos w=1u l=0.13u ng=1 $ transmission gate at mid-rail
xrefresh_b10 bottom_bp pab vcm avdd sg13_lv_pmos w=2u l=0.13u ng=1 $ transmission gate at mid-rail
xrefresh_b11 bottom_bn pa vcm avss sg13_lv_nmos w=1u l=0.13u ng=1 $ transmission gate at mid-rail
xrefresh_b12 bottom_bn pab vcm avdd sg13_lv_pmos w=2u l=0.13u ng=1 $ transmission gate at mid-rail

.ends opamp_a
