# ============================================================================
# test_model.py  tests of the fitted model and its bench arithmetic
# ============================================================================
import math

import numpy as np
import pytest

from vigquotient import model_bench
from vigquotient.measure import MeasureError
from vigquotient.model import Adder, Divider, SquarerLaw, error_pct_fs, offset_sigma

K = 28e-6
OVERDRIVE = np.arange(0.0, 1.2001, 0.002)


# ----------------------------------------------------------------------------
# Square law and bow
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("divisor", [0.3, 0.45, 0.8])
@pytest.mark.parametrize("dividend", [-0.3, 0.1, 0.3])
def test_pure_square_law_gives_the_identity_exactly(divisor, dividend):
    law = SquarerLaw.square(K)
    divider = Divider(divisor=law, dividend=law)
    assert divider.output(divisor, dividend) == pytest.approx(0.3 * dividend / (2 * divisor), abs=1e-12)


def test_fitted_square_law_gives_the_identity():
    law = SquarerLaw.fit(OVERDRIVE, K * OVERDRIVE ** 2)
    assert law.k == pytest.approx(K, rel=1e-9)
    assert Divider(divisor=law, dividend=law).output(0.5, 0.3) == pytest.approx(0.09, abs=1e-9)


def bowed_quotient(divisor, dividend, theta, reference=0.3):
    """Root of -(4 b v + theta (6 b^2 v + 2 v^3)) + 2 r c + theta (3 r^2 c + c^3 / 4) = 0."""
    right = 2 * reference * dividend + theta * (3 * reference ** 2 * dividend + dividend ** 3 / 4)
    roots = np.roots([2 * theta, 0, 4 * divisor + 6 * theta * divisor ** 2, -right])
    real = [root.real for root in roots if abs(root.imag) < 1e-12]
    return min(real, key=abs)


@pytest.mark.parametrize("divisor", [0.3, 0.55, 0.8])
def test_known_bow_gives_its_known_error(divisor):
    theta = 0.2
    law = SquarerLaw.fit(OVERDRIVE, K * (OVERDRIVE ** 2 + theta * OVERDRIVE ** 3))
    found = Divider(divisor=law, dividend=law).output(divisor, 0.3)
    assert found == pytest.approx(bowed_quotient(divisor, 0.3, theta), abs=1e-7)
    # the bow is no error at V_B = V_R and a gain loss above it
    if divisor > 0.3:
        assert found < 0.15 * 0.3 / divisor - 1e-3


def test_threshold_offset_bends_the_transfer():
    law = SquarerLaw.square(K)
    divider = Divider(divisor=law, dividend=law, threshold_offset=0.01)
    assert divider.output(0.8, 0.3) == pytest.approx(0.31 * 0.3 / (2 * 0.81), abs=1e-9)


def test_pool_and_buffer_errors_enter_with_their_signs():
    law = SquarerLaw.square(K)
    plain = Divider(divisor=law, dividend=law)
    # pool A adds 2 mV to its divisor gate, which moves N up by 1 mV
    shifted = Divider(divisor=law, dividend=law, pool_a=Adder(offset=0.002))
    assert shifted.output(0.5, 0.0) - plain.output(0.5, 0.0) == pytest.approx(0.001, abs=1e-6)
    buffered = Divider(divisor=law, dividend=law, buffer_offset=-0.003)
    assert buffered.output(0.5, 0.1) - plain.output(0.5, 0.1) == pytest.approx(-0.003, abs=1e-12)


def test_pole_is_the_pairs_gm_over_the_node_capacitance():
    law = SquarerLaw.square(K)
    divider = Divider(divisor=law, dividend=law, node_capacitance=1e-12)
    assert divider.pole_hz(0.3) == pytest.approx(4 * K * 0.3 / (2 * math.pi * 1e-12), rel=1e-6)


# ----------------------------------------------------------------------------
# Garbled inputs
# ----------------------------------------------------------------------------

def test_law_fit_fails_on_short_or_garbled_tables():
    with pytest.raises(MeasureError):
        SquarerLaw.fit(OVERDRIVE[:5], K * OVERDRIVE[:5] ** 2)
    with pytest.raises(MeasureError):
        SquarerLaw.fit(OVERDRIVE[::-1], K * OVERDRIVE[::-1] ** 2)
    short = OVERDRIVE[OVERDRIVE < 0.6]
    with pytest.raises(MeasureError):
        SquarerLaw.fit(short, K * short ** 2)
    jagged = K * OVERDRIVE ** 2 * (1 + 0.05 * np.sign(np.sin(OVERDRIVE * 200)))
    with pytest.raises(MeasureError):
        SquarerLaw.fit(OVERDRIVE, jagged)


