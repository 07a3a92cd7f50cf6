import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import characterise  # noqa: E402
import codemap  # noqa: E402

CASES = ROOT / "tests" / "cases"


# GM FIT

def gm_table(terms, tails):
    """Nested sweep as the bench writes it: log tail first, input -2 mV then +2 mV."""
    a, b, r, c = terms
    gm = 1 / (a / tails + b / np.sqrt(tails) + r + c * np.sqrt(tails))
    scale = np.concatenate([np.log(tails), np.log(tails)])
    current = np.concatenate([gm * 2e-3, -gm * 2e-3])
    voltage = np.concatenate([0.3 - 2e3 * tails, 0.3 - 2e3 * tails])
    return {"v-sweep": scale, "ion": current, "vis": voltage}


def test_gm_fit_recovers_the_terms():
    terms = (0.067, 0.87, 13.5e3, -3.1e5)
    tails = np.geomspace(0.5e-6, 250e-6, 81)
    values, (error, beyond), sweep = characterise.fit_gm(gm_table(terms, tails))
    assert values["gm_a"] == pytest.approx(terms[0], rel=1e-6)
    assert values["gm_r"] == pytest.approx(terms[2], rel=1e-6)
    assert error < 1e-9 and beyond < 1e-9
    assert sweep["rest"] == pytest.approx(np.zeros_like(tails), abs=1e-15)
    assert sweep["voltage"] == pytest.approx(0.3 - 2e3 * tails)


def test_gm_fit_refuses_a_negative_gm():
    table = gm_table((0.067, 0.87, 13.5e3, 0), np.geomspace(0.5e-6, 250e-6, 81))
    table["ion"] = -table["ion"]
    with pytest.raises(characterise.BenchError):
        characterise.fit_gm(table)


def test_gm_fit_refuses_unequal_halves():
    table = gm_table((0.067, 0.87, 13.5e3, 0), np.geomspace(0.5e-6, 250e-6, 81))
    table["v-sweep"] = table["v-sweep"][:-1]
    table["ion"] = table["ion"][:-1]
    with pytest.raises(characterise.BenchError):
        characterise.fit_gm(table)


# EVEN-ORDER FIT

def even_table(terms, tails):
    """Nested sweep as the bench writes it: log tail first, ZP at -20, 0, +20 mV."""
    a, b, c, d = terms
    h2 = a / np.sqrt(tails) + b + c * np.sqrt(tails) + d * tails
    gm = 50e-6
    step = characterise.EVEN_STEP
    parts = [gm * (vd + h2 * vd * vd) for vd in (step, 0.0, -step)]
    return {"v-sweep": np.tile(np.log(tails), 3), "ion": np.concatenate(parts)}


def test_even_fit_recovers_the_terms():
    terms = (-1.04e-3, 0.507, -98.0, 1.08e4)
    tails = np.geomspace(0.5e-6, 250e-6, 81)
    values, error, top = characterise.fit_even(even_table(terms, tails))
    assert values["h2_b"] == pytest.approx(terms[1], rel=1e-6)
    assert values["h2_d"] == pytest.approx(terms[3], rel=1e-6)
    assert error < 1e-9
    assert top == pytest.approx(terms[0] / 1e-2 + terms[1] + terms[2] * 1e-2 + terms[3] * 1e-4, rel=1e-3)


def test_even_fit_refuses_unequal_parts():
    table = even_table((0, 0.5, 0, 0), np.geomspace(0.5e-6, 250e-6, 81))
    table["v-sweep"] = table["v-sweep"][:-1]
    table["ion"] = table["ion"][:-1]
    with pytest.raises(characterise.BenchError):
        characterise.fit_even(table)


# POLES AND NODE ADMITTANCES

def test_lag_of_a_single_pole():
    omega = 2 * math.pi * 1e6
    transfer = 1 / (1 + 1j * omega * 4e-9)
    assert characterise.lag(transfer, omega) == pytest.approx(4e-9, rel=1e-3)


