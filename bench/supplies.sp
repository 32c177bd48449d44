* supplies, references through 5 ohm and the bias current, ramped from zero over 50 ns for runs with uic
vavdd avdd 0 pwl(0 0 50n {vdd})
vrefp refp_source 0 pwl(0 0 50n 0.8)
vrefn refn_source 0 pwl(0 0 50n 0.4)
vvcm vcm_source 0 pwl(0 0 50n 0.6)
rrefp refp_source refp 5
rrefn refn_source refn 5
rvcm vcm_source vcm 5
vibias ibias_supply 0 pwl(0 0 50n {vdd})
iibias ibias_supply ibias 20u

* 25 mhz clock through 50 ohm, with the clk pin's pad, protection and wiring, estimated
vclk clk_source 0 pulse(0 {vdd} 20n 0.2n 0.2n 19.8n 40n)
rclk clk_source clk 50
cpad_clk clk 0 200f
