"""Whole converter on transistors with adc_logic in d_cosim: start-up, calibration, then a sine."""

import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import model_bench, ngspice, sources, views
from .residue import crossings
from .sinefit import SineFit, fit_sine
from .waveform import read_wrdata, value_at

ROOT = Path(__file__).resolve().parent.parent

PERIOD_NS = sources.PERIOD_NS
SAMPLES = 64
CYCLES = 29
PHASE_DEGREES = 17.0
# a code is read at the clock fall five periods after the stage-1 sampling edge
LATENCY_PERIODS = 5
CAL_LOG2 = 1
# the start-up row shows the analog part settled within 6 cycles of en, so the transistor run waits 8
CAL_WAIT = 8
FLUSH = 6
VREF = 0.4
AMPLITUDE_DBFS = -1.0
AMPLITUDE = VREF * 10 ** (AMPLITUDE_DBFS / 20)
EN_RISE_NS = 110.0
EN_DROP_NS = ()
# The codes are judged on a converged record. With chgtol=1e-13, 15 of the 64 codes at ss_cold moved
# on the circuit of commit 3a45061, where reltol=1e-4 gave the default chgtol's codes, and 6 to 9 a
# corner moved on the wider feedback switch (design notes, Agreement at ss_cold; CI time). On that
# circuit chgtol=3e-14 moved 0, 1, 2 and 1 codes at tt, ss_hot, ss_cold and ff_cold for 3 % to 7 %
# less CPU, and trtol=2 (set xtrtol; ngspice sets trtol=1 with the XSPICE bridges) 0, 0, 2 and 3 for
# 1 % to 15 % less, so neither is set.
OPTIONS = "reltol=1e-3"
# the transistor record has no input noise, capacitor mismatch or random comparator offset, so the
# model that it is compared with runs without them too
QUIET = ("noise_rms_v", "cap_sigma_pct_um", "stage1_offset_sigma_v", "latch_offset_sigma_v")

SUPPLIES = ["vavdd", "vdvdd", "vrefp", "vrefn", "vvcm", "vibias"]
CODE_NODES = [f"code{bit}" for bit in range(8)]
W1_NODES = [f"w1_{bit}" for bit in range(16)]

DECK = """\
* akimbo-pipe main bench
.include {header}
.include {netlist}
{drawn_wiring}
.include {root}/spice/adc.sp
.include {root}/bench/supplies.sp
* codes, not settling, are read here
.options {options}

* logic supply, reset, enable
vdvdd dvdd 0 pwl(0 0 {ramp}n {vdd})
vrst rst_n 0 pwl(0 0 100n 0 100.2n {vdd})
ven en 0 pwl({en_points})

* sine at {dbfs} dBFS, {cycles} cycles in {samples} samples
vinp inp_source 0 sin(0.6 {half_amplitude} {frequency} 0 0 {phase})
vinn inn_source 0 sin(0.6 -{half_amplitude} {frequency} 0 0 {phase})
rinp inp_source inp 100
rinn inn_source inn 100

xadc inp inn refp refn vcm ibias clk en
+ dh1 dh2 dh3 dh4 dh5 dh6 dl1 dl2 dl3 dl4 dl5 dl6 f1 f2 f3
+ cal_short_logic fen_logic fsel_logic fpol_logic dither_logic0 dither_logic1
+ {code_logic}
+ {code_nodes} cal_done
+ cal_done_logic
+ avdd 0 dvdd 0 adc

* logic in icarus; bridges with one threshold, because an unknown band gives two edges
.model to_logic adc_bridge(in_low={half_vdd} in_high={half_vdd} rise_delay=20p fall_delay=20p)
.model to_pins dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=100p t_fall=100p)
.model logic d_cosim(simulation="ivlng" sim_args=["adc_logic_n1"])
abridge_in [clk rst_n en dh1 dh2 dh3 dh4 dh5 dh6 dl1 dl2 dl3 dl4 dl5 dl6 f1 f2 f3]
+ [dclk drst den ddh1 ddh2 ddh3 ddh4 ddh5 ddh6 ddl1 ddl2 ddl3 ddl4 ddl5 ddl6 df1 df2 df3] to_logic
alogic [df3 df2 df1 ddl6 ddl5 ddl4 ddl3 ddl2 ddl1 ddh6 ddh5 ddh4 ddh3 ddh2 ddh1 den drst dclk]
+ [{w1_digital_msb} ddither1 ddither0 dfpol dfsel dfen dshort ddone {code_digital_msb}] logic
abridge_out [{code_digital} ddone dshort dfen dfsel dfpol ddither0 ddither1]
+ [{code_logic} cal_done_logic cal_short_logic fen_logic fsel_logic fpol_logic dither_logic0 dither_logic1] to_pins
abridge_w1 [{w1_digital}] [{w1_nodes}] to_pins

.control
save v(clk) v(cal_done) {save_codes} {save_w1} {save_currents}
tran 0.2n {stop}n 0 0.5n uic
{power_measures}
linearize v(clk) v(cal_done) {save_codes} {save_w1}
set wr_singlescale
wrdata codes.txt v(clk) v(cal_done) {save_codes} {save_w1}
.endc
.end
"""


