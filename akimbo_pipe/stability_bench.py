"""Loop gain of each op-amp in each use, by double injection, with Cs trimmed to a feedback factor of 0.5."""

import math
import re
import sys
from dataclasses import dataclass

import numpy as np

from . import ngspice, sources
from .fingers import logical_lines

UNIT_FF = 1.5
BETA = 0.5
LOW_HZ = 20e3

# common-mode steps: a kick through the load onto both outputs, then a charge onto cm_ctrl
KICK_AT_NS = 2.0
KICK_V = 0.1
CONTROL_STEP_AT_NS = 32.0
CONTROL_STEP_UA = 10.0
RECORD_NS = 80.0
SETTLING_BAND = 0.01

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
{extra_include}
{opamp_bias}
{amplifier}

* The switched-capacitor common-mode loop has no dc path, so the bench holds cm_ctrl where the
* refresh banks leave it, at ib plus the output common mode less vcm. The hold goes through an
* inductor, which is open at every frequency measured, because cm_ctrl leaks up to about 20 pa and
* 1 gohm would leave it 17 mv away (tt).
ecm cm_drive 0 value={{v(ib_a)+(v(outp)+v(outn))/2-v(vcm)}}
lcm cm_drive {hold_node} 1meg
* 2.5 fc in 0.3 ns, from a current source so that the ac analyses see no load
icontrol_step 0 {hold_node} dc 0 pwl(0 0 {control_at}n 0 {control_rise}n {control_ua}u {control_fall}n {control_ua}u {control_end}n 0)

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
vkick load_far vtop dc 0 pwl(0 0 {kick_at}n 0 {kick_end}n {kick_v})
xload_p load_far outp cap_cmim w={load_side}u l={load_side}u
xload_n load_far outn cap_cmim w={load_side}u l={load_side}u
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
{analyses}.endc
.end
"""

DIFFERENTIAL = """\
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
"""

# the loop broken between the sense and bank capacitors (cm_sense) and the pull-down gates (cm_gate)
BROKEN_LOOP = """\
alter iprobe_p acmag=0
alter iprobe_n acmag=0
alter vcm_probe acmag=1
ac dec 20 1k 5g
let cm_voltage_loop = -v(cm_sense)/v(cm_gate)
alter vcm_probe acmag=0
alter icm_probe acmag=1
ac dec 20 1k 5g
let cm_into_sense = i(vcm_probe)
let cm_voltage_loop = ac3.cm_voltage_loop
wrdata {name}_cm_loop.txt cm_voltage_loop cm_into_sense
"""

# The 1e6 h hold is a conductance of about 1e-20 s at the first time step, where the kit's models
# went to nan at ff_cold, so the step record runs with 1 h, which is as open over 80 ns.
STEP = """\
alter lcm = 1
tran 10p {record}n 0 0.1n
let cm_output = (v(outp)+v(outn))/2
wrdata {name}_cm_step.txt cm_output
"""

BROKEN_AMPLIFIER = """\
xamp {inputs} outp outn pa pab pb pbb vcm ib_a avdd 0 cm_sense cm_gate {amplifier}
vcm_probe cm_gate cm_sense dc 0 ac 0
icm_probe 0 cm_gate dc 0 ac 0
"""


def side_um(capacitance_ff):
    return math.sqrt(capacitance_ff / UNIT_FF)


def subcircuit(text, name):
    """The lines of subcircuit name, from .subckt to .ends."""
    lines = logical_lines(text)
    start = next((index for index, line in enumerate(lines)
                  if re.match(rf"\.subckt\s+{re.escape(name)}\s", line, re.I)), None)
    if start is None:
        raise ngspice.BenchError(f"no subcircuit {name} in the netlist")
    end = next((index for index in range(start + 1, len(lines))
                if re.match(r"\.ends\b", lines[index], re.I)), None)
    if end is None:
        raise ngspice.BenchError(f"subcircuit {name} has no .ends")
    return lines[start:end + 1]


PULL_DOWNS = ("xpull_p", "xpull_n")


def common_mode_break(text, name):
    """A copy of subcircuit name with the pull-down gates cut from cm_ctrl, or None.

    The copy, name_cm_break, has two more pins: cm_ctrl (the sense and bank capacitors and the refresh
    switches) and cm_gate (the two pull-down gates). Only a netlist that holds the schematic's pull-down
    devices is cut. An extraction renumbers them and puts wiring capacitance on cm_ctrl that belongs to
    neither side alone, so it is not cut."""
    lines = subcircuit(text, name)
    pulls = [line for line in lines[1:] if line.split() and line.split()[0].lower() in PULL_DOWNS]
    if len(pulls) != len(PULL_DOWNS) or any(line.split()[2].lower() != "cm_ctrl" for line in pulls):
        return None
    header = lines[0].split()
    pins = [token for token in header[2:] if "=" not in token]
    parameters = [token for token in header[2:] if "=" in token]
    if "cm_ctrl" in (pin.lower() for pin in pins):
        return None
    copy = [" ".join([".subckt", f"{name}_cm_break"] + pins + ["cm_ctrl", "cm_gate"] + parameters)]
    for line in lines[1:-1]:
        tokens = line.split()
        if tokens and tokens[0].lower() in PULL_DOWNS:
            tokens[2] = "cm_gate"
            line = " ".join(tokens)
        copy.append(line)
    copy.append(f".ends {name}_cm_break")
    return "\n".join(copy) + "\n"


def tian_loop(voltage_loop, current_into_driver):
    """Loop gain from the two injections: the voltage ratio across the series probe, and the share
    of the injected current that flows into the driving side."""
    current_loop = current_into_driver / (1 - current_into_driver)
    return (voltage_loop * current_loop - 1) / (voltage_loop + current_loop + 2)


def loop_figures(frequency, loop, low_hz=LOW_HZ):
    """Gain at low_hz, the first 0 db crossing and the phase margin there, of a negative-feedback
    loop whose gain is positive at low frequency."""
    frequency = np.asarray(frequency, dtype=float)
    loop = np.asarray(loop, dtype=complex)
    if len(frequency) < 2 or not np.all(np.isfinite(loop)) or np.any(np.diff(frequency) <= 0):
        raise ngspice.BenchError("loop record empty, unordered or not finite")
    phase = np.degrees(np.unwrap(np.angle(loop)))
    phase -= 360 * np.round(phase[0] / 360)
    if abs(phase[0]) > 90:
        raise ngspice.BenchError(f"loop phase {phase[0]:.0f} degrees at {frequency[0]:.3g} Hz, "
                                 "so the loop is positive feedback there")
    gain_db = 20 * np.log10(np.abs(loop))
    log_frequency = np.log10(frequency)
    if not frequency[0] <= low_hz <= frequency[-1]:
        raise ngspice.BenchError(f"loop record does not reach {low_hz:.3g} Hz")
    low_db = float(np.interp(np.log10(low_hz), log_frequency, gain_db))
    below = np.nonzero((gain_db[:-1] >= 0) & (gain_db[1:] < 0))[0]
    if gain_db[0] < 0 or len(below) == 0:
        raise ngspice.BenchError("loop gain does not cross 0 db downwards in the record")
    index = below[0]
    share = gain_db[index] / (gain_db[index] - gain_db[index + 1])
    crossover_hz = 10 ** (log_frequency[index] + share * (log_frequency[index + 1] - log_frequency[index]))
    crossing_phase = phase[index] + share * (phase[index + 1] - phase[index])
    return {"gain_db": low_db, "crossover_mhz": crossover_hz / 1e6, "pm_deg": 180.0 + crossing_phase}


def window(time, value, start, end):
    """The record from start to end, checked."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if len(time) < 3 or len(time) != len(value) or not np.all(np.isfinite(value)) \
            or np.any(np.diff(time) <= 0) or not time[0] < start < end \
            or end - time[-1] > 1e-6 * (end - start):
        raise ngspice.BenchError("step record empty, unordered or not spanning its steps")
    level = float(np.interp(start, time, value))
    inside = (time >= start) & (time <= end)
    return time[inside], value[inside] - level


