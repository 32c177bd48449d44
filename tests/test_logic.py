import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from akimbo_pipe import logic_bench
from akimbo_pipe.ngspice import BenchError

ROOT = Path(__file__).resolve().parent.parent


def summary(failures_by_case, extra=""):
    lines = [f"FAIL {name} at 1 ns: detail" for name, count in failures_by_case.items() for _ in range(count)]
    lines += [f"case {name}: 10 checks, {failures_by_case.get(name, 0)} failures" for name in logic_bench.CASES]
    lines.append(f"checks = {10 * len(logic_bench.CASES)}")
    lines.append(f"failures = {sum(failures_by_case.values())}")
    return "\n".join(lines) + "\n" + extra


def test_summary_is_read():
    assert logic_bench.bench_failures(summary({}), "log") == (0, 10 * len(logic_bench.CASES))
    assert logic_bench.bench_failures(summary({"correction": 2}), "log")[0] == 2


def test_missing_case_fails():
    text = re.sub(r"^case en_drop: .*\n", "", summary({}), flags=re.M)
    with pytest.raises(BenchError, match="en_drop"):
        logic_bench.bench_failures(text, "log")


def test_unlisted_failure_fails():
    text = summary({"correction": 1}).replace("FAIL correction at 1 ns: detail\n", "")
    with pytest.raises(BenchError, match="listed"):
        logic_bench.bench_failures(text, "log")


def test_missing_total_fails():
    text = re.sub(r"^failures = .*\n", "", summary({}), flags=re.M)
    with pytest.raises(BenchError, match="failures"):
        logic_bench.bench_failures(text, "log")


# the whole bench, as signoff runs it; the rows logic_bench and logic_reset judge its figures
def test_logic_bench_runs(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, "-m", "akimbo_pipe.logic_bench"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(re.findall(r"^(\w+) = (\d+)", result.stdout, re.M))
    assert int(figures["checks"]) > 10000
    assert int(figures["reset_checks"]) > 1000
    assert int(figures["reset_unknowns"]) == 0
    assert "failures" in figures


def test_broken_logic_fails_to_build(tmp_path, monkeypatch):
    broken = tmp_path / "adc_logic.sv"
    broken.write_text((ROOT / "rtl/adc_logic.sv").read_text().replace("endmodule", ""))
    monkeypatch.setattr(logic_bench, "LOGIC", str(broken))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert logic_bench.main() == 1


def calibration_line(stored, model):
    return (f"calibration done: w1 {stored:.2f}, exact {stored:.2f}, model w1_true {model:.4f}, 561 cycles, "
            "levels 29-30 98-99 32-33 95-96\n")


def test_model_weight_is_read_from_the_first_calibration():
    text = calibration_line(132.5, 63.3331) + calibration_line(63.25, 66.2529)
    assert logic_bench.model_weight(text, 63.3, "log") == pytest.approx(63.3331)


def test_model_weight_off_its_aim_fails():
    with pytest.raises(BenchError, match="aims at 56.00"):
        logic_bench.model_weight(calibration_line(66.25, 66.2529), 56.0, "log")


def test_model_weight_missing_fails():
    with pytest.raises(BenchError, match="no calibration"):
        logic_bench.model_weight("calibration done: w1 66.25\n", 66.25, "log")


# the sum alone reaches 0 and 255 only near W1 = 64, so the runs must straddle 63.5 and reach 56 and 72
def test_weight_runs_reach_both_sides_of_the_sum_limits():
    aims = sorted(run["w1"] for run in logic_bench.RUNS if run["top"] == "logic_tb")
    assert aims[0] <= 56.5
    assert any(63.0 <= aim < 63.5 for aim in aims)
    assert aims[-1] >= 72.0
    assert any(abs(aim - 66.25) < 0.5 for aim in aims)