def test_no_balance_fails():
    law = SquarerLaw.square(K)
    with pytest.raises(MeasureError):
        Divider(divisor=law, dividend=law).output(0.01, 0.3)


def test_bench_fails_outside_signoff(monkeypatch):
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    with pytest.raises(MeasureError):
        model_bench.grid_points()


def test_grid_holds_the_corner_point(monkeypatch):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    points, own = model_bench.grid_points()
    assert own == (27.0, 3.3) and own in points and (-40, 3.0) in points and (125, 3.6) in points


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_agreement_is_the_worst_difference_either_way():
    assert error_pct_fs([0.1, 0.05], [0.1015, 0.05]) == pytest.approx(1.0)
    assert error_pct_fs([0.1015, 0.05], [0.1, 0.05]) == pytest.approx(1.0)
    assert error_pct_fs([0.0, 0.003], [0.0015, 0.0]) == pytest.approx(2.0)
    with pytest.raises(MeasureError):
        error_pct_fs([0.1], [0.1, 0.2])


def test_worst_grid_error_picks_the_largest_in_either_order():
    law = SquarerLaw.square(K)
    good = Divider(divisor=law, dividend=law)
    bad = Divider(divisor=law, dividend=law, buffer_offset=0.003)
    for models in ({(27, 3.0): good, (125, 3.6): bad}, {(125, 3.6): bad, (27, 3.0): good}):
        error, point, _, _ = model_bench.worst_error(models)
        assert point == (125, 3.6) and error == pytest.approx(2.0, abs=1e-6)
    with pytest.raises(MeasureError):
        model_bench.worst_error({})


def test_offset_sigma_adds_in_quadrature():
    assert offset_sigma([("a", 0.003, 1.0), ("b", 0.008, 0.5)]) == pytest.approx(0.005)
    with pytest.raises(MeasureError):
        offset_sigma([])
    with pytest.raises(MeasureError):
        offset_sigma([("a", -0.001, 1.0)])


def test_adder_fit_reads_offset_and_gain():
    difference = np.linspace(-0.15, 0.15, 7)
    adder = model_bench.fit_adder(difference, 0.0005 - 0.002 * difference)
    assert adder.offset == pytest.approx(0.0005) and adder.gain_error == pytest.approx(-0.002)


def test_pair_sigma_of_the_divisor_pair():
    # two 3u by 10u units a side, 7 mV um over sqrt(60 um2), times sqrt(2)
    sigma = model_bench.pair_sigma("circuits/vq_core.sp", "xdivisor_a1", "xdivisor_a2")
    assert sigma == pytest.approx(math.sqrt(2) * 7e-3 / math.sqrt(60))
    with pytest.raises(MeasureError):
        model_bench.pair_sigma("circuits/vq_core.sp", "xnothing")


def test_diode_gm_over_current():
    voltage = np.linspace(0.8, 1.6, 401)
    current = 50e-6 * (voltage - 0.7) ** 2
    at = 50e-6 * 0.35 ** 2
    assert model_bench.transconductance_ratio(current, voltage, at) == pytest.approx(2 / 0.35, rel=1e-3)


def test_noise_integral_of_a_flat_density():
    frequency = np.logspace(2, 8, 121)
    density = np.full(frequency.size, 100e-9)
    spot, rms = model_bench.noise_figures(frequency, density, 1e6)
    assert spot == pytest.approx(100e-9)
    assert rms == pytest.approx(100e-9 * math.sqrt(1e6 - 100), rel=1e-3)
    with pytest.raises(MeasureError):
        model_bench.noise_figures(frequency, density, 1e9)
    with pytest.raises(MeasureError):
        model_bench.noise_figures(frequency[::-1], density, 1e6)


def test_trim_lines_follow_the_code():
    lines = model_bench.trim_lines(5)
    assert "vtrim0     trim0      0  {vdd}" in lines and "vtrim1     trim1      0  0" in lines
    assert "vtrim2     trim2      0  {vdd}" in lines and "vtrim3     trim3      0  0" in lines
    with pytest.raises(MeasureError):
        model_bench.trim_lines(16)


# ----------------------------------------------------------------------------
# Output pole with the buffer
# ----------------------------------------------------------------------------

