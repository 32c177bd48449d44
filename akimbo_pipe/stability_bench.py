"""Loop gain of each op-amp in each use, by double injection, with Cs trimmed to a feedback factor of 0.5."""

import math
import sys
from dataclasses import dataclass

from . import ngspice, sources

UNIT_FF = 1.5
BETA = 0.5
LOW_HZ = 20e3

@dataclass
class Use:
    name: str
    scale: float
    phase: str
    feedback_ff: float
    load_ff: float


# feedback capacitor per side and the next stage's sampling load per side
USES = [
    Use("a_stage1", 1.0, "a", 250.0, 250.0),
    Use("a_stage2", 1.0, "b", 125.0, 200.0),
    Use("b_stage3", 0.6, "a", 100.0, 200.0),
    Use("b_stage4", 0.6, "b", 100.0, 200.0),
    Use("c_stage5", 0.6, "a", 100.0, 200.0),
    Use("c_stage6", 0.6, "b", 100.0, 30.0),
]

DECK = """\
* akimbo-pipe loop gain, {name}
.include {header}
.include {netlist}

{opamp_bias}
xamp {inputs} outp outn pa pab pb pbb vcm ib_a avdd 0 {amplifier}

* the switched-capacitor common-mode loop has no dc path, so a bench loop isolated by
* 1 gohm holds the operating point and is open at the frequencies measured
ecm cm_drive 0 value={{v(ib_a)+100*((v(outp)+v(outn))/2-0.6)}}
rcm cm_drive xamp.cm_ctrl 1g

* probes between the output and the feedback capacitor
vprobe_p feed_p outp dc 0 ac 0
iprobe_p 0 feed_p dc 0 ac 0
vprobe_n feed_n outn dc 0 ac 0
iprobe_n 0 feed_n dc 0 ac 0

* flip-around network, dac level at ac ground, summing nodes held at vtop for dc
xcf_p sum_p feed_p cap_cmim w={feedback_side}u l={feedback_side}u
xcf_n sum_n feed_n cap_cmim w={feedback_side}u l={feedback_side}u
xcs_p sum_p vcm cap_cmim w={sampling_side}u l={sampling_side}u
xcs_n sum_n vcm cap_cmim w={sampling_side}u l={sampling_side}u
rsum_p sum_p vtop 1g
rsum_n sum_n vtop 1g
xload_p vtop outp cap_cmim w={load_side}u l={load_side}u
xload_n vtop outn cap_cmim w={load_side}u l={load_side}u
xidle_p idle_p vtop cap_cmim w={feedback_side}u l={feedback_side}u
xidle_n idle_n vtop cap_cmim w={feedback_side}u l={feedback_side}u
* the idle inputs float behind open switches, and without a dc path the operating point fails
* and ngspice goes on from a transient one
ridle_p idle_p vtop 1g
ridle_n idle_n vtop 1g

.control
op
let output_common_mode = (v(outp)+v(outn))/2
print output_common_mode
alter vprobe_p acmag=1
alter vprobe_n acmag=-1
ac dec 20 1k 5g
let voltage_loop = -(v(outp)-v(outn))/(v(feed_p)-v(feed_n))
let beta = (v(sum_p)-v(sum_n))/(v(feed_p)-v(feed_n))
alter vprobe_p acmag=0
alter vprobe_n acmag=0
alter iprobe_p acmag=1
alter iprobe_n acmag=-1
ac dec 20 1k 5g
let into_amplifier = (i(vprobe_p)-i(vprobe_n))/2
let current_loop = into_amplifier/(1-into_amplifier)
let loop = (ac1.voltage_loop*current_loop-1)/(ac1.voltage_loop+current_loop+2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
let beta_mag = mag(ac1.beta)
meas ac loop_low_db find loop_db at={low}
meas ac beta_low find beta_mag at={low}
meas ac crossover_hz when loop_db=0
meas ac phase_at_crossover find loop_phase when loop_db=0
meas ac beta_crossover find beta_mag when loop_db=0
.endc
.end
"""


