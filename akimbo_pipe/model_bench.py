"""Block characterisation at the corner, then the behavioural model with adc_logic in Icarus."""

import math
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

from . import ngspice, stability_bench
from .sinefit import read_codes
from .spectrum import analyse

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["model/adc_model.sv", "rtl/adc_logic.sv", "bench/model_tb.sv"]

PERIOD_NS = 40.0
VREF = 0.4
CAL_LOG2 = 7
CAL_WAIT = 16
SAMPLES = 4096
CYCLES = 1949
AMPLITUDE_DBFS = -1.0
PHASE_RAD = 0.3
W1_CASE_TARGET = 63.3
UNIT_FF = 1.5

# taken as given, not simulated here: the amplification window and op-amp a's comparator budget
# from the timing and error budgets, and a plain latch's random offset
FIXED = {
    "vref_v": VREF,
    "amplify_ns": 18.0,
    "cap_sigma_pct_um": 1.0,
    "cap_density_ff_um2": UNIT_FF,
    "stage1_offset_sigma_v": 0.010 / 3,
    "latch_offset_sigma_v": 0.010,
    "noise_rms_v": 0.4e-3,
    "mismatch_seed": 1,
    "offset_seed": 2,
    "noise_seed": 3,
}

USES = {1: "a_stage1", 2: "a_stage2", 3: "b_stage3", 4: "b_stage4", 5: "c_stage5", 6: "c_stage6"}

CAPACITOR_DECK = """\
* akimbo-pipe model bench, capacitor network of each stage
.include {header}
.include {netlist}

vavdd avdd 0 {vdd}
vhigh high 0 {vdd}
vrefp refp 0 0.8
vrefn refn 0 0.4
vin_cm in_cm 0 0.6
vvtop vtop 0 0.3
vvtp vtp 0 0.65
vvtn vtn 0 0.55

* stage 1 whole, with its dac code forced: half a on refp (half b on refn in the dac_b run),
* feedback to the output, amplifying
vrefp1 refp1 0 0.8
vrefn1 refn1 0 0.4
vfsel1 fsel1 0 0
vfpol1 fpol1 0 {vdd}
vsum1 xstage1.sum1p 0 0.3
vsum1n xstage1.sum1n 0 0.3
vidle1 idle1 0 0.3
vidle1n idle1n 0 0.3
vout1 out1 0 0.6
vout1n out1n 0 0.6
iib_a1 avdd ib_a1 10u
iib_p1 avdd ib_p1 10u
iib_p2 avdd ib_p2 10u
xstage1 in_cm in_cm in_cm refp1 refn1 vtop idle1 idle1n out1 out1n 0 high 0 high 0 high 0 0
+ high fsel1 fpol1 ib_a1 ib_p1 ib_p2 dh1 dl1 avdd 0 stage1

* op-amp a alone in stage 1's state
* Its current is taken from stage 1's, because the stability bench gives the op-amp's own input.
vsum0 sum0 0 0.3
vsum0n sum0n 0 0.3
vidle0 idle0 0 0.3
vidle0n idle0n 0 0.3
vout0 out0 0 0.6
vout0n out0n 0 0.6
iib_a0 avdd ib_a0 10u
xopamp0 sum0 sum0n idle0 idle0n out0 out0n high 0 0 high in_cm ib_a0 avdd 0 opamp_a
{stages}
* At ss_cold the whole stage 1's operating point failed every stepping and turned to NaN; a 1 Tohm
* shunt on each node lets gmin stepping finish, and being real it adds nothing to the imaginary
* currents read here (the tt figures moved by under 1e-8 of themselves).
.options rshunt=1e12
.control
{runs}
rusage all
.endc
.end
"""

STAGE = """\
* stage {k}: dac at mid-rail from its own source, amplifying
vmid{k} mid{k} 0 0.6
vsum{k} sum{k} 0 0.3
vsum{k}n sum{k}n 0 0.3
vout{k} out{k} 0 0.6
vout{k}n out{k}n 0 0.6
vdh{k} dh{k} 0 0
vdl{k} dl{k} 0 {vdd}
xstage{k} in_cm in_cm sum{k} sum{k}n out{k} out{k}n 0 high 0 high high 0 0 refp refn mid{k} vtop vtp vtn
+ dh{k} dl{k} avdd 0 stage unit={unit}
"""

