import numpy as np
import pytest

from akimbo_pipe import settling_post

VDD = 1.2
EDGE_NS = 0.1
# p2 rises and p2e falls each period; p2 also rises once during the supply ramp
P2_RISES = 40.6 + 40.0 * np.arange(10)
P2E_FALLS = 60.5 + 40.0 * np.arange(10)
STOP_NS = 425.0
# stage-1 output: up to 4 mV short of its final value 0.5 ns after p2 rises, then a straight creep
# to it, so the residue enters the quarter-LSB band (1.5625 mV) 0.5 + 0.609375 creep after p2
APPROACH_NS = 0.5
SHORT_V = 0.004


def settle_ns(creep_ns, band_v=1.5625e-3):
    return APPROACH_NS + creep_ns * (1 - band_v / SHORT_V)


def pulse_points(rises, falls, low=0.0, high=VDD):
    points = [(0.0, low)]
    for rise, fall in zip(rises, falls):
        points += [(rise - EDGE_NS / 2, low), (rise + EDGE_NS / 2, high),
                   (fall - EDGE_NS / 2, high), (fall + EDGE_NS / 2, low)]
    return points


def output_points(finals, creeps):
    """Zero in p1, then each amplification phase's residue reaching its final value."""
    points = [(0.0, 0.0)]
    for rise, fall, final, creep in zip(P2_RISES, P2E_FALLS, finals, creeps):
        short = final - np.sign(final) * SHORT_V
        points += [(rise, 0.0), (rise + APPROACH_NS, short), (rise + APPROACH_NS + creep, final),
                   (fall + 0.3, final), (fall + 0.8, 0.0)]
    return points


def record(finals, creeps):
    """Time in seconds and p2, p2e, out1p, out1n, sampled at every corner of each waveform."""
    p2 = [(0.0, 0.0), (10.0, 0.0), (10.1, VDD), (12.0, VDD), (12.1, 0.0)] \
        + pulse_points(P2_RISES, P2E_FALLS + 0.3)[1:]
    p2e = pulse_points(P2_RISES, P2E_FALLS)
    output = output_points(finals, creeps)
    waves = [p2 + [(STOP_NS, 0.0)], p2e + [(STOP_NS, 0.0)], output + [(STOP_NS, 0.0)]]
    time = np.unique(np.concatenate([[t for t, _ in wave] for wave in waves]))
    p2_v, p2e_v, out_v = (np.interp(time, *zip(*wave)) for wave in waves)
    return time, p2_v, p2e_v, 0.6 + out_v / 2, 0.6 - out_v / 2


def write_record(folder, finals, creeps, rows=slice(None)):
    time, p2, p2e, outp, outn = record(finals, creeps)
    table = np.column_stack([time * 1e-9, p2, p2e, outp, outn])[rows]
    np.savetxt(folder / "settling.txt", table, fmt="%.12e")


def run_post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    status = settling_post.main()
    printed = capsys.readouterr()
    figures = dict(line.split(" = ") for line in printed.out.splitlines() if " = " in line)
    return status, {name: float(value) for name, value in figures.items()}, printed.err


# the first six phases, still settling from the supply ramp, are slower than any counted one
SKIPPED = [6.0] * 6


def test_band_is_a_quarter_lsb_at_the_stage_1_output():
    assert settling_post.LIMIT_V == pytest.approx(1.5625e-3)


def test_each_phase_is_timed_from_the_rise_of_p2():
    finals = [0.1] * 6 + [0.30, -0.20, 0.25, -0.10]
    creeps = SKIPPED + [4.0, 1.0, 3.0, 2.0]
    time, p2, p2e, outp, outn = record(finals, creeps)
    times, steps = settling_post.settling_times(time, p2, p2e, outp - outn, VDD)
    assert times == pytest.approx([settle_ns(creep) for creep in creeps[6:]], abs=1e-6)
    assert times[0] == pytest.approx(2.9375, abs=1e-6)
    assert steps == pytest.approx(finals[6:], abs=1e-9)


@pytest.mark.parametrize("creeps, finals", [
    ([4.0, 1.0, 3.0, 2.0], [0.30, -0.20, 0.25, -0.12]),
    ([2.0, 3.0, 1.0, 4.0], [-0.12, 0.25, -0.20, 0.30]),
])
def test_post_reports_the_slowest_phase_in_either_order(tmp_path, monkeypatch, capsys, creeps, finals):
    write_record(tmp_path, [0.1] * 6 + finals, SKIPPED + creeps)
    status, figures, _ = run_post(tmp_path, monkeypatch, capsys)
    assert status == 0
    assert figures["ns"] == pytest.approx(settle_ns(4.0), abs=1e-3)
    assert figures["step_v"] == pytest.approx(0.30, abs=1e-4)
    assert figures["smallest_step_v"] == pytest.approx(0.12, abs=1e-4)


def test_a_record_with_too_few_phases_fails(tmp_path, monkeypatch, capsys):
    time, *_ = record([0.2] * 10, [1.0] * 10)
    write_record(tmp_path, [0.2] * 10, [1.0] * 10, rows=slice(0, int(np.searchsorted(time, 330.0))))
    status, figures, error = run_post(tmp_path, monkeypatch, capsys)
    assert status == 1
    assert "ns" not in figures and "amplification phases" in error


def test_a_garbled_record_fails(tmp_path, monkeypatch, capsys):
    write_record(tmp_path, [0.2] * 10, [1.0] * 10)
    path = tmp_path / "settling.txt"
    lines = path.read_text().splitlines()
    lines[40] = lines[40].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ValueError):
        run_post(tmp_path, monkeypatch, capsys)


def test_a_missing_record_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(FileNotFoundError):
        run_post(tmp_path, monkeypatch, capsys)
