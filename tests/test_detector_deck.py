import pytest

from bomret.detector_deck import header_gate, kick, ramp_control
from bomret.waveform import WaveformError

VDD = 1.8


def record(dips, split=True, gates=None):
    """Decisions at 1 us and 2 us; the node dips by dips[k] volts and the header gate rises to gates[k] before the split 2 ns later."""
    gates = gates or [0.0] * len(dips)
    time, fire, node, outp, outn, gate = [], [], [], [], [], []
    for k, (dip, rise) in enumerate(zip(dips, gates)):
        start = (k + 1) * 1e-6
        low = 1 if split else 0
        for offset, fired, moved, split_level in [(-10e-9, 0, 0, 0), (0, 0, 0, 0), (0.1e-9, 1, 0, 0),
                                                  (1.9e-9, 1, 1, 0), (2e-9, 1, 1, low), (5e-9, 1, 0, low),
                                                  (400e-9, 0, 0, 0)]:
            time.append(start + offset)
            fire.append(VDD * fired)
            node.append(0.9 - dip * moved)
            outp.append(VDD)
            outn.append(VDD * (1 - split_level))
            gate.append(rise * moved)
    return {"time": time, "v(fire)": fire, "v(n)": node, "v(xdetector.outp)": outp, "v(xdetector.outn)": outn,
            "v(xdetector.hdr_g)": gate}


def test_kick_is_the_move_by_the_split_in_vdd():
    assert kick(record([0.0036]), "v(n)", 1e-6, VDD) == pytest.approx(0.002, rel=1e-6)


def test_worst_decision_is_taken_in_either_order():
    assert kick(record([0.0018, 0.0054]), "v(n)", 2e-6, VDD) == pytest.approx(0.003, rel=1e-6)
    assert kick(record([0.0054, 0.0018]), "v(n)", 2e-6, VDD) == pytest.approx(0.003, rel=1e-6)


def test_decisions_after_the_trip_are_left_out():
    assert kick(record([0.0018, 0.0054]), "v(n)", 1e-6, VDD) == pytest.approx(0.001, rel=1e-6)


def test_no_split_fails():
    with pytest.raises(WaveformError):
        kick(record([0.0036], split=False), "v(n)", 1e-6, VDD)


def test_no_decision_fails():
    wave = record([0.0036])
    wave["v(fire)"] = [0.0] * len(wave["time"])
    with pytest.raises(WaveformError):
        kick(wave, "v(n)", 1e-6, VDD)


def test_ramp_reaches_its_levels_at_the_decisions():
    lines = ramp_control(1.8, 27, 16, 0.49, 18, 0.0005, "fine.txt").splitlines()
    start = float(next(line for line in lines if line.startswith("let vstart_ramp")).split("*")[1].strip(" ()")
                  .split("-")[0])
    assert start == pytest.approx(0.49)
    assert "alterparam tramp = 18.000u" in lines
    assert any(line.startswith("tran 10n 19.900u") for line in lines)


def test_header_gate_worst_in_vdd_in_either_order():
    assert header_gate(record([0, 0], gates=[0.18, 0.36]), 2e-6, VDD) == pytest.approx(0.2, rel=1e-6)
    assert header_gate(record([0, 0], gates=[0.36, 0.18]), 2e-6, VDD) == pytest.approx(0.2, rel=1e-6)


def test_header_gate_after_the_split_is_left_out():
    wave = record([0], gates=[0.0])
    wave["v(xdetector.hdr_g)"][-2] = VDD
    assert header_gate(wave, 1e-6, VDD) == pytest.approx(0.0)