def buffer_table(pole):
    frequency = np.logspace(3, 9, 241)
    response = 1 / (1 + 1j * frequency / pole) if pole else np.ones(frequency.size, complex)
    return tuple(zip(frequency, response.real, response.imag))


def test_bandwidth_of_the_loop_pole_alone_and_with_a_buffer():
    law = SquarerLaw.square(K)
    divider = Divider(divisor=law, dividend=law, node_capacitance=1e-12)
    pole = divider.pole_hz(0.3)
    assert divider.bandwidth_hz(0.3) == pytest.approx(pole, rel=2e-3)
    flat = Divider(divisor=law, dividend=law, node_capacitance=1e-12, buffer_response=buffer_table(0))
    assert flat.bandwidth_hz(0.3) == pytest.approx(pole, rel=2e-3)
    # two equal poles fall 3 dB at sqrt(sqrt(2) - 1) of either
    equal = Divider(divisor=law, dividend=law, node_capacitance=1e-12, buffer_response=buffer_table(pole))
    assert equal.bandwidth_hz(0.3) == pytest.approx(pole * math.sqrt(math.sqrt(2) - 1), rel=2e-3)


def test_buffer_response_must_cover_the_band():
    law = SquarerLaw.square(K)
    short = buffer_table(0)[:40]
    with pytest.raises(MeasureError):
        Divider(divisor=law, dividend=law, node_capacitance=1e-12, buffer_response=short).bandwidth_hz(0.3)


# ----------------------------------------------------------------------------
# Fit from block tables
# ----------------------------------------------------------------------------

def block_tables(capacitance=1.2e-12, conductance=30e-9):
    gate = np.arange(0.6, 2.4001, 0.002)
    bare_threshold = 0.69
    overdrive = gate - 0.5 - bare_threshold
    on = np.clip(overdrive, 0, None)
    frequency = np.array([1e5, 2e5, 3e5])
    admittance = conductance + 2j * np.pi * frequency * capacitance
    current = np.arange(1.0, 40.01, 0.5)
    divisor = np.linspace(0.3, 0.8, 11)
    node = np.linspace(1.35, 1.65, 13)
    return {
        "laws": np.column_stack([gate, 2 * K * on ** 2, gate, K * on ** 2, gate, 1.05 * K * on ** 2]),
        "core": np.column_stack([frequency, admittance.real, admittance.imag]),
        "buffer": np.array(buffer_table(20e6)),
        "mirrors": np.column_stack([current, 0.8 + np.sqrt(current * 1e-6 / 100e-6), current,
                                    0.7 + np.sqrt(current * 1e-6 / 20e-6)]),
        "pool_x": np.column_stack([divisor, 0.001 + 0.002 * divisor]),
        "pools": np.column_stack([node, -0.0005 - 0.001 * (1.5 - node), node, 0.0002 - 0.001 * (node - 1.5)]),
        "buffer_offset": -0.0004,
        "node_current": 2e-9,
    }


def test_fit_reads_each_block_table():
    point = {"vtg": 1.2, "vs": 0.5, "vcp": 1.5, "drain": 2.2}
    model = model_bench.fit_divider(point, block_tables())
    assert model.threshold_offset == pytest.approx(0.01)
    assert model.reference == pytest.approx(0.3)
    assert model.divisor.k == pytest.approx(K, rel=1e-6)
    assert model.dividend.k == pytest.approx(1.05 * K, rel=1e-6)
    assert model.node_capacitance == pytest.approx(1.2e-12)
    assert model.node_conductance == pytest.approx(30e-9)
    assert model.pool_x.offset == pytest.approx(0.001) and model.pool_x.gain_error == pytest.approx(0.002)
    assert model.pool_a.offset == pytest.approx(-0.0005) and model.pool_a.gain_error == pytest.approx(-0.001)
    assert model.pool_b.offset == pytest.approx(0.0002) and model.pool_b.gain_error == pytest.approx(-0.001)
    assert model.buffer_offset == -0.0004 and model.node_current == 2e-9


def test_fit_refuses_tables_that_do_not_hold_together():
    point = {"vtg": 1.2, "vs": 0.5, "vcp": 1.5, "drain": 2.2}
    dark = block_tables()
    dark["laws"][:, 1] = 0.0
    with pytest.raises(MeasureError):
        model_bench.fit_divider(point, dark)
    with pytest.raises(MeasureError):
        model_bench.fit_divider(point, block_tables(capacitance=-1e-12))
