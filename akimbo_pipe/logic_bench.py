"""The logic's self-checking bench and its reset test, both around the behavioural model in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

from . import model_bench
from .ngspice import BenchError, cpu_seconds

ROOT = Path(__file__).resolve().parent.parent
MODEL = "model/adc_model.sv"
LOGIC = "rtl/adc_logic.sv"

# The product's calibration, the short one of the transistor run, and the product's at stage-1
# halves that give W1 near 56, 63.3 and 72. Below 63.5 the sum alone can no longer reach 255, and
# near 56 it can no longer reach 0, so those runs show whether the end codes come from the back end.
RUNS = [
    {"name": "logic_product", "top": "logic_tb", "bench": "bench/logic_tb.sv", "cal_log2": 7, "cal_wait": 16,
     "halves_ff": (136.0, 124.0), "w1": 66.25},
    {"name": "logic_short", "top": "logic_tb", "bench": "bench/logic_tb.sv", "cal_log2": 1, "cal_wait": 8,
     "halves_ff": (136.0, 124.0), "w1": 66.25},
    {"name": "logic_w1_56", "top": "logic_tb", "bench": "bench/logic_tb.sv", "cal_log2": 7, "cal_wait": 16,
     "halves_ff": (116.0, 104.0), "w1": 56.0},
    {"name": "logic_w1_63", "top": "logic_tb", "bench": "bench/logic_tb.sv", "cal_log2": 7, "cal_wait": 16,
     "halves_ff": (130.2, 118.2), "w1": 63.3},
    {"name": "logic_w1_72", "top": "logic_tb", "bench": "bench/logic_tb.sv", "cal_log2": 7, "cal_wait": 16,
     "halves_ff": (147.3, 135.3), "w1": 72.0},
    {"name": "logic_reset", "top": "logic_reset_tb", "bench": "bench/logic_reset_tb.sv", "cal_log2": 7,
     "cal_wait": 16, "halves_ff": (136.0, 124.0)},
]

# the model's own weight at a run's stage-1 halves may miss the run's aim by a back-end lsb at most
W1_AIM_TOLERANCE = 1.0

CASES = ["cal_cycles", "level_codes", "first_sample", "stored_w1", "dither_shares", "en_pulse", "en_drop",
         "reset_drop", "overrange", "no_forced_code", "correction", "linearity", "tracking", "en_glitch",
         "reset_glitch"]

# The logic needs no SPICE, so the model runs on nominal values written here, not on a corner's
# characterisation. Stage 1's halves differ by 12 fF, so that the four calibration levels give
# distinct codes. In the product's own run their sum is 4 % above cf, so that the stored weight
# (about 66) differs from the nominal 64 and every corrected code shows which weight it used.
PARAMETERS = {
    "stage2_cs_ff": 125.0,
    **{f"stage{k}_cs_ff": 100.0 for k in range(3, 7)},
    "stage1_cf_ff": 250.0,
    "stage2_cf_ff": 125.0,
    **{f"stage{k}_cf_ff": 100.0 for k in range(3, 7)},
    # op-amp a's input on stages 1 and 2, op-amps b and c at scale 0.6 on the rest
    "stage1_input_ff": 120.0,
    "stage2_input_ff": 120.0,
    **{f"stage{k}_input_ff": 72.0 for k in range(3, 7)},
    **{f"stage{k}_gain_db": 56.0 for k in range(1, 7)},
    **{f"stage{k}_tau_ns": 2.0 for k in range(1, 7)},
    "offset_upper_v": 0.0,
    "offset_lower_v": 0.0,
    "offset_flash_v": 0.0,
    **model_bench.FIXED,
}

FAILURE_LINES_SHOWN = 40


def build(folder: Path, run):
    target = folder / run["name"]
    top = run["top"]
    subprocess.run(["iverilog", "-g2012", "-o", str(target), "-s", top,
                    "-P", f"{top}.CAL_LOG2={run['cal_log2']}", "-P", f"{top}.CAL_WAIT={run['cal_wait']}",
                    str(ROOT / MODEL), str(ROOT / LOGIC), str(ROOT / run["bench"])],
                   check=True, stdin=subprocess.DEVNULL)
    if not target.is_file():
        raise BenchError(f"{run['name']} did not compile")
    return target


def simulate(binary: Path, parameters: Path):
    """One Icarus run to its $finish; its output, or a failure for a crash or a fatal."""
    log = binary.with_suffix(".log")
    result = subprocess.run(["vvp", "-n", str(binary), f"+model_parameters={parameters}"],
                            cwd=binary.parent, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0 or "FATAL" in text:
        raise BenchError(f"{binary.name} failed, exit {result.returncode}; see {log}")
    if "$finish called" not in text:
        raise BenchError(f"{binary.name} did not reach its end; see {log}")
    return text


def parameter_file(folder: Path, run):
    cs_a, cs_b = run["halves_ff"]
    values = dict(PARAMETERS, stage1_cs_a_ff=cs_a, stage1_cs_b_ff=cs_b)
    path = folder / f"{run['name']}_parameters.txt"
    path.write_text("".join(f"{name} {value:.10g}\n" for name, value in values.items()))
    return path


def model_weight(text: str, aim: float, log: str):
    """The true W1 of a run's model, which must lie near the run's aim whatever the logic stored."""
    found = re.search(r"^calibration done: .* model w1_true (\S+),", text, re.M)
    if not found:
        raise BenchError(f"{log}: no calibration finished")
    weight = float(found.group(1))
    if abs(weight - aim) > W1_AIM_TOLERANCE:
        raise BenchError(f"{log}: the model's W1 is {weight:.2f}, the run aims at {aim:.2f}")
    return weight


def one_value(text: str, name: str, log: str):
    found = re.findall(rf"^{name} = (\d+)\s*$", text, re.M)
    if len(found) != 1:
        raise BenchError(f"{log}: expected one '{name} = N' line, found {len(found)}")
    return int(found[0])


def bench_failures(text: str, log: str):
    """The failure count of one logic_tb run, with every case present and checked."""
    cases = {}
    for name, checks, failures in re.findall(r"^case (\w+): (\d+) checks, (\d+) failures\s*$", text, re.M):
        if name in cases:
            raise BenchError(f"{log}: case {name} printed twice")
        cases[name] = (int(checks), int(failures))
    missing = [name for name in CASES if name not in cases]
    if missing:
        raise BenchError(f"{log}: no summary for {', '.join(missing)}")
    unknown = [name for name in cases if name not in CASES]
    if unknown:
        raise BenchError(f"{log}: unexpected cases {', '.join(unknown)}")
    idle = [name for name, (checks, _) in cases.items() if checks == 0]
    if idle:
        raise BenchError(f"{log}: no checks made in {', '.join(idle)}")
    failures = one_value(text, "failures", log)
    checks = one_value(text, "checks", log)
    if failures != sum(f for _, f in cases.values()) or checks != sum(c for c, _ in cases.values()):
        raise BenchError(f"{log}: the totals disagree with the cases")
    listed = len(re.findall(r"^FAIL ", text, re.M))
    if listed != failures:
        raise BenchError(f"{log}: {failures} failures counted, {listed} listed")
    return failures, checks


def measure():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise BenchError("not run by signoff: SIGNOFF_DIR unset")
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    binaries = [build(folder, run) for run in RUNS]

    failures = checks = 0
    failure_lines = []
    reset = None
    for run, binary in zip(RUNS, binaries):
        text = simulate(binary, parameter_file(folder, run))
        log = f"{run['name']}.log"
        if run["top"] == "logic_tb":
            run_failures, run_checks = bench_failures(text, log)
            weight = model_weight(text, run["w1"], log)
            print(f"{run['name']}: model W1 {weight:.2f}, {run_failures} failures in {run_checks} checks",
                  file=sys.stderr)
            failures += run_failures
            checks += run_checks
            failure_lines += [f"{run['name']}: {line}" for line in re.findall(r"^FAIL .*$", text, re.M)]
        else:
            reset_checks = one_value(text, "reset_checks", log)
            if reset_checks == 0:
                raise BenchError(f"{log}: the reset test checked nothing")
            reset = (one_value(text, "reset_unknowns", log), reset_checks)
            failure_lines += [f"{run['name']}: {line}" for line in re.findall(r"^UNKNOWN .*$", text, re.M)]
    if reset is None:
        raise BenchError("the reset test did not run")

    for line in failure_lines[:FAILURE_LINES_SHOWN]:
        print(line, file=sys.stderr)
    if len(failure_lines) > FAILURE_LINES_SHOWN:
        print(f"{len(failure_lines) - FAILURE_LINES_SHOWN} more in the logs", file=sys.stderr)

    print(f"checks = {checks}")
    print(f"failures = {failures}")
    print(f"reset_checks = {reset[1]}")
    print(f"reset_unknowns = {reset[0]}")
    print(f"cpu_s = {cpu_seconds():.1f}")


def main():
    try:
        measure()
    except (BenchError, ValueError, OSError, subprocess.CalledProcessError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
