* estimated wiring of stage 1, placed beside its instance xstage1 while stage 1 is simulated
* as a schematic; the first drawn stage 1's extraction gave these figures (wiring only)
cw_tp1 tp1 0 34f
cw_tpl xstage1.tpl 0 12f
cw_strobe xstage1.xdecision.st 0 10f
cw_sum1p xstage1.sum1p 0 45f
cw_sum1n xstage1.sum1n 0 45f
cw_sum1 xstage1.sum1p xstage1.sum1n 33f
