import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402

F0 = 15e6


def biquad(freq, f0=F0, q=3.0, gain_db=-0.7):
    s = 2j * math.pi * freq
    w0 = 2 * math.pi * f0
    gain = 10 ** (gain_db / 20)
    return gain * s * w0 / q / (s**2 + s * w0 / q + w0**2)


def sweep(start=1e6, stop=100e6, per_decade=20):
    return np.logspace(math.log10(start), math.log10(stop), int(per_decade * math.log10(stop / start)) + 1)


def ragged_time(stop, count, seed):
    # steps spread over a factor of ten, as ngspice gives them
    steps = np.random.default_rng(seed).uniform(0.2, 2.0, count)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return time * stop / time[-1]


# read_table

def test_read_table_real_and_complex():
    table = measure.read_table(CASES / "measure_rc_ac.txt", ["frequency", "v(out)", "vr(out)"])
    freq = table["frequency"]
    expected = 1 / (1 + 2j * math.pi * freq * 1e3 * 1e-9)
    assert len(freq) == 7
    assert freq[0] == pytest.approx(1e3)
    assert np.iscomplexobj(table["v(out)"])
    assert np.allclose(table["v(out)"], expected, rtol=1e-6)
    assert not np.iscomplexobj(table["vr(out)"])
    assert np.allclose(table["vr(out)"], expected.real, rtol=1e-6)


@pytest.mark.parametrize("name", ["measure_short_line.txt", "measure_non_numeric.txt", "measure_header_only.txt"])
def test_read_table_garbled(name):
    with pytest.raises(ValueError):
        measure.read_table(CASES / name, ["frequency", "v(out)"])


def test_read_table_missing_column():
    with pytest.raises(ValueError, match="v\\(outp\\)"):
        measure.read_table(CASES / "measure_rc_ac.txt", ["frequency", "v(outp)"])


def test_read_table_missing_file():
    with pytest.raises(ValueError):
        measure.read_table(CASES / "no_such_table.txt", ["frequency"])


# fit_bandpass

def test_fit_bandpass_reference():
    freq = sweep()
    fit = measure.fit_bandpass(freq, biquad(freq))
    assert fit.f0_hz == pytest.approx(F0, rel=1e-3)
    assert fit.q == pytest.approx(3.0, rel=1e-3)
    assert fit.gain_db == pytest.approx(-0.7, abs=1e-3)


@pytest.mark.parametrize("f0, q, gain_db", [
    (14.2e6, 3.6, 1.2),
    (15.8e6, 2.4, -1.2),
    (15.0e6, 2.7, 0.7),
    (15.0e6, 3.3, -0.7),
])
def test_fit_bandpass_both_directions(f0, q, gain_db):
    freq = sweep()
    fit = measure.fit_bandpass(freq, biquad(freq, f0, q, gain_db))
    assert fit.f0_hz == pytest.approx(f0, rel=1e-3)
    assert fit.q == pytest.approx(q, rel=1e-3)
    assert fit.gain_db == pytest.approx(gain_db, abs=1e-3)


def test_fit_bandpass_inverted_output():
    freq = sweep()
    fit = measure.fit_bandpass(freq, -biquad(freq))
    assert fit.gain_db == pytest.approx(-0.7, abs=1e-3)
    assert fit.q == pytest.approx(3.0, rel=1e-3)


def test_fit_bandpass_sparse_sweep():
    freq = sweep(per_decade=10)
    fit = measure.fit_bandpass(freq, biquad(freq))
    assert fit.f0_hz == pytest.approx(F0, rel=1e-3)
    assert fit.q == pytest.approx(3.0, rel=1e-3)


@pytest.mark.parametrize("low_gain_db, high_gain_db, expected_f0", [
    (0.0, -6.0, 15e6),
    (-6.0, 0.0, 60e6),
])
def test_fit_bandpass_takes_larger_peak(low_gain_db, high_gain_db, expected_f0):
    freq = sweep(1e6, 300e6, 40)
    response = biquad(freq, 15e6, 10.0, low_gain_db) + biquad(freq, 60e6, 10.0, high_gain_db)
    fit = measure.fit_bandpass(freq, response)
    assert fit.f0_hz == pytest.approx(expected_f0, rel=0.01)


@pytest.mark.parametrize("start, stop", [(1e6, 12e6), (20e6, 100e6)])
def test_fit_bandpass_peak_at_end(start, stop):
    freq = sweep(start, stop, 40)
    with pytest.raises(ValueError, match="end"):
        measure.fit_bandpass(freq, biquad(freq))


def test_fit_bandpass_short_data():
    freq = np.array([14e6, 15e6, 16e6])
    with pytest.raises(ValueError):
        measure.fit_bandpass(freq, biquad(freq))


def test_fit_bandpass_non_finite():
    freq = sweep()
    response = biquad(freq)
    response[10] = complex(math.nan, 0)
    with pytest.raises(ValueError):
        measure.fit_bandpass(freq, response)


# tone