# each run drives one source of every stage and reads the current into the held summing node
DRIVES = {
    "dac_a": {1: "vrefp1", **{k: f"vmid{k}" for k in range(2, 7)}},
    "dac_b": {1: "vrefn1"},
    "feedback": {k: f"vout{k}" for k in range(1, 7)},
    "total": {k: f"vsum{k}" for k in range(1, 7)},
}
# stage 1's forced code in each run (fsel, fpol): half a plus, or half b minus
STAGE1_CODES = {"dac_a": (0, 1), "dac_b": (1, 0), "feedback": (0, 1), "total": (0, 1)}
OPAMP_ALONE = {"feedback": "vout0", "total": "vsum0"}
FREQUENCY_HZ = 1e6

LATCH_DECK = """\
* akimbo-pipe model bench, latch thresholds by a slow triangle through each
.include {header}
.include {netlist}
* the trapezoidal method stopped with a time step too small in a regeneration
.options method=gear reltol=1e-4

vavdd avdd 0 {vdd}
vclk clk 0 pulse(0 {vdd} {first_ns}n 0.2n 0.2n 19.8n {period}n)
{latches}
.control
tran 0.1n {stop}n 0 0.5n
{measures}
rusage all
.endc
.end
"""

LATCH = """\
* threshold {threshold} v
vthp_{name} thp_{name} 0 {thp}
vthn_{name} thn_{name} 0 {thn}
binp_{name} inp_{name} 0 v=0.6+v(ramp_{name})/2
binn_{name} inn_{name} 0 v=0.6-v(ramp_{name})/2
vramp_{name} ramp_{name} 0 pwl(0 {low} {top_ns}n {high} {stop}n {low})
xlatch_{name} inp_{name} inn_{name} thp_{name} thn_{name} clk out_{name} outb_{name} seta_{name} setb_{name} avdd 0 latch
"""

# (name, parameter, threshold, thp, thn): the latch at +vref/4, at -vref/4, and the flash's lowest
LATCHES = [("upper", "offset_upper_v", 0.1, 0.65, 0.55),
           ("lower", "offset_lower_v", -0.1, 0.55, 0.65),
           ("flash", "offset_flash_v", -0.3, 0.45, 0.75)]
LATCH_SPAN_V = 0.004
LATCH_STROBES = 16
FIRST_STROBE_NS = 20.0


def stage_units(adc_netlist: Path):
    """The capacitor unit of each back-end stage as instantiated in the converter's top level."""
    text = re.sub(r"\n\+", " ", adc_netlist.read_text())
    units = {}
    for match in re.finditer(r"^xstage([2-6])\s.*\bstage\s+unit=(\S+)", text, re.M):
        units[int(match.group(1))] = match.group(2)
    if sorted(units) != [2, 3, 4, 5, 6]:
        raise ngspice.BenchError(f"stages found in {adc_netlist}: {sorted(units)}")
    return units


