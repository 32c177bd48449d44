import numpy as np
import pytest

from akimbo_pipe import startup_post

NODES = ["out1p", "out1n", "out3p", "out3n", "out5p", "out5n", "ib_a", "ib_b", "ib_c", "ib_p1", "ib_p2", "vtop"]
LEVELS = {"out1p": 0.70, "out1n": 0.50, "out3p": 0.66, "out3n": 0.56, "out5p": 0.64, "out5n": 0.54,
          "ib_a": 0.45, "ib_b": 0.47, "ib_c": 0.49, "ib_p1": 0.75, "ib_p2": 0.35, "vtop": 0.30}
# the post reads at the end of each phi2 from 139.6 ns on, 0.24 + k cycles after en rises at 130 ns
FIRST_READ_NS = 139.6
STOP_NS = 850.0


def moves(deviation_v, settled_read):
    """Off by deviation_v at every reading before the given one, and on its level from it on."""
    change = FIRST_READ_NS + 40.0 * (settled_read - 1) + 20.0
    return [(0.0, deviation_v), (change, deviation_v), (change + 1.0, 0.0), (STOP_NS, 0.0)]


def write_record(folder, movements, stop_ns=STOP_NS, nodes=NODES):
    """movements: node to (deviation, first settled reading); an op-amp's pair moves together."""
    time = np.linspace(0.0, stop_ns, 1701)
    columns = []
    for node in nodes:
        wave = np.full(time.size, LEVELS[node])
        if node in movements:
            points = moves(*movements[node])
            wave += np.interp(time, *zip(*points))
        columns.append(wave)
    np.savetxt(folder / "startup.txt", np.column_stack([time * 1e-9] + columns), fmt="%.12e")


def common_mode(deviation_v, settled_read, pair):
    return {pair[0]: (deviation_v, settled_read), pair[1]: (deviation_v, settled_read)}


def run_post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    status = startup_post.main()
    printed = capsys.readouterr()
    figures = dict(line.split(" = ") for line in printed.out.splitlines() if " = " in line)
    slowest = [line for line in printed.out.splitlines() if line.startswith("slowest ")]
    return status, figures, slowest, printed.err


def test_an_op_amp_common_mode_is_the_slowest(tmp_path, monkeypatch, capsys):
    # op-amp a's 3 mV and ib_p1's 0.5 mV lie inside their tolerances of 5 and 1 mV
    movements = {**common_mode(0.020, 3, ("out1p", "out1n")), **common_mode(0.020, 7, ("out3p", "out3n")),
                 **common_mode(0.003, 12, ("out5p", "out5n")), "vtop": (0.004, 5), "ib_p1": (0.0005, 14)}
    write_record(tmp_path, movements)
    status, figures, slowest, _ = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert int(figures["cycles"]) == 8
    assert slowest == ["slowest op-amp b"]
    assert float(figures["opamp_a_cm_v"]) == pytest.approx(0.600, abs=1e-4)
    assert float(figures["opamp_b_cm_v"]) == pytest.approx(0.610, abs=1e-4)
    assert float(figures["opamp_c_cm_v"]) == pytest.approx(0.590, abs=1e-4)


def test_a_bias_is_the_slowest(tmp_path, monkeypatch, capsys):
    movements = {**common_mode(0.020, 4, ("out5p", "out5n")), **common_mode(0.004, 12, ("out1p", "out1n")),
                 "vtop": (0.004, 10), "ib_a": (-0.003, 2)}
    write_record(tmp_path, movements)
    status, figures, slowest, _ = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert int(figures["cycles"]) == 11
    assert slowest == ["slowest vtop"]


def test_a_block_still_moving_at_the_end_reports_the_whole_record(tmp_path, monkeypatch, capsys):
    write_record(tmp_path, {"ib_c": (-0.002, 17), "vtop": (0.004, 3)})
    status, figures, slowest, _ = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert int(figures["cycles"]) == 18
    assert slowest == ["slowest ib_c"]


def test_a_short_record_fails(tmp_path, monkeypatch, capsys):
    write_record(tmp_path, {"vtop": (0.004, 3)}, stop_ns=800.0)
    status, figures, _, error = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "cycles" not in figures and "800.0 ns" in error


def test_a_record_without_a_bias_fails(tmp_path, monkeypatch, capsys):
    write_record(tmp_path, {"vtop": (0.004, 3)}, nodes=NODES[:-1])
    with pytest.raises(ValueError):
        run_post(tmp_path, monkeypatch, capsys)


def test_a_missing_record_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(FileNotFoundError):
        run_post(tmp_path, monkeypatch, capsys)