def test_loop_inductance_of_a_parallel_pair():
    omega = 2 * math.pi * 1e6
    inductive = 1j * omega * 75e-6
    inductance, resistance = characterise.loop_inductance(inductive * 5850 / (inductive + 5850), omega)
    assert inductance == pytest.approx(75e-6)
    assert resistance == pytest.approx(5850)


def test_loop_inductance_refuses_a_capacitive_port():
    with pytest.raises(characterise.BenchError):
        characterise.loop_inductance(30 - 400j, 2 * math.pi * 1e6)


def test_lag_refuses_an_inverted_transfer():
    with pytest.raises(characterise.BenchError):
        characterise.lag(-1 + 0.01j, 1e6)


def test_extra_admittance_of_known_elements():
    omega = 2 * math.pi * 1e6
    cap_a, cap_b, cap_ba, conductance_a = 0.2e-12, 0.15e-12, 50e-15, 1e-7
    one = {"go_a": 0.02, "go_b": 0.0, "go_c": 0.0, "go_d": 0.0, "co": 0.1e-12, "gzp": 20e-9, "czp": 0.3e-12,
           "cf": 0.0}
    two = {"gzp": 25e-9, "czp": 0.4e-12, "gzn": 15e-9, "czn": 0.2e-12, "cf": 0.0}
    op = {"is1": 20e-6}
    capacitor = 1j * omega * 9.8e-12
    node_a = conductance_a + 0.02 * 20e-6 + 25e-9 + 1j * omega * (cap_a + cap_ba + 0.1e-12 + 0.4e-12)
    node_b = 20e-9 + 15e-9 + 1j * omega * (cap_b + cap_ba + 0.3e-12 + 0.2e-12)
    # The current into A from B carries ccta1's transconductance, which must not enter.
    matrix = np.array([[node_a + capacitor, 60e-6 - 1j * omega * cap_ba],
                       [-1j * omega * cap_ba, node_b + capacitor]])
    values = characterise.extra_admittance(matrix, capacitor, one, two, op, 1e6)
    assert values["cxa"] == pytest.approx(cap_a)
    assert values["cxb"] == pytest.approx(cap_b)
    assert values["cxba"] == pytest.approx(cap_ba)
    assert values["gxa"] == pytest.approx(conductance_a)
    assert values["gxb"] == pytest.approx(0, abs=1e-15)


def test_extra_admittance_leaves_ccta1_feedthrough_to_its_card():
    omega = 2 * math.pi * 1e6
    feedthrough, coupling = 40e-15, 60e-15
    zero = {"go_a": 0.0, "go_b": 0.0, "go_c": 0.0, "go_d": 0.0, "co": 0.0, "gzp": 0.0, "czp": 0.0,
            "gzn": 0.0, "czn": 0.0}
    one = dict(zero, cf=feedthrough)
    two = dict(zero, cf=0.0)
    # ccta1's ZP to ON capacitance and the wiring both join B to A.
    total = feedthrough + coupling
    node = 1j * omega * (total + 1e-12)
    matrix = np.array([[node, 0], [-1j * omega * total, node]])
    values = characterise.extra_admittance(matrix, 1j * omega * 1e-12, one, two, {"is1": 1e-6}, 1e6)
    assert values["cxba"] == pytest.approx(coupling)
    assert values["cxa"] == pytest.approx(0, abs=1e-20)
    assert values["cxb"] == pytest.approx(0, abs=1e-20)


def test_extra_admittance_refuses_a_capacitor_that_is_not_one():
    matrix = np.zeros((2, 2), dtype=complex)
    values = {"go_a": 0, "go_b": 0, "go_c": 0, "go_d": 0, "co": 0, "cf": 0, "gzp": 0, "czp": 0, "gzn": 0, "czn": 0}
    with pytest.raises(characterise.BenchError):
        characterise.extra_admittance(matrix, 1e-6 + 0j, values, values, {"is1": 1e-6}, 1e6)


# TAIL, OFFSET AND LINEAR RANGE

def sweep_of(tails, gm, rest, voltage):
    return {"tail": tails, "gm": gm, "rest": rest, "voltage": voltage}


