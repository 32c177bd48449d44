* akimbo-pipe bootstrap stress: one stage-1 input bootstrap with its switches and capacitors
.options method=gear reltol=1e-4

* supply and clock
vavdd avdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 20n 0.2n 0.2n 19.8n 40n)
rclk clk_source clk 50
vtop vtop 0 0.3

* sampling clocks
* The gates of stage 1's sample nand and inverter are written out at its sizes, because
* signoff supplies listed cells only. calb is held high as with calibration idle.
xclock clk p1 p1b p1e p1eb p2 p2b p2e p2eb tp1 st1 sto ste avdd 0 clkgen
xnanda sampleb p1 mid 0 sg13_lv_nmos w=1u l=0.13u
xnandb mid avdd 0 0 sg13_lv_nmos w=1u l=0.13u
xnandpa sampleb p1 avdd avdd sg13_lv_pmos w=1u l=0.13u
xnandpb sampleb avdd avdd avdd sg13_lv_pmos w=1u l=0.13u
xinvn sample sampleb 0 0 sg13_lv_nmos w=0.5u l=0.13u
xinvp sample sampleb avdd avdd sg13_lv_pmos w=1u l=0.13u

* full-scale sine through 100 ohm
* At 6.25 MHz the four measured turn-ons fall near +full scale (p1 rising near 61 ns), a falling
* mid-scale crossing 9 ns into the track phase (101 ns), -full scale (141 ns) and a rising crossing
* (181 ns).
vin in_source 0 sin(0.6 0.2 6.25meg 0 0 293.9)
rin in_source in 100

* bootstrap and its switch load, top plates held at vtop
xboot in gate sample sampleb avdd 0 bootstrap size=22u
xswitcha in gate ba 0 sg13_lv_nmos w=12u l=0.13u
xswitchb in gate bb 0 sg13_lv_nmos w=12u l=0.13u
xswitchf in gate bf 0 sg13_lv_nmos w=24u l=0.13u
xcapa vtop ba cap_cmim w=9.13u l=9.13u
xcapb vtop bb cap_cmim w=9.13u l=9.13u
xcapf1 vtop bf cap_cmim w=9.13u l=9.13u
xcapf2 vtop bf cap_cmim w=9.13u l=9.13u

* Rating of the thin-oxide devices, from the kit's SG13G2 Process Specification (Rev. 1.2):
* section 1 gives the thin gate oxide for 1.2 V logic, and sections 2.1 (NMOS) and 2.2 (PMOS)
* state VGS <= 1.65 V at 125 C as the maximum, with a drain breakdown BVDSS of at least 2.0 V
* (NMOS) and 2.2 V (PMOS) for 10 x 0.13 um devices. Each device's largest |Vgs|, |Vgd| and
* |Vds| is printed against the 1.65 V maximum, and the supply of the corner is printed beside it.

.control
save v(p1) v(in_source) v(in) v(gate) v(sample) v(sampleb) v(avdd) v(ba)
+ v(xboot.top) v(xboot.bottom) v(xboot.x) v(xboot.guard)
* the first cycle is left out, the record starts at 60 ns
tran 5p 220n 60n 0.5n

* node voltages
let vin = v(in)
let gate = v(gate)
let ck = v(sample)
let ckb = v(sampleb)
let avdd = v(avdd)
let top = v(xboot.top)
let bottom = v(xboot.bottom)
let x = v(xboot.x)
let guard = v(xboot.guard)
define peak(a, b) vecmax(abs(a - b))

* largest terminal voltages, device by device (drain, gate, source)
let chargen_vgs = peak(ckb, 0)
let chargen_vgd = peak(ckb, bottom)
let chargen_vds = peak(bottom, 0)
let chargep_vgs = peak(gate, avdd)
let chargep_vgd = peak(gate, top)
let chargep_vds = peak(top, avdd)
let pullx_vgs = peak(ck, bottom)
let pullx_vgd = peak(ck, x)
let pullx_vds = peak(x, bottom)
let holdx_vgs = peak(gate, bottom)
let holdx_vgd = peak(gate, x)
let holdx_vds = peak(x, bottom)
let lift_vgs = peak(x, top)
let lift_vgd = peak(x, gate)
let lift_vds = peak(gate, top)
let follow_vgs = peak(gate, bottom)
let follow_vgd = peak(gate, vin)
let follow_vds = peak(vin, bottom)
let start_vgs = peak(ck, bottom)
let start_vgd = peak(ck, vin)
let start_vds = peak(vin, bottom)
let preload_vgs = peak(ck, guard)
let preload_vgd = peak(ck, avdd)
let preload_vds = peak(avdd, guard)
let releasex_vgs = peak(ck, avdd)
let releasex_vgd = peak(ck, x)
let releasex_vds = peak(x, avdd)
let guard_vgs = peak(avdd, guard)
let guard_vgd = peak(avdd, gate)
let guard_vds = peak(gate, guard)
let discharge_vgs = peak(ckb, 0)
let discharge_vgd = peak(ckb, guard)
let discharge_vds = peak(guard, 0)
print chargen_vgs chargen_vgd chargen_vds chargep_vgs chargep_vgd chargep_vds
print pullx_vgs pullx_vgd pullx_vds holdx_vgs holdx_vgd holdx_vds lift_vgs lift_vgd lift_vds
print follow_vgs follow_vgd follow_vds start_vgs start_vgd start_vds
print preload_vgs preload_vgd preload_vds releasex_vgs releasex_vgd releasex_vds
print guard_vgs guard_vgd guard_vds discharge_vgs discharge_vgd discharge_vds