def settling(time, excess, band, start):
    """Time from start until excess stays within band, interpolated between samples."""
    outside = np.nonzero(np.abs(excess) > band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last >= len(excess) - 1 or time[-1] - time[last] < 0.1 * (time[-1] - start):
        raise ngspice.BenchError("the output has not settled by the end of its window")
    first, second = abs(excess[last]), abs(excess[last + 1])
    share = (first - band) / (first - second)
    return time[last] + share * (time[last + 1] - time[last]) - start


def kick_figures(time, value, start, end, band=SETTLING_BAND):
    """Overshoot (percent of the kick) and settling time of the return from a kick at start.

    The kick is the largest excursion from the level before it. Overshoot is the largest swing past
    that level the other way, and the output has settled once it stays within band of the kick."""
    time, excursion = window(time, value, start, end)
    kick = excursion[np.argmax(np.abs(excursion))]
    if kick == 0:
        raise ngspice.BenchError("no kick in the step record")
    overshoot = max(0.0, float(np.max(-excursion / kick))) * 100
    return {"overshoot_pct": overshoot,
            "settling_ns": settling(time, excursion, band * abs(kick), start) * 1e9}


def step_figures(time, value, start, end, band=SETTLING_BAND):
    """Overshoot (percent of the change) and settling time of a step at start to the level at end.

    A first swing the wrong way, where the step couples straight through, is not overshoot."""
    time, excursion = window(time, value, start, end)
    change = excursion[-1]
    if change == 0:
        raise ngspice.BenchError("no step in the step record")
    overshoot = max(0.0, float(np.max(excursion / change)) - 1) * 100
    return {"overshoot_pct": overshoot,
            "settling_ns": settling(time, excursion - change, band * abs(change), start) * 1e9}


def read_columns(path, count):
    """Columns of a wrdata file: each vector's x and value pairs, complex ones as real and imaginary."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ngspice.BenchError(f"{path}: {error}") from error
    if data.shape[1] != count or data.shape[0] < 2:
        raise ngspice.BenchError(f"{path}: {data.shape[1]} columns, {count} expected")
    return data


def amplifier_name(use):
    return "opamp_a" if use.name.startswith("a_") else "opamp"


def run_use(env, use, sampling_ff, bank, common_mode=False):
    inputs = "sum_p sum_n idle_p idle_n" if use.phase == "a" else "idle_p idle_n sum_p sum_n"
    name = amplifier_name(use)
    parameters = "" if name == "opamp_a" else f" scale={use.scale}"
    # the model bench reads the differential loop alone and cuts nothing
    broken = env.get("broken", set())
    cut = name in broken
    if cut:
        instance = BROKEN_AMPLIFIER.format(inputs=inputs, amplifier=f"{name}_cm_break{parameters}")
        hold_node = "cm_sense"
    else:
        instance = f"xamp {inputs} outp outn pa pab pb pbb vcm ib_a avdd 0 {name}{parameters}\n"
        hold_node = "xamp.cm_ctrl"
    analyses = DIFFERENTIAL.format(low=LOW_HZ)
    if common_mode:
        analyses += BROKEN_LOOP.format(name=use.name) if cut else ""
        analyses += STEP.format(name=use.name, record=RECORD_NS)
    deck = env["dir"] / f"{use.name}.sp"
    deck.write_text(DECK.format(
        name=use.name, header=env["header"], netlist=env["netlist"],
        extra_include=f".include {env['dir'] / 'cm_break.spice'}\n" if broken else "",
        opamp_bias=sources.opamp_bias(env["vdd"], use.phase, bank), amplifier=instance,
        hold_node=hold_node, feedback_side=side_um(use.feedback_ff),
        sampling_side=side_um(sampling_ff), load_side=side_um(use.load_ff),
        kick_at=KICK_AT_NS, kick_end=KICK_AT_NS + 0.05, kick_v=KICK_V,
        control_at=CONTROL_STEP_AT_NS, control_rise=CONTROL_STEP_AT_NS + 0.05,
        control_fall=CONTROL_STEP_AT_NS + 0.25, control_end=CONTROL_STEP_AT_NS + 0.3,
        control_ua=CONTROL_STEP_UA, analyses=analyses))
    values = ngspice.run(deck, env["dir"] / f"{use.name}.log",
                         expect=["loop_low_db", "beta_low", "crossover_hz", "phase_at_crossover",
                                 "beta_crossover", "output_common_mode"])
    if abs(values["output_common_mode"] - 0.6) > 0.1:
        raise ngspice.BenchError(f"{use.name}: output common mode {values['output_common_mode']:.3f} V, "
                                 "so the common-mode hold does not reach the op-amp")
    return values


def measure(env, use, bank, common_mode=False):
    """Trim Cs until the feedback factor at the loop's crossover is 0.5, then read the loop.

    The op-amp's input capacitance grows at low frequency, where the fold nodes see the first stage's
    high impedance, so the feedback factor is trimmed where the phase margin is read, and the dc gain
    is the loop gain over the feedback factor both taken at the low frequency."""
    sampling_ff = use.feedback_ff
    for attempt in range(4):
        # the first guess of Cs is never within the tolerance, so the common-mode analyses start with
        # the second run
        values = run_use(env, use, sampling_ff, bank, common_mode=common_mode and attempt > 0)
        beta = values["beta_crossover"]
        if abs(beta - BETA) < 0.003:
            break
        # 1/beta = (cf + cs + cin) / cf
        sampling_ff = sampling_ff + use.feedback_ff * (1 / BETA - 1 / beta)
        if sampling_ff <= 0:
            raise ngspice.BenchError(f"{use.name}: input capacitance exceeds the feedback capacitor")
    else:
        raise ngspice.BenchError(f"{use.name}: feedback factor {beta:.3f} after trimming")
    if common_mode and attempt == 0:
        values = run_use(env, use, sampling_ff, bank, common_mode=True)
    phase = values["phase_at_crossover"]
    margin = 180.0 + phase if phase < 0 else phase - 180.0 if phase > 180 else 180.0 - abs(phase)
    result = {
        "gain_db": values["loop_low_db"] - 20 * math.log10(values["beta_low"]),
        "pm_deg": margin,
        "beta": beta,
        "beta_low": values["beta_low"],
        "crossover_mhz": values["crossover_hz"] / 1e6,
        "sampling_ff": sampling_ff,
    }
    result["output_cm_v"] = values["output_common_mode"]
    if common_mode:
        result.update(common_mode_figures(env, use))
    return result


def common_mode_figures(env, use):
    """The common-mode loop from the files of the last run: broken at cm_ctrl where the netlist could
    be cut, and the two steps in every case."""
    result = {"cm_broken": float(amplifier_name(use) in env["broken"])}
    if amplifier_name(use) in env["broken"]:
        data = read_columns(env["dir"] / f"{use.name}_cm_loop.txt", 6)
        loop = tian_loop(data[:, 1] + 1j * data[:, 2], data[:, 4] + 1j * data[:, 5])
        figures = loop_figures(data[:, 0], loop)
        result.update({f"cm_{key}": value for key, value in figures.items()})
    data = read_columns(env["dir"] / f"{use.name}_cm_step.txt", 2)
    kick = kick_figures(data[:, 0], data[:, 1], KICK_AT_NS * 1e-9, CONTROL_STEP_AT_NS * 1e-9)
    result.update({f"cm_{key}": value for key, value in kick.items()})
    step = step_figures(data[:, 0], data[:, 1], CONTROL_STEP_AT_NS * 1e-9, RECORD_NS * 1e-9)
    result.update({f"cm_ctrl_step_{key}": value for key, value in step.items()})
    return result


def cut_amplifiers(env, uses):
    """Write the cut copies of every op-amp that the netlist lets the bench cut, and name them."""
    text = env["netlist"].read_text(errors="replace")
    copies = {}
    for name in sorted({amplifier_name(use) for use in uses}):
        copy = common_mode_break(text, name)
        if copy:
            copies[name] = copy
    if copies:
        (env["dir"] / "cm_break.spice").write_text("".join(copies.values()))
    return set(copies)


def report(env, uses, bank):
    env["broken"] = cut_amplifiers(env, uses)
    results = {use.name: measure(env, use, bank, common_mode=True) for use in uses}
    for use in uses:
        if amplifier_name(use) in env["broken"]:
            print(f"{use.name}: common-mode loop broken at cm_ctrl, and stepped at the output and at cm_ctrl")
        else:
            print(f"{use.name}: common-mode loop stepped at the output and at cm_ctrl only, as "
                  f"{amplifier_name(use)} in this netlist has no pull-down gates to cut from cm_ctrl")
    for name, result in results.items():
        for key, value in result.items():
            print(f"{name}_{key} = {value:.3f}")
    opamp_a = [results[name] for name in results if name.startswith("a_")]
    backend = [results[name] for name in results if not name.startswith("a_")]
    print(f"gain_db = {min(r['gain_db'] for r in opamp_a):.2f}")
    print(f"pm_deg = {min(r['pm_deg'] for r in opamp_a):.2f}")
    if backend:
        print(f"backend_pm_deg = {min(r['pm_deg'] for r in backend):.2f}")
    broken = [r for r in results.values() if "cm_pm_deg" in r]
    if broken:
        print(f"cm_pm_deg = {min(r['cm_pm_deg'] for r in broken):.2f}")
    for key in ("cm_overshoot_pct", "cm_settling_ns", "cm_ctrl_step_overshoot_pct", "cm_ctrl_step_settling_ns"):
        print(f"{key} = {max(r[key] for r in results.values()):.2f}")


if __name__ == "__main__":
    # --opamp-a: op-amp a alone and fed by the bench, for its own drawn cell
    alone = "--opamp-a" in sys.argv[1:]
    chosen = [use for use in USES if use.name.startswith("a_")] if alone else USES
    sys.exit(ngspice.run_bench("stability", lambda env: report(env, chosen, not alone)))
