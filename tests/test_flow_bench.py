import pytest

from akimbo_pipe.flow_bench import figures, route_violations
from akimbo_pipe.ngspice import BenchError

UNITS = " time 1ns\n capacitance 1pF\n"

ROUTE_LOG = """\
[INFO DRT-0199]   Number of violations = 261.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
"""

POWER = """\
Group                    Internal    Switching      Leakage        Total
                            Power        Power        Power        Power (Watts)
------------------------------------------------------------------------
Sequential           2.0e-04 2.0e-05 5.8e-08 2.2e-04  43.0%
------------------------------------------------------------------------
Total                3.8e-04 1.5e-04 2.0e-07 5.3e-04 100.0%
"""


def corner(setup, hold):
    return f"{UNITS}worst slack max {setup}\nworst slack min {hold}\n"


def write(folder, slow, fast, log=ROUTE_LOG, drc="", power=POWER):
    (folder / "5_2_route.log").write_text(log)
    (folder / "5_route_drc.rpt").write_text(drc)
    (folder / "slow.log").write_text(slow)
    (folder / "fast.log").write_text(fast)
    (folder / "typical.log").write_text(power)
    return folder


def test_worst_of_each_side_comes_from_either_corner(tmp_path):
    values = figures(write(tmp_path, corner("8.9906", "0.3218"), corner("9.4668", "0.1014")))
    assert values["route_violations"] == 0
    assert values["setup_slack_ns"] == pytest.approx(8.9906)
    assert values["hold_slack_ns"] == pytest.approx(0.1014)
    assert values["power_mw"] == pytest.approx(0.53)

    values = figures(write(tmp_path, corner("9.4668", "0.1014"), corner("8.9906", "0.3218")))
    assert values["setup_slack_ns"] == pytest.approx(8.9906)
    assert values["hold_slack_ns"] == pytest.approx(0.1014)


def test_negative_slack_is_kept(tmp_path):
    values = figures(write(tmp_path, corner("-0.25", "0.3"), corner("1.0", "-0.02")))
    assert values["setup_slack_ns"] == pytest.approx(-0.25)
    assert values["hold_slack_ns"] == pytest.approx(-0.02)


def test_violations_are_counted_from_the_last_iteration():
    drc = "violation type: Short\n  srcs: net1 net2\nviolation type: Metal2.Spacing\n  srcs: net3\n"
    log = ROUTE_LOG.replace("= 0.", "= 2.")
    assert route_violations(log, drc) == 2


@pytest.mark.parametrize("log, drc", [
    (ROUTE_LOG, "violation type: Short\n"),
    (ROUTE_LOG.replace("[INFO DRT-0198] Complete detail routing.\n", ""), ""),
    ("[INFO DRT-0198] Complete detail routing.\n", ""),
])
def test_route_reports_that_disagree_or_stop_fail(log, drc):
    with pytest.raises(BenchError):
        route_violations(log, drc)


@pytest.mark.parametrize("slow", [
    corner("INF", "0.3"),
    corner("8.9", "0.3").replace("worst slack min 0.3\n", ""),
    corner("8.9", "0.3") + "worst slack max 7.0\n",
    corner("8.9", "0.3").replace("time 1ns", "time 1ps"),
    corner("8.9", "0.3") + "Warning: There are 2 unconstrained endpoints.\n",
    "",
])
def test_garbled_timing_report_fails(tmp_path, slow):
    with pytest.raises(BenchError):
        figures(write(tmp_path, slow, corner("9.4", "0.1")))


def test_garbled_power_report_fails(tmp_path):
    with pytest.raises(BenchError):
        figures(write(tmp_path, corner("8.9", "0.3"), corner("9.4", "0.1"), power="Total 1.0\n"))


def test_missing_report_fails(tmp_path):
    write(tmp_path, corner("8.9", "0.3"), corner("9.4", "0.1"))
    (tmp_path / "fast.log").unlink()
    with pytest.raises(BenchError):
        figures(tmp_path)