* worst device against the rating
let terminal = vector(33)
let terminal[0] = chargen_vgs
let terminal[1] = chargen_vgd
let terminal[2] = chargen_vds
let terminal[3] = chargep_vgs
let terminal[4] = chargep_vgd
let terminal[5] = chargep_vds
let terminal[6] = pullx_vgs
let terminal[7] = pullx_vgd
let terminal[8] = pullx_vds
let terminal[9] = holdx_vgs
let terminal[10] = holdx_vgd
let terminal[11] = holdx_vds
let terminal[12] = lift_vgs
let terminal[13] = lift_vgd
let terminal[14] = lift_vds
let terminal[15] = follow_vgs
let terminal[16] = follow_vgd
let terminal[17] = follow_vds
let terminal[18] = start_vgs
let terminal[19] = start_vgd
let terminal[20] = start_vds
let terminal[21] = preload_vgs
let terminal[22] = preload_vgd
let terminal[23] = preload_vds
let terminal[24] = releasex_vgs
let terminal[25] = releasex_vgd
let terminal[26] = releasex_vds
let terminal[27] = guard_vgs
let terminal[28] = guard_vgd
let terminal[29] = guard_vds
let terminal[30] = discharge_vgs
let terminal[31] = discharge_vgd
let terminal[32] = discharge_vds
let worst_v = vecmax(terminal)
let rating_v = 1.65
let headroom_v = rating_v - worst_v
let supply_v = vecmax(avdd)
print worst_v rating_v headroom_v supply_v

* junctions: n+ nodes below ground, and the pmos sources above their top-plate well
let bottom_min_v = vecmin(bottom)
let x_min_v = vecmin(x)
let top_dip_v = vecmax(avdd - top)
print bottom_min_v x_min_v top_dip_v

* gate timing at the input switches, after p1 crosses half the supply
* The switch is taken as on while its gate is 0.5 V above the input. The high-side turn-on
* and turn-off are those of the cycle that starts near +full scale, the low side near -full scale.
let half = supply_v / 2
let overdrive = gate - vin
let window_high = (time gt 70n) * (time lt 72n)
let window_low = (time gt 150n) * (time lt 152n)
let boost_high_v = mean(overdrive * window_high) / mean(window_high)
let boost_low_v = mean(overdrive * window_low) / mean(window_low)
let gate_high = mean(gate * window_high) / mean(window_high)
let gate_low = mean(gate * window_low) / mean(window_low)
let rise10_high = 0.1 * gate_high
let rise90_high = 0.9 * gate_high
let rise10_low = 0.1 * gate_low
let rise90_low = 0.9 * gate_low
print boost_high_v boost_low_v
meas tran on_high trig v(p1) val=$&half rise=1 td=60n targ overdrive val=0.5 rise=1 td=60n
meas tran on_low trig v(p1) val=$&half rise=1 td=140n targ overdrive val=0.5 rise=1 td=140n
meas tran off_high trig v(p1) val=$&half fall=1 td=60n targ overdrive val=0.5 fall=1 td=70n
meas tran off_low trig v(p1) val=$&half fall=1 td=140n targ overdrive val=0.5 fall=1 td=150n
meas tran rise_high trig gate val=$&rise10_high rise=1 td=60n targ gate val=$&rise90_high rise=1 td=60n
meas tran rise_low trig gate val=$&rise10_low rise=1 td=140n targ gate val=$&rise90_low rise=1 td=140n
meas tran fall_high trig gate val=$&rise90_high fall=1 td=70n targ gate val=$&rise10_high fall=1 td=70n
meas tran fall_low trig gate val=$&rise90_low fall=1 td=150n targ gate val=$&rise10_low fall=1 td=150n

* lag of the sampling network at the mid-scale crossings, source to capacitor
meas tran lag_falling trig v(in_source) val=0.6 fall=1 td=100n targ v(ba) val=0.6 fall=1 td=100n
meas tran lag_rising trig v(in_source) val=0.6 rise=1 td=180n targ v(ba) val=0.6 rise=1 td=180n

let on_high_ps = 1e12 * on_high
let on_low_ps = 1e12 * on_low
let off_high_ps = 1e12 * off_high
let off_low_ps = 1e12 * off_low
let rise_high_ps = 1e12 * rise_high
let rise_low_ps = 1e12 * rise_low
let fall_high_ps = 1e12 * fall_high
let fall_low_ps = 1e12 * fall_low
let lag_falling_ps = 1e12 * lag_falling
let lag_rising_ps = 1e12 * lag_rising
print on_high_ps on_low_ps off_high_ps off_low_ps rise_high_ps rise_low_ps fall_high_ps fall_low_ps
print lag_falling_ps lag_rising_ps
rusage all
.endc
.end
