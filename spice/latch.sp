.subckt latch inp inn thp thn clk outp outn seta setb avdd avss

* tail
xtail tail clk avss avss sg13_lv_nmos w=2u l=0.13u  $ fast tail, sets decision current

* signal and threshold pairs
xsigp dra inp tail avss sg13_lv_nmos w=1.5u l=0.13u  $ small gate for low kickback
xsign drb inn tail avss sg13_lv_nmos w=1.5u l=0.13u  $ matches signal positive device
xthrn dra thn tail avss sg13_lv_nmos w=1.5u l=0.13u  $ equal to signal pair
xthrp drb thp tail avss sg13_lv_nmos w=1.5u l=0.13u  $ equal to signal pair

* regeneration
xcna lata latb dra avss sg13_lv_nmos w=1u l=0.13u  $ regeneration gm, low load
xcnb latb lata drb avss sg13_lv_nmos w=1u l=0.13u  $ matches other cross nmos
xcpa lata latb avdd avdd sg13_lv_pmos w=1.5u l=0.13u  $ regeneration, pulls loser back up
xcpb latb lata avdd avdd sg13_lv_pmos w=1.5u l=0.13u  $ regeneration, pulls loser back up

* reset
xrla lata clk avdd avdd sg13_lv_pmos w=0.5u l=0.13u  $ precharge within half period
xrlb latb clk avdd avdd sg13_lv_pmos w=0.5u l=0.13u  $ precharge within half period
xrda dra clk avdd avdd sg13_lv_pmos w=0.5u l=0.13u  $ clears drain memory
xrdb drb clk avdd avdd sg13_lv_pmos w=0.5u l=0.13u  $ clears drain memory

* set inverters
xiap seta lata avdd avdd sg13_lv_pmos w=1u l=0.13u  $ high trip point, early set
xian seta lata avss avss sg13_lv_nmos w=0.3u l=0.13u  $ weak, only resets seta
xibp setb latb avdd avdd sg13_lv_pmos w=1u l=0.13u  $ matches seta inverter
xibn setb latb avss avss sg13_lv_nmos w=0.3u l=0.13u  $ matches seta inverter

* pull-up inverters
xuap pulla seta avdd avdd sg13_lv_pmos w=0.5u l=0.13u  $ second inversion, small
xuan pulla seta avss avss sg13_lv_nmos w=1u l=0.13u  $ fast fall turns driver on
xubp pullb setb avdd avdd sg13_lv_pmos w=0.5u l=0.13u  $ matches pulla inverter
xubn pullb setb avss avss sg13_lv_nmos w=1u l=0.13u  $ matches pulla inverter

* output drivers
* every output is pulled up and down by drivers two and one inversions from lata/latb, and a
* weak keeper holds it while both are off in reset. a nand hold, or a driver gated straight
* from lata/latb, loaded those nodes with a state-dependent gate capacitance and gave about
* 2.5 mV of memory from the previous decision.
xdpp outp pulla avdd avdd sg13_lv_pmos w=1.5u l=0.13u  $ 20 ff rise in 100 ps
xdpn outp setb avss avss sg13_lv_nmos w=0.8u l=0.13u  $ 20 ff fall in 100 ps
xdnp outn pullb avdd avdd sg13_lv_pmos w=1.5u l=0.13u  $ matches outp driver
xdnn outn seta avss avss sg13_lv_nmos w=0.8u l=0.13u  $ matches outp driver

* hold keeper
xkpp outp outn avdd avdd sg13_lv_pmos w=0.3u l=0.5u  $ weak, drivers overpower it
xkpn outp outn avss avss sg13_lv_nmos w=0.3u l=0.5u  $ weak, drivers overpower it
xknp outn outp avdd avdd sg13_lv_pmos w=0.3u l=0.5u  $ weak, drivers overpower it
xknn outn outp avss avss sg13_lv_nmos w=0.3u l=0.5u  $ weak, drivers overpower it

.ends
