import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))

import model  # noqa: E402
import model_fit  # noqa: E402
import testbench as tb  # noqa: E402

CODES = [0, 8, 16, 24, 32, 40, 48, 56, 63]


def sweep(stop=0.17, step=0.005):
    count = int(round(2 * stop / step)) + 1
    return np.linspace(-stop, stop, count)


# gm against code

def test_quadratic_is_recovered():
    codes = np.array(CODES, float)
    values = 30e-6 + 0.7e-6 * codes - 2e-9 * codes**2
    fit = model_fit.fit_code(codes, values, 2)
    assert fit.coefficients == pytest.approx((30e-6, 0.7e-6, -2e-9), rel=1e-6)
    assert fit(32) == pytest.approx(30e-6 + 0.7e-6 * 32 - 2e-9 * 32**2, rel=1e-9)
    assert fit.worst_error_pct < 1e-6


def test_square_root_law_fits_within_a_fifth_of_a_percent():
    # gm of a pair in strong inversion follows the root of the dac current, 22 + code units
    codes = np.array(CODES, float)
    values = 57e-6 * np.sqrt((22 + codes) / 54)
    fit = model_fit.fit_code(codes, values, 3)
    assert fit(32) == pytest.approx(57e-6, rel=2e-3)
    assert fit(12) == pytest.approx(57e-6 * math.sqrt(34 / 54), rel=2e-3)
    assert fit.worst_error_pct < 0.2


@pytest.mark.parametrize("index", [1, 7])
@pytest.mark.parametrize("bump", [0.02, -0.02])
def test_worst_error_finds_one_bad_code_at_either_end_and_sign(index, bump):
    codes = np.array(CODES, float)
    values = 30e-6 + 0.5e-6 * codes
    values[index] *= 1 + bump
    fit = model_fit.fit_code(codes, values, 1)
    # a least-squares line leaves most of a lone 2% step at that code
    assert 1.2 < fit.worst_error_pct < 2.0
    residual = np.abs(np.array([fit(code) for code in codes]) / values - 1)
    assert int(np.argmax(residual)) == index


@pytest.mark.parametrize("codes, values, message", [
    ([0, 8, 16], [1.0, 2.0, float("nan")], "non-finite"),
    ([0, 8, 16], [1.0, 2.0, 3.0], "at least 4"),
    ([0, 16, 8, 24], [1.0, 2.0, 3.0, 4.0], "increasing"),
    ([0, 8, 16, 24], [1.0, 0.0, 3.0, 4.0], "zero"),
    ([0, 8, 16, 24], [1.0, 2.0, 3.0], "equal length"),
])
def test_code_fit_refuses_garbled_input(codes, values, message):
    with pytest.raises(ValueError, match=message):
        model_fit.fit_code(codes, values, 2)


# third-order term

@pytest.mark.parametrize("g3", [20e-6, -6e-6])
def test_cubic_is_recovered_with_its_sign(g3):
    v = sweep()
    current = 2e-9 + 57e-6 * v + 3e-6 * v**2 - g3 * v**3
    fit = model_fit.fit_cubic(v, current, 0.15)
    assert fit.gm == pytest.approx(57e-6, rel=1e-9)
    assert fit.g3 == pytest.approx(g3, rel=1e-6)
    assert fit.offset == pytest.approx(2e-9, rel=1e-6)


def test_points_beyond_the_span_are_left_out():
    v = sweep()
    current = 57e-6 * v - 20e-6 * v**3
    current[np.abs(v) > 0.1501] += 1e-3
    fit = model_fit.fit_cubic(v, current, 0.15)
    assert fit.g3 == pytest.approx(20e-6, rel=1e-6)


def test_fifth_order_term_moves_the_cubic_by_its_least_squares_share():
    # over +-0.15 V the best cubic of v^5 is about 0.218 v^3 - 0.0016 v (Chebyshev-like
    # projection on the sweep), so a g5 of 1e-3 adds about 0.2e-3 * 0.15^2 ... to g3
    v = sweep(0.15)
    current = 57e-6 * v - 1e-3 * v**5
    fit = model_fit.fit_cubic(v, current, 0.15)
    basis = np.column_stack([np.ones_like(v), v, v**2, v**3])
    expected = -np.linalg.lstsq(basis, current, rcond=None)[0][3]
    assert fit.g3 == pytest.approx(expected, rel=1e-9)
    assert 2e-5 < fit.g3 < 4e-5


@pytest.mark.parametrize("vin, current, span, message", [
    (sweep(0.1), None, 0.15, "both ends"),
    (sweep(0.17, 0.05), None, 0.15, "at least 7"),
    (sweep()[::-1], None, 0.15, "increasing"),
    (sweep(), "nan", 0.15, "non-finite"),
    (sweep(), None, 0.0, "positive"),
])
def test_cubic_fit_refuses_garbled_input(vin, current, span, message):
    values = 57e-6 * vin
    if current == "nan":
        values = values.copy()
        values[3] = math.nan
    with pytest.raises(ValueError, match=message):
        model_fit.fit_cubic(vin, values, span)


# excess phase and node admittance

def test_pole_gives_the_measured_lag():
    tau = model_fit.pole_tau(-1.7, 15e6)
    assert tau == pytest.approx(math.tan(math.radians(1.7)) / (2 * math.pi * 15e6), rel=1e-12)
    assert -math.degrees(math.atan(2 * math.pi * 15e6 * tau)) == pytest.approx(-1.7, abs=1e-9)


@pytest.mark.parametrize("phase", [0.5, -90.0, math.nan])
def test_pole_refuses_a_lead_or_a_right_angle(phase):
    with pytest.raises(ValueError):
        model_fit.pole_tau(phase, 15e6)


