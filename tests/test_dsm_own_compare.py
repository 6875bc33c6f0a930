"""tests/dsm_own_bench.compare (pure, synthetic figures): what the own-bench cross-check of the modulator's
reported power, supply currents, swing and bandwidth lets through and what it fails."""
import pytest

from somni.sim import Cond
from tests import dsm_own_bench as ob

C = Cond("ss", 0.0, 0.55)
CUR = {"vdda": 170e-9, "vddd": 85e-9, "vrefp": 6e-9}          # the digital supply a third, as at ss/0.55 V
OWN = ob.Own(C, (7, 7), dict(CUR), 114.0, 256e3)
OSR = 128


def _reported(currents=CUR, swing=114.0, fs=256e3):
    return {"power": C.vdd * sum(currents.values()) * 1e6, "int_swing": swing, "bandwidth": fs / (2 * OSR)}


def test_agreeing_figures_pass():
    assert ob.compare(_reported(), CUR, (7, 7), OWN, OSR) == []


@pytest.mark.parametrize("left_out", ["vdda", "vddd", "vrefp"])
def test_a_supply_left_out_of_the_power_fails(left_out):
    """The power row summing all supplies but one: caught, whichever supply it is."""
    rep = _reported()
    rep["power"] = C.vdd * sum(v for k, v in CUR.items() if k != left_out) * 1e6
    bad = ob.compare(rep, CUR, (7, 7), OWN, OSR)
    assert any("not VDD x the sum" in b for b in bad), bad


@pytest.mark.parametrize("k", [0.5, 2.0])
def test_factor_two_fails_each_figure(k):
    for name, rep, cur in (("power", None, {s: v * k for s, v in CUR.items()}),
                           ("int_swing", _reported(swing=114.0 * k), CUR),
                           ("bandwidth", _reported(fs=256e3 * k), CUR)):
        bad = ob.compare(rep or _reported(cur), cur, (7, 7), OWN, OSR)
        assert any(b.startswith(name) for b in bad), (name, k, bad)


def test_swapped_supplies_and_other_codes_fail():
    swapped = dict(CUR, vdda=CUR["vddd"], vddd=CUR["vdda"])
    bad = ob.compare(_reported(swapped), swapped, (7, 7), OWN, OSR)
    assert any(b.startswith("vdda") for b in bad) and any(b.startswith("vddd") for b in bad), bad
    assert any("trim codes" in b for b in ob.compare(_reported(), CUR, (6, 7), OWN, OSR))


def test_least_swing_for_greatest_fails_and_nan_fails():
    """A swing taken as the least excursion instead of the largest (here a tenth) fails; a missing figure
    (NaN) is never a pass."""
    assert any(b.startswith("int_swing") for b in ob.compare(_reported(swing=11.4), CUR, (7, 7), OWN, OSR))
    rep = dict(_reported(), power=float("nan"), int_swing=float("nan"))
    bad = ob.compare(rep, CUR, (7, 7), OWN, OSR)
    assert any(b.startswith("power") for b in bad) and any(b.startswith("int_swing") for b in bad), bad


@pytest.mark.parametrize("side", [-1, 1])
def test_power_just_past_its_tolerance_fails_on_each_side(side):
    """The own-bench power tolerance, one part in 1e4 inside and outside it, above and below: inside passes,
    outside fails (the record's own supply sum moves with it, so only the own-bench term decides)."""
    for past, ok in ((1 - 1e-4, True), (1 + 1e-4, False)):
        k = 1 + side * ob.TOL_POWER * past
        cur = {s: v * k for s, v in CUR.items()}
        bad = [b for b in ob.compare(_reported(cur), cur, (7, 7), OWN, OSR) if b.startswith("power")]
        assert (not bad) == ok, (side, past, bad)