def test_tail_voltage_fit_recovers_the_terms():
    tails = np.geomspace(0.5e-6, 250e-6, 81)
    voltage = 0.36 - 0.032 * np.log(tails / 1e-6) - 3.6 * np.sqrt(tails) - 170 * tails
    values, error = characterise.fit_tail_voltage(sweep_of(tails, tails, tails, voltage))
    assert values["vis_n"] == pytest.approx(0.032, rel=1e-6)
    assert values["vis_r"] == pytest.approx(170, rel=1e-5)
    assert error < 1e-9


def test_tail_voltage_fit_refuses_a_rising_pin():
    tails = np.geomspace(0.5e-6, 250e-6, 81)
    with pytest.raises(characterise.BenchError):
        characterise.fit_tail_voltage(sweep_of(tails, tails, tails, 0.1 + 1e3 * tails))


def test_offset_fit_recovers_the_imbalance():
    tails = np.geomspace(0.5e-6, 250e-6, 81)
    gm = 1 / (0.067 / tails + 13.5e3)
    terms = (-4e-8, 1.5e-4, -2.8e-2, 35.0)
    imbalance = terms[0] + terms[1] * np.sqrt(tails) + terms[2] * tails + terms[3] * tails ** 2
    values, error = characterise.fit_offset(sweep_of(tails, gm, -imbalance, tails))
    assert values["io_c"] == pytest.approx(terms[2], rel=1e-5)
    assert error < 1e-9


def range_table(tails, kvl):
    high = kvl * tails
    return {"v-sweep": np.tile(np.log(tails), 2), "ion": np.concatenate([high + 1e-8, -high + 1e-8])}


def test_range_fit_recovers_kvl():
    tails = np.geomspace(0.5e-6, 250e-6, 17)
    kvl = 1.2 - 30.0 * np.sqrt(tails) + 500 * tails
    values, error, measured = characterise.fit_range(range_table(tails, kvl))
    assert measured == pytest.approx(kvl, rel=1e-9)
    assert values["kvl_b"] == pytest.approx(-30.0, rel=1e-6)
    assert error < 1e-9


def test_range_fit_refuses_unequal_halves():
    tails = np.geomspace(0.5e-6, 250e-6, 17)
    table = range_table(tails, np.ones_like(tails))
    table["v-sweep"] = table["v-sweep"][:-1]
    table["ion"] = table["ion"][:-1]
    with pytest.raises(characterise.BenchError):
        characterise.fit_range(table)


def test_range_fit_refuses_an_inverted_output():
    tails = np.geomspace(0.5e-6, 250e-6, 17)
    with pytest.raises(characterise.BenchError):
        characterise.fit_range(range_table(tails, -np.ones_like(tails)))


# OUTPUT CONDUCTANCE AND MIRROR POLE

def output_runs(tails, go, tp, gm, frequencies, feedthrough=30e-15):
    omega = 2 * np.pi * frequencies
    transfers = [conductance / (1 + 1j * omega * pole) - 1j * omega * feedthrough for conductance, pole in zip(gm, tp)]
    admittances = [conductance + 1j * omega * (0.2e-12 + feedthrough) for conductance in go]
    feedthroughs = [1j * omega * feedthrough for _ in go]
    return transfers, admittances, feedthroughs


def test_output_fit_recovers_go_and_the_pole():
    tails = np.geomspace(0.6e-6, 100e-6, 12)
    gm = 1 / (0.067 / tails + 13.5e3)
    go = 0.008 * tails + 3e-4 * np.sqrt(tails) + 1e-8 + 200 * tails ** 2
    tp = 2e-14 / tails + 5e-12 / np.sqrt(tails) + 2e-10 + 5e-6 * tails
    frequencies = np.geomspace(1e3, 10e6, 41)
    values, go_error, tp_error, points = characterise.fit_output(
        tails, *output_runs(tails, go, tp, gm, frequencies), frequencies, 1e6, 18.7e-6)
    assert points["tp"] == pytest.approx(tp, rel=1e-6)
    assert values["go_a"] == pytest.approx(0.008, rel=1e-6)
    assert values["go_d"] == pytest.approx(200, rel=1e-6)
    assert values["tp_b"] == pytest.approx(5e-12, rel=1e-5)
    assert values["tp_d"] == pytest.approx(5e-6, rel=1e-4)
    assert values["co"] == pytest.approx(0.2e-12, rel=1e-6)
    assert values["cf"] == pytest.approx(30e-15, rel=1e-6)
    assert go_error < 1e-9 and tp_error < 1e-6