def test_node_admittance_inverts_two_drives():
    omega = 2 * math.pi * 15e6
    admittance = np.array([[63e-6 + 1j * omega * 1.79e-12, 176e-6 - 6e-6j],
                           [-176e-6 + 6e-6j, 8e-6 + 1j * omega * 1.78e-12]])
    impedance = np.linalg.inv(admittance)
    found = model_fit.node_admittance(impedance[:, 0], impedance[:, 1])
    assert np.allclose(found, admittance, rtol=1e-9, atol=0)
    c1, c2 = model.node_capacitance(found)
    assert c1 == pytest.approx(1.79e-12, rel=1e-9)
    assert c2 == pytest.approx(1.78e-12, rel=1e-9)


def admittance(c1, c2, cross=176e-6):
    omega = 2 * math.pi * 15e6
    return np.array([[63e-6 + 1j * omega * c1, cross - 6e-6j],
                     [-cross + 6e-6j, 8e-6 + 1j * omega * c2]])


def test_extra_capacitance_is_the_difference_of_the_diagonals_only():
    # conductance and cross terms differ between the two and must not reach the result
    transistor = admittance(1.79e-12, 1.70e-12, cross=180e-6)
    bare = admittance(1.40e-12, 1.48e-12)
    bare[0, 0] += 20e-6
    cx1, cx2 = model.extra_capacitance(transistor, bare)
    assert cx1 == pytest.approx(0.39e-12, rel=1e-6)
    assert cx2 == pytest.approx(0.22e-12, rel=1e-6)


@pytest.mark.parametrize("transistor, bare", [
    (admittance(1.30e-12, 1.78e-12), admittance(1.40e-12, 1.48e-12)),
    (admittance(1.79e-12, 1.30e-12), admittance(1.40e-12, 1.48e-12)),
    (admittance(math.nan, 1.78e-12), admittance(1.40e-12, 1.48e-12)),
])
def test_extra_capacitance_refuses_a_negative_or_garbled_node(transistor, bare):
    with pytest.raises(tb.BenchError):
        model.extra_capacitance(transistor, bare)


def test_drawn_gm_ratio_averages_both_cross_admittances():
    filter_model = model.model_filter()
    found = admittance(1.79e-12, 1.78e-12)
    found[0, 1] = 3 * 60e-6
    found[1, 0] = -3 * 56e-6
    assert model.drawn_gm_ratio(found, filter_model, 50e-6) == pytest.approx(1.16, rel=1e-9)


@pytest.mark.parametrize("column1, column2", [
    ([1 + 0j, 2 + 0j], [2 + 0j, 4 + 0j]),
    ([1 + 0j, complex(math.nan, 0)], [0j, 1 + 0j]),
    ([1 + 0j], [0j, 1 + 0j]),
])
def test_node_admittance_refuses_singular_or_garbled_drives(column1, column2):
    with pytest.raises(ValueError):
        model_fit.node_admittance(column1, column2)


# model filter read from the transistor filter

def test_model_filter_keeps_the_slice_counts_and_passives():
    lines, node1, node2, names, gm3, gm4 = model.model_filter()
    assert (node1, node2, gm3, gm4) == (5, 3, 3, 3)
    assert names == ["gm1", "gm2", "gm3a", "gm3b", "gm3c", "gm4a", "gm4b", "gm4c"]
    assert sum(line.startswith("ngm") for line in lines) == 8
    assert sum("rppd" in line for line in lines) == 4
    assert sum("cap_cmim" in line for line in lines) == 4
    assert ("ngm2 n1p n1n n1n n1p gmva gm={gm*kgm2} g3={g3*kgm2} tau={tau} ro={ro} cin={cin} cout={cout}"
            in lines)
    assert not any(" vss" in line or "cmfb" in line or "sampler_idle" in line for line in lines)


def test_model_filter_takes_only_capacitance_beyond_the_slices():
    lines = model.model_filter().lines
    assert sum(line.startswith("cx") for line in lines) == 4
    assert not any(line.startswith("g") for line in lines)
    assert "gx1" not in lines[0]


SLICE = model.Slice(gm=57e-6, tau=300e-12, g3=20e-6, ro=20e6, cin=21e-15, cout=60e-15)


def test_filter_instance_sets_each_node_its_own_capacitance():
    line = model.filter_instance("", ["a", "b", "c", "d", "e", "f"], SLICE, (387e-15, 298e-15))
    assert "cx1=3.870000e-13" in line
    assert "cx2=2.980000e-13" in line
    assert "gm=5.700000e-05" in line
    assert "gx" not in line


@pytest.mark.parametrize("extras", [(1e-13,), (1e-13, 2e-13, 0.0, 0.0), (1e-13, math.nan), (-1e-13, 2e-13)])
def test_filter_instance_refuses_garbled_capacitance(extras):
    with pytest.raises(tb.BenchError):
        model.filter_instance("", ["a", "b", "c", "d", "e", "f"], SLICE, extras)


def test_model_filter_refuses_an_unknown_device():
    text = (".subckt filter vdd vss inp inn n1p n1n n2p n2n\n"
            "xgm1 vdd vss inp inn n1p n1n vbp vbpc vbnc vbn cm1 gm_slice\n"
            "xgm4 vdd vss n1p n1n n2p n2n vbp vbpc vbnc vbn cm4 gm_slice\n"
            "xodd n1p n2p vss mystery_cell\n"
            ".ends filter\n")
    with pytest.raises(tb.BenchError, match="no model"):
        model.model_filter(text)
