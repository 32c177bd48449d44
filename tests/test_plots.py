import numpy as np
import pytest

from akimbo_pipe import model_sweep
from akimbo_pipe.plot_aperture import HEADER, check_extensions, extensions, read_landings
from akimbo_pipe.plot_model_sweep import read_sweep
from akimbo_pipe.residue import Landing, extend_at_decision_changes


def write_landings(path, landings):
    lines = ["# written by the aperture bench", HEADER]
    lines += [f"{item.polarity},{item.landing_ns:.4f},{item.residue_vref:.5f},{item.decision},"
              f"{item.extended_vref:.5f}" for item in landings]
    path.write_text("\n".join(lines) + "\n")


def sawtooth():
    """Both polarities, with the decision changing at -0.35 and +0.35 ns."""
    landings = []
    for polarity in (1, -1):
        for landing in np.round(np.arange(-1.0, 1.01, 0.1), 3):
            decision = 1 if landing < -0.3 else (0 if landing < 0.35 else -1)
            residue = polarity * (-0.8 * landing - 0.5 * decision)
            landings.append(Landing(polarity, float(landing), residue, polarity * decision))
    return extend_at_decision_changes(landings)


def test_carried_lines_give_the_bench_extended_values(tmp_path):
    path = tmp_path / "landings.csv"
    write_landings(path, sawtooth())
    landings = read_landings(path)
    for polarity in (1, -1):
        group = [item for item in landings if item.polarity == polarity]
        segments = extensions(group)
        assert len(segments) == 4
        check_extensions(path, group, segments)


def test_an_extended_value_that_no_line_gives_is_an_error(tmp_path):
    landings = sawtooth()
    landings[0].extended_vref = 0.3
    path = tmp_path / "landings.csv"
    write_landings(path, landings)
    group = [item for item in read_landings(path) if item.polarity == 1]
    with pytest.raises(ValueError, match="extended value"):
        check_extensions(path, group, extensions(group))


def test_a_garbled_or_missing_landings_file_is_an_error(tmp_path):
    path = tmp_path / "landings.csv"
    write_landings(path, sawtooth())
    path.write_text(path.read_text() + "1,0.5,x,0,0\n")
    with pytest.raises(ValueError, match="is not a landing"):
        read_landings(path)
    with pytest.raises(ValueError, match="not found"):
        read_landings(tmp_path / "absent.csv")


def test_a_garbled_sweep_is_an_error(tmp_path):
    path = tmp_path / "model_sweep.csv"
    good = "# written by the model sweep, corner tt, w1 64.00\ncycles,input_mhz,sndr_db,sfdr_db,spur_bin\n" \
           "17,0.10376,48.2,69.3,269\n101,0.61646,48.2,69.2,1715\n"
    path.write_text(good)
    assert read_sweep(path)[0] == "tt"
    path.write_text(good + "307,1.87,,67.7,39\n")
    with pytest.raises(ValueError, match="line 5"):
        read_sweep(path)


def test_sweep_records_are_prime_and_coherent():
    assert all(model_sweep.is_prime(cycles) for cycles in model_sweep.CYCLES)
    assert max(model_sweep.CYCLES) < model_sweep.SAMPLES / 2
    volts = model_sweep.stimulus(0.35)
    record = model_sweep.SAMPLES + model_sweep.LEAD_SAMPLES
    assert volts.size == record * len(model_sweep.CYCLES)
    # the lead-in repeats the end of the record's own period
    lead = model_sweep.LEAD_SAMPLES
    assert volts[:lead] == pytest.approx(volts[record - lead:record])