def capacitors(env):
    """Cs and Cf of each stage as drawn, and the rest of its summing node, by ac current at 1 MHz.

    Stage 1 comes whole from the netlist handed over, so an extraction brings its own wiring. The rest
    of its summing node leaves out op-amp a's own input, which opamps() adds."""
    folder = env["dir"]
    units = stage_units(ROOT / "spice/adc.sp")
    stages = "\n".join(STAGE.format(k=k, unit=units[k], vdd=env["vdd"]) for k in range(2, 7))
    runs = []
    for run, drives in DRIVES.items():
        select, polarity = STAGE1_CODES[run]
        lines = [f"alter vfsel1 dc={select * env['vdd']}", f"alter vfpol1 dc={polarity * env['vdd']}"]
        sources = [*drives.values(), *([OPAMP_ALONE[run]] if run in OPAMP_ALONE else [])]
        lines += [f"alter {source} acmag=1" for source in sources]
        lines.append(f"ac lin 1 {FREQUENCY_HZ} {FREQUENCY_HZ}")
        for k, source in drives.items():
            current = f"imag(i(vsum{k}))"
            if k == 1 and run in OPAMP_ALONE:
                current = f"(imag(i(vsum1)) - imag(i(vsum0)))"
            lines.append(f"let {run}_{k} = abs({current}) / (2 * pi * {FREQUENCY_HZ}) * 1e15")
            lines.append(f"print {run}_{k}")
        lines += [f"alter {source} acmag=0" for source in sources]
        runs.append("\n".join(lines))
    deck = folder / "capacitors.sp"
    deck.write_text(CAPACITOR_DECK.format(header=env["header"], netlist=env["netlist"], vdd=env["vdd"],
                                          stages=stages, runs="\n".join(runs)))
    expect = [f"{run}_{k}" for run, drives in DRIVES.items() for k in drives]
    values = ngspice.run(deck, folder / "capacitors.log", expect=expect)

    result = {}
    for k in range(1, 7):
        sampling = values[f"dac_a_{k}"] + (values["dac_b_1"] if k == 1 else 0.0)
        feedback = values[f"feedback_{k}"]
        other = values[f"total_{k}"] - sampling - feedback
        if min(sampling, feedback) <= 0 or other < -1.0:
            raise ngspice.BenchError(f"stage {k}: capacitances {sampling:.2f}, {feedback:.2f}, "
                                     f"{other:.2f} fF make no sense")
        result[k] = {"cs": sampling, "cf": feedback, "other": max(other, 0.0)}
    result[1]["cs_a"] = values["dac_a_1"]
    result[1]["cs_b"] = values["dac_b_1"]
    return result


def latch_offsets(env):
    """Each latch's threshold shift, the middle of its rising and falling decision changes."""
    folder = env["dir"]
    top_ns = FIRST_STROBE_NS + LATCH_STROBES * PERIOD_NS
    stop_ns = 2 * top_ns
    latches, measures = [], []
    for name, _, threshold, thp, thn in LATCHES:
        latches.append(LATCH.format(name=name, threshold=threshold, thp=thp, thn=thn,
                                    low=threshold - LATCH_SPAN_V / 2, high=threshold + LATCH_SPAN_V / 2,
                                    top_ns=top_ns, stop=stop_ns))
        half = env["vdd"] / 2
        measures.append(f"meas tran up_{name} when v(out_{name})={half} rise=1 "
                        f"from={FIRST_STROBE_NS + 2 * PERIOD_NS}n")
        measures.append(f"meas tran down_{name} when v(out_{name})={half} fall=1 from={top_ns}n")
    deck = folder / "latches.sp"
    deck.write_text(LATCH_DECK.format(header=env["header"], netlist=env["netlist"], vdd=env["vdd"],
                                      first_ns=FIRST_STROBE_NS, period=PERIOD_NS, stop=stop_ns,
                                      latches="\n".join(latches), measures="\n".join(measures)))
    expect = [f"{edge}_{name}" for name, *_ in LATCHES for edge in ("up", "down")]
    values = ngspice.run(deck, folder / "latches.log", expect=expect)

    def ramp(threshold, time_ns):
        # the input that the last strobe before the output changed saw
        strobe = FIRST_STROBE_NS + math.floor((time_ns - FIRST_STROBE_NS) / PERIOD_NS) * PERIOD_NS
        low = threshold - LATCH_SPAN_V / 2
        slope = LATCH_SPAN_V / top_ns
        return low + slope * min(strobe, stop_ns - strobe)

    offsets = {}
    for name, parameter, threshold, _, _ in LATCHES:
        up_ns, down_ns = values[f"up_{name}"] * 1e9, values[f"down_{name}"] * 1e9
        if not FIRST_STROBE_NS < up_ns < top_ns < down_ns < stop_ns:
            raise ngspice.BenchError(f"latch {name}: no decision change inside the ramp "
                                     f"({up_ns:.1f}, {down_ns:.1f} ns)")
        rising = ramp(threshold, up_ns)
        falling = ramp(threshold, down_ns)
        offsets[parameter] = (rising + falling) / 2 - threshold
    return offsets


def opamps(env):
    """DC gain and gain-bandwidth of each op-amp in each use, from the stability bench's loop."""
    uses = {use.name: use for use in stability_bench.USES}
    result = {}
    for k, name in USES.items():
        measured = stability_bench.measure(env, uses[name], True)
        result[k] = {
            "gain_db": measured["gain_db"],
            "unity_hz": measured["crossover_mhz"] * 1e6 / measured["beta"],
            "input_ff": uses[name].feedback_ff - measured["sampling_ff"],
        }
    return result


