import re

import numpy as np
import pytest

from akimbo_pipe import main_bench
from akimbo_pipe.ngspice import BenchError
from akimbo_pipe.sinefit import fit_sine

# -1 dBFS of the 0.4 V differential full scale
AMPLITUDE_V = 0.356500
OMEGA = 2 * np.pi * 29 / 64 / 40.0
PHASE = np.radians(17.0)
# codes read at clock falls, five periods after the edges that sampled them
READS_NS = 3000.1 + 40.0 * np.arange(64)
NOMINAL_NS = READS_NS - 200.0
QUIET = {name: 0.0 for name in main_bench.QUIET}


def codes_of(volts):
    return 127.5 + 320.0 * np.asarray(volts)


def transistor_fit(delay_ns):
    return fit_sine(codes_of(AMPLITUDE_V * np.sin(OMEGA * (NOMINAL_NS + delay_ns) + PHASE)), 29 / 64)


def fake_model(monkeypatch, spike=0.0):
    """The model quantises nothing: its codes follow the volts that it is handed."""
    handed = {}

    def model_codes(parameters, sampled, volts, w1, folder):
        handed.update(sampled=np.array(sampled), volts=np.array(volts), w1=w1)
        codes = codes_of(volts)
        codes[10] += spike
        return codes

    monkeypatch.setattr(main_bench.model_bench, "model_codes", model_codes)
    return handed


@pytest.mark.parametrize("delay_ns", [0.35, -0.35, 1.2])
def test_model_samples_at_the_transistors_instant(tmp_path, monkeypatch, delay_ns):
    handed = fake_model(monkeypatch)
    agreement = main_bench.model_agreement(QUIET, tmp_path, READS_NS, transistor_fit(delay_ns), 64.25)
    assert agreement.delay_ns == pytest.approx(delay_ns, abs=1e-6)
    assert handed["sampled"] == pytest.approx(NOMINAL_NS + delay_ns, abs=1e-6)
    assert handed["w1"] == 64.25
    assert agreement.rms == pytest.approx(0.0, abs=1e-6)


def test_model_sine_is_at_minus_1_dbfs(tmp_path, monkeypatch):
    handed = fake_model(monkeypatch)
    main_bench.model_agreement(QUIET, tmp_path, READS_NS, transistor_fit(0.1), 64.0)
    expected = AMPLITUDE_V * np.sin(OMEGA * handed["sampled"] + PHASE)
    assert handed["volts"] == pytest.approx(expected, abs=1e-5)
    assert np.max(np.abs(handed["volts"])) == pytest.approx(AMPLITUDE_V, abs=2e-3)


def test_one_code_apart_sets_the_rms(tmp_path, monkeypatch):
    fake_model(monkeypatch, spike=4.0)
    agreement = main_bench.model_agreement(QUIET, tmp_path, READS_NS, transistor_fit(0.0), 64.0)
    # 4 codes on one sample of 64 is 0.5 rms, less the share that the fitted sine takes up
    assert 0.45 < agreement.rms < 0.5


def test_a_sample_slip_fails_before_the_model_runs(tmp_path, monkeypatch):
    handed = fake_model(monkeypatch)
    with pytest.raises(BenchError, match="sampling edges"):
        main_bench.model_agreement(QUIET, tmp_path, READS_NS, transistor_fit(2.5), 64.0)
    assert not handed


def test_deck_drives_the_sine_at_minus_1_dbfs(tmp_path):
    netlist = tmp_path / "stage1.spice"
    netlist.write_text(".subckt stage1 a b\nxpart a b part\n.ends\n.subckt part a b\nr1 a b 1\n.ends\n")
    deck = main_bench.write_deck({"vdd": 1.2, "header": tmp_path / "header.lib", "netlist": netlist}, tmp_path)
    text = deck.read_text()
    plus = re.search(r"^vinp inp_source 0 sin\(0\.6 (\S+) (\S+) 0 0 (\S+)\)", text, re.M)
    minus = re.search(r"^vinn inn_source 0 sin\(0\.6 -(\S+) (\S+) 0 0 (\S+)\)", text, re.M)
    assert plus and minus
    for match in (plus, minus):
        half, frequency, phase = (float(value) for value in match.groups())
        assert half == pytest.approx(AMPLITUDE_V / 2, abs=1e-5)
        assert frequency == pytest.approx(11.328125e6)
        assert phase == pytest.approx(17.0)
    assert "* sine at -1.0 dBFS" in text