def test_tone_third_harmonic_on_ragged_steps():
    time = ragged_time(1e-6, 20000, seed=3)
    first = 0.05
    third = first * 10 ** (-40 / 20)
    signal = (0.3 + first * np.cos(2 * math.pi * F0 * time + math.radians(30))
              + third * np.cos(3 * 2 * math.pi * F0 * time + 1.0)
              + 0.004 * np.cos(2 * 2 * math.pi * F0 * time))
    result = measure.tone(time, signal, F0, 6)
    assert result.amplitude == pytest.approx(first, rel=1e-4)
    assert result.phase_deg == pytest.approx(30.0, abs=0.05)
    assert result.hd3_dbc == pytest.approx(-40.0, abs=0.1)


@pytest.mark.parametrize("hd3_dbc, phase_deg", [(-30.0, -60.0), (-50.0, 120.0)])
def test_tone_both_directions(hd3_dbc, phase_deg):
    time = ragged_time(0.8e-6, 16000, seed=5)
    first = 0.1
    third = first * 10 ** (hd3_dbc / 20)
    signal = (first * np.cos(2 * math.pi * F0 * time + math.radians(phase_deg))
              - third * np.sin(3 * 2 * math.pi * F0 * time))
    result = measure.tone(time, signal, F0, 9)
    assert result.amplitude == pytest.approx(first, rel=1e-4)
    assert result.phase_deg == pytest.approx(phase_deg, abs=0.05)
    assert result.hd3_dbc == pytest.approx(hd3_dbc, abs=0.1)


def test_tone_uses_last_periods():
    time = ragged_time(1e-6, 20000, seed=7)
    amplitude = np.where(time < 0.5e-6, 0.01, 0.08)
    result = measure.tone(time, amplitude * np.cos(2 * math.pi * F0 * time), F0, 6)
    assert result.amplitude == pytest.approx(0.08, rel=1e-4)


def test_tone_record_shorter_than_window():
    time = ragged_time(0.3e-6, 4000, seed=11)
    with pytest.raises(ValueError, match="shorter"):
        measure.tone(time, np.cos(2 * math.pi * F0 * time), F0, 6)


def test_tone_time_not_increasing():
    time = ragged_time(1e-6, 4000, seed=13)
    time[2000] = time[1999]
    with pytest.raises(ValueError, match="increasing"):
        measure.tone(time, np.cos(2 * math.pi * F0 * time), F0, 6)
    with pytest.raises(ValueError, match="increasing"):
        measure.tone(time[::-1], np.cos(2 * math.pi * F0 * time), F0, 6)


# step_loss_pct


def ramp_window(slope, loss_v, t_chop=25e-9):
    # a ramp of the given slope that drops loss_v at the chop edge
    def v(t):
        return slope * t - (loss_v if t > t_chop else 0.0)
    points = [t_chop - 18e-9, t_chop - 3e-9, t_chop + 5e-9]
    return tuple(value for t in points for value in (t, v(t)))


def test_step_loss_known_drop():
    # 8 mV/ns over 50 ns is 400 mV; a 12 mV drop is -3%
    mean, worst = measure.step_loss_pct([ramp_window(8e6, 12e-3)], 50e-9)
    assert mean == pytest.approx(-3.0, abs=1e-9)
    assert worst == pytest.approx(-3.0, abs=1e-9)


def test_step_loss_falling_ramp():
    # a falling ramp that loses charge moves up at the edge, and still reads a loss
    mean, _ = measure.step_loss_pct([ramp_window(-8e6, -12e-3)], 50e-9)
    assert mean == pytest.approx(-3.0, abs=1e-9)


def test_step_loss_gain_reads_positive():
    mean, _ = measure.step_loss_pct([ramp_window(8e6, -4e-3)], 50e-9)
    assert mean == pytest.approx(1.0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(12e-3, 4e-3), (4e-3, 12e-3)])
def test_step_loss_worst_in_both_orders(first, second):
    mean, worst = measure.step_loss_pct([ramp_window(8e6, first), ramp_window(8e6, second)], 50e-9)
    assert mean == pytest.approx(-2.0, abs=1e-9)
    assert worst == pytest.approx(-3.0, abs=1e-9)


def test_step_loss_window_scales():
    # the same drop over a window twice as long is half the share
    mean, _ = measure.step_loss_pct([ramp_window(8e6, 12e-3)], 100e-9)
    assert mean == pytest.approx(-1.5, abs=1e-9)


@pytest.mark.parametrize("sample", [
    (7e-9, 0.1, 22e-9, 0.1, 30e-9, 0.2),          # flat ramp
    (22e-9, 0.1, 7e-9, 0.2, 30e-9, 0.3),          # points out of order
    (7e-9, float("nan"), 22e-9, 0.2, 30e-9, 0.3),  # garbled value
])
def test_step_loss_bad_window(sample):
    with pytest.raises(ValueError):
        measure.step_loss_pct([sample], 50e-9)


def test_step_loss_no_window():
    with pytest.raises(ValueError):
        measure.step_loss_pct([], 50e-9)


# tian_return_ratio and loop_margin

