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
