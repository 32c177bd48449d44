* estimated wiring of stage 1, from the first drawn stage 1's extraction (wiring only)
* It stands for the layout only while stage 1 is simulated from its schematic. Where stage 1 is
* extracted, stage1_drawn_wiring.sp defines an empty stage1_wiring first, which ngspice keeps.
.subckt stage1_wiring tp1 tpl st sum1p sum1n
cw_tp1 tp1 0 34f
cw_tpl tpl 0 12f
cw_strobe st 0 10f
cw_sum1p sum1p 0 45f
cw_sum1n sum1n 0 45f
cw_sum1 sum1p sum1n 33f
.ends