def poles(freq, gain, *corners):
    s = 2j * math.pi * freq
    response = gain * np.ones(len(freq), dtype=complex)
    for corner in corners:
        response /= 1 + s / (2 * math.pi * corner)
    return response


def probed(freq, loop_gain, out_admittance, gate_admittance):
    # an amplifier that drives -G v(gate) into its output node, loaded by its own admittance
    # and, through the probe, by the gate's; its return ratio is G / (Yout + Ygate)
    g = loop_gain * (out_admittance + gate_admittance)
    total = g + out_admittance + gate_admittance
    voltage_run = ((g + gate_admittance) / total, -gate_admittance * out_admittance / total)
    current_run = (1 / total, gate_admittance / total)
    return voltage_run, current_run


def test_tian_recovers_return_ratio():
    freq = sweep(10, 10e9)
    s = 2j * math.pi * freq
    expected = poles(freq, 300, 1e5, 3e8)
    # an output resistance of 2 megohm against a 100 ff gate: not small against each other
    voltage_run, current_run = probed(freq, expected, 1 / 2e6 + s * 20e-15, s * 100e-15)
    ratio = measure.tian_return_ratio(voltage_run, current_run)
    assert np.allclose(ratio, expected, rtol=1e-9)


def test_tian_sign_of_positive_feedback():
    freq = sweep(10, 1e6)
    expected = poles(freq, -5, 1e4)
    voltage_run, current_run = probed(freq, expected, np.full(len(freq), 1e-6), np.full(len(freq), 1e-7))
    ratio = measure.tian_return_ratio(voltage_run, current_run)
    assert np.allclose(ratio, expected, rtol=1e-9)
    assert ratio[0].real < 0


def test_loop_margin_two_poles():
    gain, first, second = 1000.0, 1e3, 10e6
    freq = sweep(10, 10e9, per_decade=40)
    # |T| = 1 where (1 + u/first^2)(1 + u/second^2) = gain^2, u the squared frequency
    a, b, c = 1 / (first * second) ** 2, 1 / first**2 + 1 / second**2, 1 - gain**2
    ugf = math.sqrt((-b + math.sqrt(b * b - 4 * a * c)) / (2 * a))
    pm = 180 - math.degrees(math.atan(ugf / first) + math.atan(ugf / second))
    found = measure.loop_margin(freq, poles(freq, gain, first, second))
    assert found.dc_gain_db == pytest.approx(60, abs=1e-3)
    assert found.dc_phase_deg == pytest.approx(-math.degrees(math.atan(10 / first) + math.atan(10 / second)), abs=1e-6)
    assert found.ugf_hz == pytest.approx(ugf, rel=0.01)
    assert found.pm_deg == pytest.approx(pm, abs=0.3)


def test_loop_margin_phase_past_half_turn():
    # three poles at 100 kHz and a gain of 1000: unity at 9.95 times the pole, where the phase
    # is -252.8 degrees, which an angle wrapped to +-180 would read as +107.2
    freq = sweep(10, 10e9, per_decade=40)
    found = measure.loop_margin(freq, poles(freq, 1000, 1e5, 1e5, 1e5))
    assert found.ugf_hz == pytest.approx(math.sqrt(99) * 1e5, rel=0.01)
    assert found.pm_deg == pytest.approx(180 - 3 * math.degrees(math.atan(math.sqrt(99))), abs=0.3)
    assert found.pm_deg < 0


def test_loop_margin_low_gain_at_dc():
    # below unity at dc, 50 from a zero at 1 khz to a pole at 100 khz, then a pole at 10 mhz:
    # the crossing on the way up leads in phase, the one on the way down sets the margin
    freq = sweep(10, 10e9, per_decade=40)
    s = 2j * math.pi * freq
    ratio = 0.5 * (1 + s / (2 * math.pi * 1e3)) * poles(freq, 1, 1e5, 10e6)
    found = measure.loop_margin(freq, ratio)
    assert found.dc_gain_db == pytest.approx(20 * math.log10(0.5), abs=1e-3)
    assert found.ugf_hz > 1e7
    expected = abs(0.5 * (1 + 1j * found.ugf_hz / 1e3) / ((1 + 1j * found.ugf_hz / 1e5) * (1 + 1j * found.ugf_hz / 1e7)))
    assert expected == pytest.approx(1, rel=0.02)
    phase = math.degrees(math.atan(found.ugf_hz / 1e3) - math.atan(found.ugf_hz / 1e5) - math.atan(found.ugf_hz / 1e7))
    assert found.pm_deg == pytest.approx(180 + phase, abs=0.3)


@pytest.mark.parametrize("ratio, message", [
    (lambda freq: poles(freq, -100, 1e4), "not negative feedback"),
    (lambda freq: poles(freq, 0.5, 1e4), "never reaches unity"),
    (lambda freq: poles(freq, 1e6, 1e9), "still"),
])
def test_loop_margin_refuses(ratio, message):
    freq = sweep(10, 10e9)
    with pytest.raises(ValueError, match=message):
        measure.loop_margin(freq, ratio(freq))
