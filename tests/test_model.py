import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import characterise  # noqa: E402
import codemap  # noqa: E402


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
    values, (error, beyond), _, _ = characterise.fit_gm(gm_table(terms, tails))
    assert values["gm_a"] == pytest.approx(terms[0], rel=1e-6)
    assert values["gm_r"] == pytest.approx(terms[2], rel=1e-6)
    assert error < 1e-9 and beyond < 1e-9
    assert values["vtail"] == pytest.approx(0.3) and values["rtail"] == pytest.approx(2e3)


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


def test_lag_refuses_an_inverted_transfer():
    with pytest.raises(characterise.BenchError):
        characterise.lag(-1 + 0.01j, 1e6)


def test_extra_admittance_of_known_elements():
    omega = 2 * math.pi * 1e6
    cap_a, cap_b, cap_ba, conductance_a = 0.2e-12, 0.15e-12, 50e-15, 1e-7
    extra = np.array([[conductance_a + 1j * omega * (cap_a + cap_ba), -1j * omega * cap_ba],
                      [-1j * omega * cap_ba, 1j * omega * (cap_b + cap_ba)]])
    model = np.array([[60e-6 + 1j * omega * 10e-12, 62e-6], [-62e-6, 1j * omega * 10e-12]])
    values = characterise.extra_admittance(model + extra, model, 1e6)
    assert values["cxa"] == pytest.approx(cap_a)
    assert values["cxb"] == pytest.approx(cap_b)
    assert values["cxba"] == pytest.approx(cap_ba)
    assert values["gxa"] == pytest.approx(conductance_a)
    assert values["gxb"] == pytest.approx(0, abs=1e-15)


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
