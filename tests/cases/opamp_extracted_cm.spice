* excerpt in the form of an extraction: renumbered devices and wiring capacitance on cm_ctrl
.subckt opamp_a ina_p ina_n inb_p inb_n outp outn pa pab pb pbb vcm ib avdd avss
X4 avss cm_ctrl outp avss sg13_lv_nmos w=2u l=0.5u m=19
X12 outn cm_ctrl avss avss sg13_lv_nmos w=2u l=0.5u m=19
X47 cm_ctrl outn cap_cmim l=7.07u w=7.07u
X126 cm_ctrl outp cap_cmim l=7.07u w=7.07u
Cw42 avss cm_ctrl 1.83139e-14
.ends