def build_logic(folder: Path):
    target = folder / "adc_logic_n1"
    subprocess.run(["iverilog", "-g2012", "-o", str(target), "-P", f"adc_logic_cosim.CAL_LOG2={CAL_LOG2}",
                    "-P", f"adc_logic_cosim.CAL_WAIT={CAL_WAIT}",
                    str(ROOT / "rtl/adc_logic.sv"), str(ROOT / "bench/adc_logic_cosim.sv")], check=True)
    if not target.exists():
        raise ngspice.BenchError("the logic did not compile")


def stop_time_ns():
    return conversion_window_ns()[1] + PERIOD_NS


def write_deck(env, folder: Path):
    vdd = env["vdd"]
    frequency = CYCLES / SAMPLES / (PERIOD_NS * 1e-9)
    window = conversion_window_ns()
    code_logic = " ".join(f"code_logic{bit}" for bit in range(8))
    power_measures = "\n".join(
        f"let power_{name} = -v({node})*i({name})\n"
        f"meas tran p_{name} avg power_{name} from={window[0]}n to={window[1]}n"
        for name, node in [("vavdd", "avdd"), ("vdvdd", "dvdd"), ("vrefp", "refp_source"),
                           ("vrefn", "refn_source"), ("vvcm", "vcm_source"),
                           ("vibias", "ibias_supply")])
    text = DECK.format(
        header=env["header"], netlist=env["netlist"], drawn_wiring=views.drawn_wiring(env["netlist"].read_text()),
        root=ROOT, vdd=vdd, half_vdd=vdd / 2,
        ramp=sources.RAMP_NS,
        en_points=en_points(vdd), dbfs=AMPLITUDE_DBFS, cycles=CYCLES,
        samples=SAMPLES, half_amplitude=AMPLITUDE / 2, frequency=frequency, phase=PHASE_DEGREES,
        code_logic=code_logic, code_nodes=" ".join(CODE_NODES),
        code_digital=" ".join(f"dcode{bit}" for bit in range(8)),
        code_digital_msb=" ".join(f"dcode{bit}" for bit in reversed(range(8))),
        w1_digital=" ".join(f"dw1_{bit}" for bit in range(16)),
        w1_digital_msb=" ".join(f"dw1_{bit}" for bit in reversed(range(16))),
        w1_nodes=" ".join(W1_NODES),
        save_codes=" ".join(f"v({node})" for node in CODE_NODES),
        save_w1=" ".join(f"v({node})" for node in W1_NODES),
        save_currents=" ".join(f"i({name})" for name in SUPPLIES)
        + " v(avdd) v(dvdd) v(refp_source) v(refn_source) v(vcm_source) v(ibias_supply)",
        stop=stop_time_ns(), power_measures=power_measures, options=OPTIONS)
    deck = folder / "main.sp"
    deck.write_text(text)
    return deck


