import math
from pathlib import Path
from typing import NamedTuple

import numpy as np


class BandpassFit(NamedTuple):
    f0_hz: float
    q: float
    gain_db: float


class Tone(NamedTuple):
    amplitude: float
    phase_deg: float
    hd3_dbc: float


def read_table(path, columns):
    """Read columns of an ngspice wrdata file written with wr_singlescale and
    wr_vecnames. A complex vector takes two adjacent columns of one name and
    comes back complex."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    if not lines:
        raise ValueError(f"{path}: empty file")

    names = lines[0].split()
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != len(names):
            raise ValueError(
                f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: non-numeric value") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: non-finite value")
        rows.append(values)
    if not rows:
        raise ValueError(f"{path}: no data rows")
    data = np.array(rows)

    table = {}
    for name in columns:
        found = [index for index, header in enumerate(names) if header == name]
        if not found:
            raise ValueError(f"{path}: no column {name}")
        if len(found) >= 2 and found[1] == found[0] + 1:
            table[name] = data[:, found[0]] + 1j * data[:, found[1]]
        else:
            table[name] = data[:, found[0]]
    return table


def checked_arrays(*arrays):
    arrays = [np.asarray(array) for array in arrays]
    length = len(arrays[0])
    for array in arrays:
        if array.ndim != 1 or len(array) != length:
            raise ValueError("arrays must be one-dimensional and of equal length")
        if not np.all(np.isfinite(array)):
            raise ValueError("non-finite value in data")
    return arrays


def fit_bandpass(freq_hz, response_complex, min_points=5):
    """Fit H = G (s w0/Q) / (s^2 + s w0/Q + w0^2) near the largest peak of an
    .ac response. Returns f0_hz, q and the gain at f0 in dB."""
    freq, response = checked_arrays(freq_hz, response_complex)
    freq = freq.astype(float)
    response = response.astype(complex)
    if len(freq) < min_points:
        raise ValueError(f"{len(freq)} points, at least {min_points} needed")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must be positive and increasing")

    magnitude = np.abs(response)
    peak = int(np.argmax(magnitude))
    if peak == 0 or peak == len(freq) - 1:
        raise ValueError("peak lies at an end of the sweep")

    # points above half the peak, widened to min_points
    low = peak
    while low > 0 and magnitude[low - 1] >= magnitude[peak] / 2:
        low -= 1
    high = peak
    while high < len(freq) - 1 and magnitude[high + 1] >= magnitude[peak] / 2:
        high += 1
    while high - low + 1 < min_points:
        if low > 0 and (high == len(freq) - 1 or peak - low <= high - peak):
            low -= 1
        else:
            high += 1
    window = slice(low, high + 1)

    # normalise s to the peak so the equations stay well conditioned
    w_peak = 2 * math.pi * freq[peak]
    s = 1j * 2 * math.pi * freq[window] / w_peak
    h = response[window]

    # H (s^2 + a1 s + a0) = b s, reweighted by the last denominator
    weight = np.ones(len(s))
    for _ in range(8):
        matrix = np.column_stack([s, -h * s, -h]) * weight[:, None]
        target = h * s**2 * weight
        real_matrix = np.vstack([matrix.real, matrix.imag])
        real_target = np.concatenate([target.real, target.imag])
        (b, a1, a0), *_ = np.linalg.lstsq(real_matrix, real_target, rcond=None)
        denominator = np.abs(s**2 + a1 * s + a0)
        if not np.all(denominator > 0):
            break
        weight = 1 / denominator

    if not (a0 > 0 and a1 > 0):
        raise ValueError("fit gives no stable resonance")
    w0 = math.sqrt(a0) * w_peak
    q = math.sqrt(a0) / a1
    gain = abs(b / a1)
    if gain == 0:
        raise ValueError("fit gives zero gain")
    return BandpassFit(float(w0 / (2 * math.pi)), float(q), float(20 * math.log10(gain)))


def _lagrange_cubic(time, signal, points):
    """Four-point Lagrange interpolation on a non-uniform grid."""
    index = np.clip(np.searchsorted(time, points) - 2, 0, len(time) - 4)
    nodes = index[:, None] + np.arange(4)
    t = time[nodes]
    y = signal[nodes]
    result = np.zeros(len(points))
    for j in range(4):
        basis = np.ones(len(points))
        for k in range(4):
            if k != j:
                basis *= (points - t[:, k]) / (t[:, j] - t[:, k])
        result += basis * y[:, j]
    return result


def tone(time_s, signal, freq_hz, cycles, samples_per_cycle=64):
    """Fundamental amplitude, phase (degrees, against cos 2 pi f t on the
    simulation time) and third harmonic of the last cycles periods."""
    time, values = checked_arrays(time_s, signal)
    time = time.astype(float)
    values = values.astype(float)
    if freq_hz <= 0:
        raise ValueError("frequency must be positive")
    if int(cycles) != cycles or cycles < 1:
        raise ValueError("cycles must be a positive integer")
    cycles = int(cycles)
    if len(time) < 4 or np.any(np.diff(time) <= 0):
        raise ValueError("time must be increasing, with four points or more")

    span = cycles / freq_hz
    start = time[-1] - span
    if start < time[0] - 1e-9 * span:
        raise ValueError(
            f"record of {time[-1] - time[0]:.4g} s is shorter than the {span:.4g} s window")

    count = cycles * samples_per_cycle
    uniform = start + np.arange(count) * (span / count)
    spectrum = np.fft.rfft(_lagrange_cubic(time, values, uniform)) / count

    first = 2 * abs(spectrum[cycles])
    third = 2 * abs(spectrum[3 * cycles])
    if first == 0:
        raise ValueError("no fundamental in the record")
    phase = np.angle(spectrum[cycles]) - 2 * math.pi * freq_hz * start
    phase_deg = math.degrees(math.remainder(phase, 2 * math.pi))
    hd3 = 20 * math.log10(third / first) if third > 0 else -math.inf
    return Tone(float(first), float(phase_deg), float(hd3))


def step_loss_pct(samples, window_s):
    """Charge lost at the replica's mid-window chop, in % of the step a whole window gives.

    samples holds one (t_far, v_far, t_near, v_near, t_after, v_after) tuple a window: two
    points of the ramp before the chop edge, which give its slope, and one after the chopper
    has settled. The loss is the point after against the line through the first two, over
    the slope times the window, so a ramp that loses charge at the edge reads negative.
    Returns the mean and the worst (most negative) of the windows."""
    if not samples:
        raise ValueError("no window to measure")
    losses = []
    for sample in samples:
        t_far, v_far, t_near, v_near, t_after, v_after = (float(value) for value in sample)
        if not all(math.isfinite(value) for value in sample):
            raise ValueError("non-finite value in data")
        if not t_far < t_near < t_after:
            raise ValueError("the points of a window are not in time order")
        slope = (v_near - v_far) / (t_near - t_far)
        if slope == 0:
            raise ValueError("the ramp before the chop is flat")
        expected = v_near + slope * (t_after - t_near)
        losses.append(100 * (v_after - expected) / (slope * window_s))
    return sum(losses) / len(losses), min(losses)


class LoopMargin(NamedTuple):
    dc_gain_db: float
    dc_phase_deg: float
    ugf_hz: float
    pm_deg: float


def tian_return_ratio(voltage_run, current_run):
    """Return ratio of a loop broken by a series voltage probe and a shunt current probe at
    one node (Tian's method). Each run is (v, i): the node's voltage and the probe's current,
    from the node through the probe, with the voltage probe driven in the first run and the
    current probe, which feeds the node, in the second. A loop in negative feedback gives a
    positive ratio at low frequency."""
    v1, i1, v2, i2 = checked_arrays(*voltage_run, *current_run)
    return -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))


def loop_margin(freq_hz, ratio, dc_phase_limit_deg=30):
    """Low-frequency gain and phase, unity-gain frequency and phase margin of a return ratio.
    The phase is unwrapped from the lowest frequency, so a phase past -180 degrees at a
    crossing gives a negative margin. Where the gain crosses unity more than once, the
    crossing with the least margin is taken."""
    freq, ratio = checked_arrays(freq_hz, ratio)
    freq = freq.astype(float)
    ratio = ratio.astype(complex)
    if len(freq) < 2:
        raise ValueError("at least two points needed")
    if np.any(freq <= 0) or np.any(np.diff(freq) <= 0):
        raise ValueError("frequencies must be positive and increasing")
    magnitude = np.abs(ratio)
    if np.any(magnitude == 0):
        raise ValueError("zero loop gain in the sweep")

    phase = np.degrees(np.unwrap(np.angle(ratio)))
    dc_phase = float(phase[0])
    if abs(dc_phase) > dc_phase_limit_deg:
        raise ValueError(f"phase at {freq[0]:.3g} Hz is {dc_phase:.1f} deg: not negative feedback")
    if np.all(magnitude < 1):
        raise ValueError("loop gain never reaches unity")
    if magnitude[-1] >= 1:
        raise ValueError(f"loop gain is still {20 * math.log10(magnitude[-1]):.1f} dB at {freq[-1]:.3g} Hz")

    # crossings in either direction, on log frequency and log gain
    log_freq = np.log10(freq)
    log_magnitude = np.log10(magnitude)
    above = magnitude >= 1
    crossings = []
    for k in np.nonzero(above[:-1] != above[1:])[0]:
        share = log_magnitude[k] / (log_magnitude[k] - log_magnitude[k + 1])
        at = log_freq[k] + share * (log_freq[k + 1] - log_freq[k])
        phase_at = phase[k] + share * (phase[k + 1] - phase[k])
        crossings.append((180 - abs(phase_at), 10**at))
    margin, ugf = min(crossings)
    return LoopMargin(float(20 * math.log10(magnitude[0])), dc_phase, float(ugf), float(margin))