def characterise(env):
    """The model's parameters at this corner."""
    parameters = dict(FIXED)
    network = capacitors(env)
    amplifiers = opamps(env)
    parameters.update(latch_offsets(env))
    parameters["stage1_cs_a_ff"] = network[1]["cs_a"]
    parameters["stage1_cs_b_ff"] = network[1]["cs_b"]
    for k in range(1, 7):
        cs, cf = network[k]["cs"], network[k]["cf"]
        if k > 1:
            parameters[f"stage{k}_cs_ff"] = cs
        parameters[f"stage{k}_cf_ff"] = cf
        input_ff = network[k]["other"] + max(amplifiers[k]["input_ff"], 0.0)
        parameters[f"stage{k}_input_ff"] = input_ff
        parameters[f"stage{k}_gain_db"] = amplifiers[k]["gain_db"]
        beta = cf / (cs + cf + input_ff)
        parameters[f"stage{k}_tau_ns"] = 1e9 / (2 * math.pi * beta * amplifiers[k]["unity_hz"])
    return parameters


def write_parameters(parameters, path: Path):
    path.write_text("".join(f"{name} {value:.10g}\n" for name, value in parameters.items()))


def build(folder: Path):
    target = folder / "model_tb"
    subprocess.run(["iverilog", "-g2012", "-o", str(target), "-s", "model_tb",
                    "-P", f"model_tb.CAL_LOG2={CAL_LOG2}", "-P", f"model_tb.CAL_WAIT={CAL_WAIT}",
                    *(str(ROOT / name) for name in SOURCES)], check=True)
    if not target.exists():
        raise ngspice.BenchError("the model did not compile")
    return target


