.subckt clkgen clk p1 p1b p1e p1eb p2 p2b p2e p2eb tp1 sto ste avdd avss

* input buffer
xinb clkb clk avdd avss clkgen_inv wn=0.5u
xin clkbuf clkb avdd avss clkgen_inv wn=1u

* non-overlap cross-coupled nor pair, fed back from the late outputs
xnor1 set1 clkb p2 avdd avss clkgen_nor2 wn=0.6u
xnor2 set2 clkbuf p1 avdd avss clkgen_nor2 wn=0.6u

* non-overlap delay
xd1a set1b set1 avdd avss clkgen_inv wn=0.5u
xd1b early1 set1b avdd avss clkgen_inv wn=1u
xd2a set2b set2 avdd avss clkgen_inv wn=0.5u
xd2b early2 set2b avdd avss clkgen_inv wn=1u

* late phases fall after the early lead and rise with the early phases
xlead1a lead1a early1 avdd avss clkgen_slow
xlead1b lead1b lead1a avdd avss clkgen_inv wn=0.3u
xlead1c lead1c lead1b avdd avss clkgen_inv wn=0.3u
xlead1d lead1d lead1c avdd avss clkgen_inv wn=0.3u
xlatenor1 late1b early1 lead1d avdd avss clkgen_nor2 wn=0.6u
xlate1 late1 late1b avdd avss clkgen_inv wn=0.6u
xlead2a lead2a early2 avdd avss clkgen_slow
xlead2b lead2b lead2a avdd avss clkgen_inv wn=0.3u
xlead2c lead2c lead2b avdd avss clkgen_inv wn=0.3u
xlead2d lead2d lead2c avdd avss clkgen_inv wn=0.3u
xlatenor2 late2b early2 lead2d avdd avss clkgen_nor2 wn=0.6u
xlate2 late2 late2b avdd avss clkgen_inv wn=0.6u

* phase drivers
xdrv1 late1 p1 p1b avdd avss clkgen_pair wn=12u
xdrv1e early1 p1e p1eb avdd avss clkgen_pair wn=4u
xdrv2 late2 p2 p2b avdd avss clkgen_pair wn=12u
xdrv2e early2 p2e p2eb avdd avss clkgen_pair wn=4u

* stage 1 sampling edge
* tp1 leaves a pair driver, like the phases; stage 1 derives its own strobe from it
xdrvtp early1 tp1 tp1b avdd avss clkgen_pair wn=2.5u

* odd and even strobes
xdrvo early1 odd sto avdd avss clkgen_pair wn=1.2u
xdrve early2 even ste avdd avss clkgen_pair wn=1u

.ends

.subckt clkgen_inv out in avdd avss wn=1u
xp out in avdd avdd sg13_lv_pmos w={2.5*wn} l=0.13u  $ 2.5 times nmos, equal edges
xn out in avss avss sg13_lv_nmos w={wn} l=0.13u  $ set by the caller
.ends

.subckt clkgen_nor2 out a b avdd avss wn=1u
xpa mid a avdd avdd sg13_lv_pmos w={4*wn} l=0.13u  $ stacked pair, four times nmos
xpb out b mid avdd sg13_lv_pmos w={4*wn} l=0.13u  $ stacked pair, four times nmos
xna out a avss avss sg13_lv_nmos w={wn} l=0.13u  $ set by the caller
xnb out b avss avss sg13_lv_nmos w={wn} l=0.13u  $ set by the caller
.ends

* delay cell for the early lead
.subckt clkgen_slow out in avdd avss
xp out in avdd avdd sg13_lv_pmos w=0.6u l=0.3u  $ long channel for delay
xn out in avss avss sg13_lv_nmos w=0.3u l=0.3u  $ long channel for delay
.ends

* complementary driver with aligned edges
* the inverting side starts with an inverter and the other with an always-on pass gate
* of similar delay, and weak cross-coupled inverters pull the two sides into step.
.subckt clkgen_pair in out outb avdd avss wn=1u
xpass0 split0 avdd in avss sg13_lv_nmos w=0.3u l=0.13u  $ passes falling edge, matches inverter
xpass1 split0 avss in avdd sg13_lv_pmos w=0.6u l=0.13u  $ passes rising edge, matches inverter
xinv0p split0b in avdd avdd sg13_lv_pmos w=0.6u l=0.13u  $ split inverter, near pass delay
xinv0n split0b in avss avss sg13_lv_nmos w=0.3u l=0.13u  $ split inverter, near pass delay

xa1 side1 split0 avdd avss clkgen_inv wn={max(0.3u, wn/9)}
xb1 side1b split0b avdd avss clkgen_inv wn={max(0.3u, wn/9)}
xka1 side1 side1b avdd avss clkgen_inv wn={max(0.15u, wn/27)}
xkb1 side1b side1 avdd avss clkgen_inv wn={max(0.15u, wn/27)}

xa2 side2 side1 avdd avss clkgen_inv wn={max(0.3u, wn/3)}
xb2 side2b side1b avdd avss clkgen_inv wn={max(0.3u, wn/3)}
xka2 side2 side2b avdd avss clkgen_inv wn={max(0.15u, wn/9)}
xkb2 side2b side2 avdd avss clkgen_inv wn={max(0.15u, wn/9)}

xa3p outb side2 avdd avdd sg13_lv_pmos w={3*wn} l=0.13u  $ three times nmos, weak lv pmos
xa3n outb side2 avss avss sg13_lv_nmos w={wn} l=0.13u  $ set by the caller for the load
xb3p out side2b avdd avdd sg13_lv_pmos w={3*wn} l=0.13u  $ three times nmos, weak lv pmos
xb3n out side2b avss avss sg13_lv_nmos w={wn} l=0.13u  $ set by the caller for the load
.ends
