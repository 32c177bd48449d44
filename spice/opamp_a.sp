* op-amp a: the stage-1 and stage-2 op-amp, drawn and extracted as a cell of its own
.subckt opamp_a ina_p ina_n inb_p inb_n outp outn pa pab pb pbb vcm ib avdd avss
xcore ina_p ina_n inb_p inb_n outp outn pa pab pb pbb vcm ib avdd avss opamp scale=1
.ends