def en_points(vdd):
    """en rises at EN_RISE_NS and, for the record with a drop, falls and rises again."""
    points = [(0.0, 0.0), (EN_RISE_NS, 0.0), (EN_RISE_NS + 0.2, vdd)]
    if EN_DROP_NS:
        fall, rise = EN_DROP_NS
        points += [(fall, vdd), (fall + 0.2, 0.0), (rise, 0.0), (rise + 0.2, vdd)]
    return " ".join(f"{time}n {level}" for time, level in points)


def conversion_window_ns():
    """From the first sine code to the last, from the cycle counts of the logic after en last rose."""
    last_rise = EN_DROP_NS[1] if EN_DROP_NS else EN_RISE_NS
    done_rise = last_rise + PERIOD_NS * (2 + CAL_WAIT + 4 * (FLUSH + 2 ** CAL_LOG2) + FLUSH + 1)
    start = done_rise
    return start, start + PERIOD_NS * SAMPLES


def bits_at(columns, nodes, instants, vdd):
    value = np.zeros(len(instants), dtype=int)
    for bit, node in enumerate(nodes):
        level = value_at(columns["time"], columns[node], instants)
        value += (level > vdd / 2).astype(int) << bit
    return value


def analyse(folder: Path, env, measured):
    vdd = env["vdd"]
    names = ["clk", "cal_done"] + CODE_NODES + W1_NODES
    columns = read_wrdata(folder / "codes.txt", names)
    time_ns = columns["time"] * 1e9
    columns["time"] = time_ns
    clock_falls = crossings(time_ns, columns["clk"], vdd / 2, rising=False)

    done_rise = crossings(time_ns, columns["cal_done"], vdd / 2, rising=True)
    if done_rise.size == 0:
        raise ngspice.BenchError("calibration never finished")

    # the back-end codes that the logic accumulated, from its own log lines; the output code
    # can't show them, because the stage-1 comparators follow the live input during calibration
    level_codes = [[] for _ in range(4)]
    log = (folder / "ngspice.log").read_text(errors="replace")
    for match in re.finditer(r"calibration_sample level=(\d) backend=(\d+)", log):
        level_codes[int(match.group(1))].append(int(match.group(2)))
    # a calibration cut short by en is repeated, and only the last one counts
    expected = 2 ** CAL_LOG2
    if any(len(codes) < expected or (not EN_DROP_NS and len(codes) != expected) for codes in level_codes):
        raise ngspice.BenchError(f"calibration samples a level: {[len(c) for c in level_codes]}")
    level_codes = [np.array(codes[-expected:]) for codes in level_codes]
    a_plus, a_minus, b_plus, b_minus = (codes.sum() for codes in level_codes)
    w1_from_samples = (a_minus - a_plus + b_minus - b_plus) / 2 ** (CAL_LOG2 + 1)
    after = clock_falls[clock_falls > done_rise[0]][0]
    w1_quarters = bits_at(columns, W1_NODES, [after], vdd)[0]
    w1 = (w1_quarters - (1 << 16) if w1_quarters & 0x8000 else w1_quarters) / 4

    # sine codes, one per clock fall in the middle of each code
    start, stop = conversion_window_ns()
    instants = clock_falls[(clock_falls > start) & (clock_falls < stop)][:SAMPLES]
    if instants.size != SAMPLES:
        raise ngspice.BenchError(f"only {instants.size} sine codes in the record")
    codes = bits_at(columns, CODE_NODES, instants, vdd)
    np.savetxt(folder / "sine_codes.txt", codes, fmt="%d",
               header="codes of the 64-sample sine, written by the main bench")
    fit = fit_sine(codes, CYCLES / SAMPLES)

    agreement = model_agreement(agreement_parameters(model_bench.characterise(env)), folder, instants,
                                fit, w1)

    power_mw = sum(measured[f"p_{name}"] for name in SUPPLIES) * 1e3
    print(f"peak_error_lsb = {fit.peak_error:.4f}")
    print(f"rms_error_lsb = {fit.rms_error:.4f}")
    print(f"power_mw = {power_mw:.4f}")
    print(f"w1 = {w1:.2f}")
    print(f"w1_from_samples = {w1_from_samples:.2f}")
    for name, values in zip(["a_plus", "a_minus", "b_plus", "b_minus"], level_codes):
        print(f"cal_{name}_mean = {values.mean():.2f}")
        print(f"cal_{name}_spread = {values.max() - values.min():d}")
    print(f"sine_amplitude_lsb = {fit.amplitude:.3f}")
    print(f"agreement_rms_lsb = {agreement.rms:.4f}")
    print(f"model_peak_error_lsb = {agreement.model_fit.peak_error:.4f}")
    print(f"sampling_delay_ns = {agreement.delay_ns:.3f}")
    for name in SUPPLIES:
        print(f"power_{name}_uw = {measured[f'p_{name}'] * 1e6:.3f}")