def side_um(capacitance_ff):
    return math.sqrt(capacitance_ff / UNIT_FF)


def run_use(env, use, sampling_ff, bank):
    inputs = "sum_p sum_n idle_p idle_n" if use.phase == "a" else "idle_p idle_n sum_p sum_n"
    deck = env["dir"] / f"{use.name}.sp"
    deck.write_text(DECK.format(
        name=use.name, header=env["header"], netlist=env["netlist"], inputs=inputs,
        opamp_bias=sources.opamp_bias(env["vdd"], use.phase, bank),
        amplifier="opamp_a" if use.name.startswith("a_") else f"opamp scale={use.scale}",
        feedback_side=side_um(use.feedback_ff), sampling_side=side_um(sampling_ff),
        load_side=side_um(use.load_ff), low=LOW_HZ))
    values = ngspice.run(deck, env["dir"] / f"{use.name}.log",
                         expect=["loop_low_db", "beta_low", "crossover_hz", "phase_at_crossover",
                                 "beta_crossover", "output_common_mode"])
    if abs(values["output_common_mode"] - 0.6) > 0.1:
        raise ngspice.BenchError(f"{use.name}: output common mode {values['output_common_mode']:.3f} V, "
                                 "so the common-mode hold does not reach the op-amp")
    return values


def measure(env, use, bank):
    """Trim Cs until the feedback factor at the loop's crossover is 0.5, then read the loop.

    The op-amp's input capacitance grows at low frequency, where the fold nodes see the first stage's
    high impedance, so the feedback factor is trimmed where the phase margin is read, and the dc gain
    is the loop gain over the feedback factor both taken at the low frequency."""
    sampling_ff = use.feedback_ff
    for _ in range(4):
        values = run_use(env, use, sampling_ff, bank)
        beta = values["beta_crossover"]
        if abs(beta - BETA) < 0.003:
            break
        # 1/beta = (cf + cs + cin) / cf
        sampling_ff = sampling_ff + use.feedback_ff * (1 / BETA - 1 / beta)
        if sampling_ff <= 0:
            raise ngspice.BenchError(f"{use.name}: input capacitance exceeds the feedback capacitor")
    else:
        raise ngspice.BenchError(f"{use.name}: feedback factor {beta:.3f} after trimming")
    phase = values["phase_at_crossover"]
    margin = 180.0 + phase if phase < 0 else phase - 180.0 if phase > 180 else 180.0 - abs(phase)
    return {
        "gain_db": values["loop_low_db"] - 20 * math.log10(values["beta_low"]),
        "pm_deg": margin,
        "beta": beta,
        "beta_low": values["beta_low"],
        "crossover_mhz": values["crossover_hz"] / 1e6,
        "sampling_ff": sampling_ff,
    }


def report(env, uses, bank):
    results = {use.name: measure(env, use, bank) for use in uses}
    for name, result in results.items():
        for key, value in result.items():
            print(f"{name}_{key} = {value:.3f}")
    opamp_a = [results[name] for name in results if name.startswith("a_")]
    backend = [results[name] for name in results if not name.startswith("a_")]
    print(f"gain_db = {min(r['gain_db'] for r in opamp_a):.2f}")
    print(f"pm_deg = {min(r['pm_deg'] for r in opamp_a):.2f}")
    if backend:
        print(f"backend_pm_deg = {min(r['pm_deg'] for r in backend):.2f}")


if __name__ == "__main__":
    # --opamp-a: op-amp a alone and fed by the bench, for its own drawn cell
    alone = "--opamp-a" in sys.argv[1:]
    chosen = [use for use in USES if use.name.startswith("a_")] if alone else USES
    sys.exit(ngspice.run_bench("stability", lambda env: report(env, chosen, not alone)))
