"""Input-referred thermal noise, estimated from .noise runs of the sampling paths and op-amp a.

ngspice has no periodic noise analysis, so each path is analysed in its own static state and the
sampled noise is taken as the output noise integrated over the band. The band starts at 1 MHz, which
leaves out flicker noise."""

import math
import sys

from . import ngspice, sources, views

BAND = "dec 20 1meg 100g"
BOLTZMANN = 1.380649e-23

SAMPLING = """\
* akimbo-pipe noise, {name} sampling path in its track state
.include {header}
.include {netlist}

vavdd avdd 0 {vdd}
vin source 0 dc 0.6 ac 1
vgate gate 0 {gate}
vtop vtop 0 0.3
vtopgate topgate 0 {vdd}

* source resistance and switches of each side, as in the stage
rsp source inp {source_ohm}
rsn source inn {source_ohm}
xswp inp gate bottom_p 0 sg13_lv_nmos w={switch}u l=0.13u
xswn inn gate bottom_n 0 sg13_lv_nmos w={switch}u l=0.13u
xcp top_p bottom_p cap_cmim w={side}u l={side}u
xcn top_n bottom_n cap_cmim w={side}u l={side}u
{top_switches}

* the charge that the top-plate switches freeze: the differential voltage across the capacitors
esampled sampled 0 vol='v(top_p)-v(bottom_p)-v(top_n)+v(bottom_n)'

.control
noise v(sampled) vin {band}
setplot noise2
print onoise_total
ac lin 1 1meg 1meg
let capacitance_side = mag(i(vin))/(4*pi*1e6)
print capacitance_side
.endc
.end
"""

STAGE1_SAMPLING = """\
* akimbo-pipe noise, stage 1 sampling in its track state
.include {header}
.include {netlist}

vavdd avdd 0 {vdd}
vhigh high 0 {vdd}
vin source 0 dc 0.6 ac 1
vvcm vcm 0 0.6
vrefp refp 0 0.8
vrefn refn 0 0.4
vvtop vtop 0 0.3
iib_p1 avdd ib_p1 10u
iib_p2 avdd ib_p2 10u
rsp source inp {source_ohm}
rsn source inn {source_ohm}

* op-amp a unbiased: in p1 it serves stage 2, whose loop the deck leaves out
xstage1 inp inn vcm refp refn vtop vtop vtop vcm vcm high 0 high 0 high 0 high
+ 0 0 0 0 0 ib_p1 ib_p2 dh dl avdd 0 stage1

* boosted gates held at the level that the bootstrap capacitors give while tracking, which no
* operating point has
vboostp {gatep} 0 {gate}
vboostn {gaten} 0 {gate}

* the charge that the top-plate switches freeze, over the side's four units
esampled sampled 0 vol='{sampled}'

.control
noise v(sampled) vin {band}
setplot noise2
print onoise_total
.endc
.end
"""

AMPLIFIER = """\
* akimbo-pipe noise, op-amp a amplifying stage 1, dac code forced to half a on refp
.include {header}
.include {netlist}

{opamp_bias}vdummy dummy 0 dc 0 ac 1
vhigh high 0 {vdd}

xstage1 vcm vcm vcm refp refn vtop idle_p idle_n outp outn pb pbb pb pbb 0 pa pab
+ 0 high 0 high ib_a ib_p1 ib_p2 dh dl avdd 0 stage1

* dc point only: the bench loops are noiseless and open above a few hertz
ecm cm_drive 0 value={{v(ib_a)+100*((v(outp)+v(outn))/2-0.6)}}
rcm cm_drive {cm_ctrl} 1g noisy=0
rsum_p xstage1.sum1p vtop 1g noisy=0
rsum_n xstage1.sum1n vtop 1g noisy=0

* stage-2 sampling load, and the idle inputs
xload_p vtop outp cap_cmim w=12.91u l=12.91u
xload_n vtop outn cap_cmim w=12.91u l=12.91u
xidle_p idle_p vtop cap_cmim w=12.91u l=12.91u
xidle_n idle_n vtop cap_cmim w=12.91u l=12.91u
ridle_p idle_p vtop 1g noisy=0
ridle_n idle_n vtop 1g noisy=0
rdummy dummy 0 1k noisy=0

.control
op
let output_common_mode = (v(outp)+v(outn))/2
let dac_enable = v(xstage1.enap)
print output_common_mode dac_enable
noise v(outp, outn) vdummy {band}
setplot noise2
print onoise_total
.endc
.end
"""


def integrated(env, name, text, expect=("onoise_total",)):
    deck = env["dir"] / f"{name}.sp"
    deck.write_text(text)
    return ngspice.run(deck, env["dir"] / f"{name}.log", expect=list(expect))