def test_output_fit_refuses_missing_tails():
    tails = np.geomspace(0.6e-6, 100e-6, 12)
    gm = 1 / (0.067 / tails + 13.5e3)
    frequencies = np.geomspace(1e3, 10e6, 41)
    transfers, admittances, feedthroughs = output_runs(tails, gm * 0.01, np.full(12, 1e-9), gm, frequencies)
    with pytest.raises(characterise.BenchError):
        characterise.fit_output(tails, transfers[:-1], admittances, feedthroughs, frequencies, 1e6, 18.7e-6)


def test_output_fit_refuses_an_inverted_transfer():
    tails = np.geomspace(0.6e-6, 100e-6, 12)
    gm = 1 / (0.067 / tails + 13.5e3)
    frequencies = np.geomspace(1e3, 10e6, 41)
    runs = output_runs(tails, gm * 0.01, np.full(12, 1e-9), -gm, frequencies)
    with pytest.raises(characterise.BenchError):
        characterise.fit_output(tails, *runs, frequencies, 1e6, 18.7e-6)


# Q SHIFT

def test_qshift_interpolates_to_q_two():
    shift, reached = characterise.qshift([(1000e3, 1.0), (980e3, 1.5), (950e3, 2.5)])
    share = (math.log(2) - math.log(1.5)) / (math.log(2.5) - math.log(1.5))
    expected = math.exp(math.log(980e3) + share * (math.log(950e3) - math.log(980e3)))
    assert reached == 2.0
    assert shift == pytest.approx((1 - expected / 1000e3) * 100)


def test_qshift_stops_at_the_last_pair():
    shift, reached = characterise.qshift([(1000e3, 1.0), (990e3, 1.4), (970e3, 1.7)])
    assert reached == pytest.approx(1.7)
    assert shift == pytest.approx(3.0)


def test_qshift_refuses_a_falling_q():
    with pytest.raises(characterise.BenchError):
        characterise.qshift([(1000e3, 1.0), (990e3, 0.9)])


# CODE MAP

def test_permitted_peak_is_interpolated_on_log_amplitude():
    curve = [-80.0] * len(codemap.AMPLITUDES)
    index = codemap.AMPLITUDES.index(5e-6)
    curve[index - 1], curve[index] = -40.0, -32.0
    peak = codemap.permitted_peak(curve)
    expected = math.exp(0.5 * (math.log(codemap.AMPLITUDES[index - 1]) + math.log(5e-6)))
    assert peak == pytest.approx(expected)


def test_permitted_peak_is_none_when_never_reached():
    assert codemap.permitted_peak([-80.0] * len(codemap.AMPLITUDES)) is None
    assert codemap.peak_text([-80.0] * len(codemap.AMPLITUDES)) == ">50"


def test_permitted_peak_below_the_sweep_is_marked():
    curve = [-30.0] * len(codemap.AMPLITUDES)
    assert codemap.permitted_peak(curve) == 0.0
    assert codemap.peak_text(curve) == "<0.05"


def test_code_pairs_hold_the_product():
    pairs = codemap.code_pairs()
    assert pairs[:127] == [(code, code) for code in range(1, 128)]
    assert len(set(pairs)) == len(pairs)
    assert (52, 13) in pairs
    assert all(1 <= code2 < code1 <= 127 for code1, code2 in pairs[127:])


def test_code_map_reads_the_bias_current():
    values = codemap.read_params(str(CASES / "model_params_good"))
    assert values["op.ib2"] == "5.0568e-06"


def test_code_map_refuses_parameters_without_the_bias_current():
    with pytest.raises(codemap.MapError, match="op.ib2"):
        codemap.read_params(str(CASES / "model_params_no_bias"))