@dataclass
class Agreement:
    rms: float
    model_fit: SineFit
    delay_ns: float


def agreement_parameters(parameters):
    """The model's parameters at the corner with noise, capacitor mismatch and random offsets removed."""
    missing = [name for name in QUIET if name not in parameters]
    if missing:
        raise ngspice.BenchError(f"model parameters lack {', '.join(missing)}")
    quiet = dict(parameters)
    quiet.update({name: 0.0 for name in QUIET})
    return quiet


def check_quiet(parameters):
    loud = {name: parameters.get(name) for name in QUIET if parameters.get(name) != 0.0}
    if loud:
        raise ngspice.BenchError(f"the agreement model would run with noise, mismatch or offsets: {loud}")


def model_agreement(parameters, folder: Path, read_instants, fit, w1):
    """The model, without noise, mismatch or random offsets, on the same sine samples with the weight
    that the transistors computed.

    The model samples at the transistors' effective sampling instant, which lies after the clock
    fall by the top-plate drive's delay less the sampling network's lag. It is taken from the phase of
    the transistor record's best-fit sine, so both quantise the same input values."""
    check_quiet(parameters)
    omega = 2 * np.pi * CYCLES / SAMPLES / PERIOD_NS
    nominal = np.asarray(read_instants) - LATENCY_PERIODS * PERIOD_NS
    expected_phase = omega * nominal[0] + np.radians(PHASE_DEGREES) - np.pi / 2
    delay_ns = float(np.angle(np.exp(1j * (fit.phase - expected_phase)))) / omega
    # a sample slip would show as a delay of a whole period modulo the sine's
    if abs(delay_ns) > 2.0:
        raise ngspice.BenchError(f"the sine codes lie {delay_ns:+.2f} ns from their sampling edges")
    sampled = nominal + delay_ns
    volts = AMPLITUDE * np.sin(omega * sampled + np.radians(PHASE_DEGREES))
    codes = model_bench.model_codes(parameters, sampled, volts, w1, folder / "model")
    np.savetxt(folder / "model_codes.txt", codes, fmt="%d",
               header="codes of the model on the main sine, written by the main bench")
    model_fit = fit_sine(codes, CYCLES / SAMPLES)
    rms = float(np.sqrt(np.mean((fit.residual - model_fit.residual) ** 2)))
    return Agreement(rms, model_fit, delay_ns)


def measure(env):
    folder = env["dir"]
    build_logic(folder)
    deck = write_deck(env, folder)
    measured = ngspice.run(deck, folder / "ngspice.log", expect=[f"p_{name}" for name in SUPPLIES])
    analyse(folder, env, measured)


if __name__ == "__main__":
    # --en-drop FALL,RISE: en held low between those times (ns), a record kept outside CI
    if "--en-drop" in sys.argv[1:]:
        EN_DROP_NS = tuple(float(value) for value in sys.argv[sys.argv.index("--en-drop") + 1].split(","))
    sys.exit(ngspice.run_bench("main", measure))