def sampling_path(env, name, capacitance_ff, switch_um, source_ohm, top_differential_um=0.0,
                  top_common_um=0.0):
    """With no top-plate switches the top plates sit on vtop, a lone switch and capacitor a side."""
    side = math.sqrt(capacitance_ff / 1.5)
    if top_common_um:
        top = [f"xtop_p top_p topgate vtop 0 sg13_lv_nmos w={top_common_um}u l=0.13u",
               f"xtop_n top_n topgate vtop 0 sg13_lv_nmos w={top_common_um}u l=0.13u"]
    else:
        top = ["vtie_p top_p vtop 0", "vtie_n top_n vtop 0"]
    if top_differential_um:
        top.append(f"xtop_differential top_p topgate top_n 0 sg13_lv_nmos w={top_differential_um}u l=0.13u")
    values = integrated(env, name, SAMPLING.format(
        name=name, header=env["header"], netlist=env["netlist"], vdd=env["vdd"],
        gate=0.6 + env["vdd"], source_ohm=source_ohm, switch=switch_um, side=side,
        top_switches="\n".join(top), band=BAND))
    return values["onoise_total"], values.get("capacitance_side")


def stage1_sampling(env, source_ohm=100.0):
    """Stage 1 from the netlist handed over, tracking behind the source resistance."""
    text = env["netlist"].read_text()

    def node(path):
        return views.inner(text, "stage1", "xstage1", path)

    sides = []
    for side in "pn":
        bottoms = f"v({node(f'xsampler.ba{side}')})+v({node(f'xsampler.bb{side}')})+2*v({node(f'xsampler.bf{side}')})"
        sides.append(f"v(xstage1.sum1{side})-({bottoms})/4")
    values = integrated(env, "stage1_sampling", STAGE1_SAMPLING.format(
        header=env["header"], netlist=env["netlist"], vdd=env["vdd"], source_ohm=source_ohm,
        gatep=node("xsampler.gatep"), gaten=node("xsampler.gaten"), gate=0.6 + env["vdd"],
        sampled=f"{sides[0]}-({sides[1]})", band=BAND))
    return values["onoise_total"]


def amplifier_noise(env):
    """Op-amp a in stage 1's closed loop; a hold that misses the common-mode node leaves the output
    far from vcm, and a dac left open changes the loop."""
    text = env["netlist"].read_text()
    values = integrated(env, "opamp_a", AMPLIFIER.format(
        header=env["header"], netlist=env["netlist"], vdd=env["vdd"],
        opamp_bias=sources.opamp_bias(env["vdd"], "a"),
        cm_ctrl=views.inner(text, "stage1", "xstage1", "xopa.cm_ctrl"), band=BAND),
        expect=("onoise_total", "output_common_mode", "dac_enable"))
    if abs(values["output_common_mode"] - 0.6) > 0.05:
        raise ngspice.BenchError(f"op-amp a output common mode {values['output_common_mode']:.3f} V, "
                                 "so the bench's common-mode hold does not reach the op-amp")
    if values["dac_enable"] < 0.9 * env["vdd"]:
        raise ngspice.BenchError(f"stage 1's dac enable sits at {values['dac_enable']:.3f} V, so its "
                                 "sampling capacitors are out of the loop")
    return values["onoise_total"]


def ktc_mv(capacitance, temp_c):
    return math.sqrt(2 * BOLTZMANN * (temp_c + 273.15) / capacitance) * 1e3


def report(env):
    # known answer: a lone switch and 500 ff a side reads 2kT/C, differential, with C the
    # capacitance of each bottom-plate node at the corner, junctions included
    lone, capacitance = sampling_path(env, "lone_switch", 500.0, 32.0, 100.0)
    lone *= 1e3
    expected = ktc_mv(capacitance, env["temp"])
    print(f"lone_switch_mv = {lone:.4f}")
    print(f"lone_switch_ktc_mv = {expected:.4f}")
    print(f"lone_switch_capacitance_ff = {capacitance * 1e15:.2f}")
    if abs(lone / expected - 1) > 0.05:
        raise ngspice.BenchError(f"a lone switch reads {lone:.4f} mV against kT/C of {expected:.4f} mV")

    stage1 = stage1_sampling(env)
    # stage 2: 250 ff a side driven by op-amp a, whose output resistance is small
    stage2 = sampling_path(env, "stage2_sampling", 250.0, 3.0, 10.0, 0.0, 1.0)[0] / 2
    amplifier = amplifier_noise(env) / 2
    total = math.sqrt(stage1 ** 2 + stage2 ** 2 + amplifier ** 2)
    print(f"stage1_sampling_mv = {stage1 * 1e3:.4f}")
    print(f"stage2_sampling_mv = {stage2 * 1e3:.4f}")
    print(f"opamp_a_mv = {amplifier * 1e3:.4f}")
    print(f"input_mv = {total * 1e3:.4f}")


if __name__ == "__main__":
    sys.exit(ngspice.run_bench("noise", report))