def simulate(binary: Path, parameters: Path, log: Path, *plusargs):
    """One Icarus run; its 'name = value' lines, or a failure for any fatal or missing end."""
    result = subprocess.run(["vvp", "-n", str(binary.resolve()), f"+model_parameters={parameters.resolve()}",
                             *plusargs],
                            cwd=binary.parent, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "FATAL" in result.stdout + result.stderr:
        raise ngspice.BenchError(f"model run failed, exit {result.returncode}; see {log}")
    if "$finish called" not in result.stdout + result.stderr:
        raise ngspice.BenchError(f"model run did not finish; see {log}")
    return ngspice.measures(result.stdout)


def check_calibration(values, log: Path):
    """Every level sums 2^N samples, a quarter at each flash offset, and the summed back-end codes
    are the ones that the model made for those samples."""
    share = 2 ** CAL_LOG2 // 4
    counts = {(level, offset): values.get(f"summed_level{level}_offset{offset}")
              for level in range(4) for offset in range(4)}
    if any(count != share for count in counts.values()):
        raise ngspice.BenchError(f"flash offsets are not an equal share of each level's sum: {counts} ({log})")
    if values.get("summed_backend_mismatches") != 0:
        raise ngspice.BenchError(f"summed codes differ from the model's own ({log})")


def w1_case(binary: Path, parameters, folder: Path):
    """Stage 1's halves scaled until the exact weight lies nearest W1_CASE_TARGET, then calibrated
    with the flash dither and with cal_dither held at zero.

    The exact weight rises with the scale but jumps where a back-end decision changes, so the scale
    is bisected and the nearest weight is kept even where a jump leaves the target out of reach."""
    path = folder / "w1_case_parameters.txt"

    def exact(scale):
        case = dict(parameters)
        case["stage1_cs_a_ff"] *= scale
        case["stage1_cs_b_ff"] *= scale
        write_parameters(case, path)
        return simulate(binary, path, folder / "w1_case_weight.log", "+mode=weight")["w1_true"]

    low, high = 0.8, 1.25
    if not exact(low) < W1_CASE_TARGET < exact(high):
        raise ngspice.BenchError(f"no stage-1 scale within {low} to {high} reaches W1 = {W1_CASE_TARGET}")
    best = None
    for _ in range(20):
        middle = (low + high) / 2
        weight = exact(middle)
        if best is None or abs(weight - W1_CASE_TARGET) < abs(best[1] - W1_CASE_TARGET):
            best = (middle, weight)
        if weight < W1_CASE_TARGET:
            low = middle
        else:
            high = middle
    true_w1 = exact(best[0])
    dither = simulate(binary, path, folder / "w1_case_dither.log", "+mode=calibration")
    plain = simulate(binary, path, folder / "w1_case_plain.log", "+mode=calibration", "+no_dither")
    return true_w1, dither["w1_stored"], plain["w1_stored"]


def model_codes(parameters, instants_ns, volts, w1, folder: Path):
    """Codes of the model for one input a stage-1 sampling edge, with the weight held at w1.

    parameters is a dict from characterise(). The instants must be successive sampling edges; only
    their spacing is checked, because the model samples the input at each fall of clk."""
    instants = np.asarray(instants_ns, dtype=float)
    inputs = np.asarray(volts, dtype=float)
    if instants.shape != inputs.shape or instants.ndim != 1 or instants.size == 0:
        raise ValueError("instants and volts must be two lists of one length")
    if instants.size > 1 and np.max(np.abs(np.diff(instants) - PERIOD_NS)) > 0.5:
        raise ValueError("the instants are not successive sampling edges")
    if not np.all(np.isfinite(inputs)):
        raise ValueError("an input is not finite")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    binary = build(folder)
    path = folder / "model_parameters.txt"
    write_parameters(parameters, path)
    stimulus = folder / "stimulus.txt"
    stimulus.write_text("".join(f"{value:.9g}\n" for value in inputs))
    codes_path = folder / "stimulus_codes.txt"
    simulate(binary, path, folder / "stimulus.log", "+mode=stimulus", f"+stimulus={stimulus}",
             f"+w1_quarters={int(round(w1 * 4))}", f"+codes={codes_path}")
    codes = read_codes(codes_path)
    if codes.size != inputs.size:
        raise ngspice.BenchError(f"{codes.size} codes for {inputs.size} inputs")
    return codes.astype(int)


def report(env):
    folder = env["dir"]
    parameters = characterise(env)
    path = folder / "model_parameters.txt"
    write_parameters(parameters, path)
    binary = build(folder)

    amplitude = VREF * 10 ** (AMPLITUDE_DBFS / 20)
    codes_path = folder / "sine_codes.txt"
    log = folder / "model_sine.log"
    values = simulate(binary, path, log, "+mode=sine", f"+samples={SAMPLES}", f"+cycles={CYCLES}",
                      f"+amplitude_v={amplitude:.9g}", f"+phase_rad={PHASE_RAD}", f"+codes={codes_path}")
    check_calibration(values, log)
    codes = read_codes(codes_path)
    if codes.size != SAMPLES:
        raise ngspice.BenchError(f"{codes.size} codes in the sine record, not {SAMPLES}")
    spectrum = analyse(codes, CYCLES)
    true_w1, dither_w1, plain_w1 = w1_case(binary, parameters, folder)

    for k in range(1, 7):
        cs = parameters["stage1_cs_a_ff"] + parameters["stage1_cs_b_ff"] if k == 1 \
            else parameters[f"stage{k}_cs_ff"]
        print(f"stage{k}_cs_over_cf = {cs / parameters[f'stage{k}_cf_ff']:.5f}")
        print(f"stage{k}_input_ff = {parameters[f'stage{k}_input_ff']:.2f}")
        print(f"stage{k}_gain_db = {parameters[f'stage{k}_gain_db']:.2f}")
        print(f"stage{k}_tau_ns = {parameters[f'stage{k}_tau_ns']:.4f}")
    for name, *_ in LATCHES:
        print(f"offset_{name}_mv = {parameters[f'offset_{name}_v'] * 1e3:.3f}")
    print(f"w1_true = {values['w1_true']:.3f}")
    print(f"w1_stored = {values['w1_stored']:.2f}")
    print(f"sfdr_db = {spectrum.sfdr_db:.2f}")
    print(f"w1_case_true = {true_w1:.3f}")
    print(f"w1_case_dither = {dither_w1:.2f}")
    print(f"w1_case_plain = {plain_w1:.2f}")
    print(f"cal_cycles = {int(values['cal_cycles'])}")
    print(f"sndr_db = {spectrum.sndr_db:.3f}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    sys.exit(ngspice.run_bench("model", report))
