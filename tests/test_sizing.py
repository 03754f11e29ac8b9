import math
from pathlib import Path

import pytest

from stoke import gmid, sizing

CASES = Path(__file__).parent / "cases"
PREAMP = sizing.GROUPS[0]


# Sizing chain

def test_width_from_density():
    assert sizing.needed_width(20e-6, 1e-6, 0.4) == pytest.approx(8.0, rel=1e-12)
    assert sizing.needed_width(20e-6, 2e-6, 0.4) == pytest.approx(4.0, rel=1e-12)
    assert sizing.needed_width(10e-6, 1e-6, 0.8) == pytest.approx(8.0, rel=1e-12)


@pytest.mark.parametrize("current, density, length", [
    (0.0, 1e-6, 0.4), (20e-6, -1e-6, 0.4), (20e-6, 1e-6, math.nan),
])
def test_width_rejects_bad_input(current, density, length):
    with pytest.raises(ValueError):
        sizing.needed_width(current, density, length)


def test_relative_difference_sign():
    assert sizing.relative_difference(1.2, 1.0) == pytest.approx(0.2, rel=1e-12)
    assert sizing.relative_difference(1.0, 1.2) == pytest.approx(-1 / 6, rel=1e-12)
    assert sizing.relative_difference(-0.9, -1.0) == pytest.approx(0.1, rel=1e-12)
    with pytest.raises(ValueError):
        sizing.relative_difference(1.0, 0.0)


def point(corner, ft):
    return gmid.OperatingPoint("nfet", corner, 0.4, 18, 1e-6, ft, 100, 1e-15, 2e-15, 2e-16, 0.7, 0.08)


def test_least_favourable_corner_in_both_orders():
    first = {"tt": (point("tt", 2e9), 11.0), "ss_cold": (point("ss_cold", 3e9), 8.0),
             "ff_hot": (point("ff_hot", 1e9), 27.0)}
    second = dict(reversed(list(first.items())))
    for predictions in (first, second):
        assert sizing.least_favourable(predictions) == ("ff_hot", "ff_hot")

    mixed = {"tt": (point("tt", 2e9), 30.0), "ss_cold": (point("ss_cold", 0.5e9), 8.0)}
    for predictions in (mixed, dict(reversed(list(mixed.items())))):
        assert sizing.least_favourable(predictions) == ("ss_cold", "tt")


def synthetic_tables(monkeypatch, vgs, density):
    """Tables with VGS falling linearly and current density exponentially in gm/ID.

    vgs: {device: (VGS at gm/ID 0, slope)}, density: {device: density at gm/ID 0};
    every density falls by e for each 5 of gm/ID.
    """
    def lookup(device, corner, length, gm_id, tables=None):
        if not 4 <= gm_id <= 25:
            raise ValueError("outside the table")
        start, slope = vgs[device]
        return gmid.OperatingPoint(device, corner, length, gm_id,
                                   density[device] * math.exp(-gm_id / 5), 1e9, 50, 1e-15,
                                   2e-15, 2e-16, start - slope * gm_id, 0.1)
    monkeypatch.setattr(gmid, "operating_point", lookup)


def stacked_answer(supply, offset):
    """gm/IDs of the synthetic stack when the NMOS sits offset above the PMOS."""
    pmos = (2.7 - supply - 0.03 * offset) / 0.07
    return pmos + offset, pmos


def test_stack_point(monkeypatch):
    synthetic_tables(monkeypatch, {"nfet": (1.2, 0.03), "pfet": (1.5, 0.04)},
                     {"nfet": 4e-5, "pfet": 1e-5})

    # Equal currents put the NMOS 5 ln(4 Wn/Wp) above the PMOS
    for widths, supply in (((1.5, 3.0), 1.8), ((1.5, 3.0), 1.62), ((1.5, 6.0), 1.8), ((0.75, 3.0), 1.8)):
        offset = 5 * math.log(4 * widths[0] / widths[1])
        nmos, pmos = stacked_answer(supply, offset)
        gm_n, gm_p, current = sizing.stack_point("tt", 0.3, widths, supply)
        assert gm_n == pytest.approx(nmos, abs=1e-6)
        assert gm_p == pytest.approx(pmos, abs=1e-6)
        assert current == pytest.approx(widths[0] / 0.3 * 4e-5 * math.exp(-nmos / 5), rel=1e-6)

    # The wider PMOS pulls both gm/IDs the other way
    narrow = sizing.stack_point("tt", 0.3, (1.5, 3.0), 1.8)
    wide = sizing.stack_point("tt", 0.3, (1.5, 6.0), 1.8)
    assert wide[0] < narrow[0] and wide[1] > narrow[1] and wide[2] > narrow[2]


def test_stack_point_out_of_reach(monkeypatch):
    synthetic_tables(monkeypatch, {"nfet": (1.2, 0.03), "pfet": (1.5, 0.04)},
                     {"nfet": 4e-5, "pfet": 1e-5})
    with pytest.raises(ValueError, match="no stacked operating point"):
        sizing.stack_point("ss_cold", 0.3, (1.5, 3.0), 0.9)
    with pytest.raises(ValueError, match="positive"):
        sizing.stack_point("tt", 0.3, (1.5, 3.0), math.nan)


def test_drawn_size_of_pair():
    group = sizing.Group("test pair", "sizing_cell", "xtest", ("XM1", "XM2"), "nfet", 18, 20e-6)
    assert sizing.pair_size(group, CASES) == (8.0, 0.5)

    unequal = sizing.Group("test pair", "sizing_cell", "xtest", ("XM1", "XM3"), "nfet", 18, 20e-6)
    with pytest.raises(ValueError, match="not drawn alike"):
        sizing.pair_size(unequal, CASES)
    missing = sizing.Group("test pair", "sizing_cell", "xtest", ("XM1", "XM9"), "nfet", 18, 20e-6)
    with pytest.raises(ValueError, match="XM9"):
        sizing.pair_size(missing, CASES)


# Simulated operating point

def test_reads_operating_point():
    values = sizing.read_operating_point(CASES / "sizing_operating_point.txt")
    figures = sizing.pair_figures(values, PREAMP, 12.0, 0.4)

    assert figures["gm_id"] == pytest.approx(18.0, rel=1e-9)
    assert figures["current"] == pytest.approx(20e-6, rel=1e-9)
    assert figures["current_density"] == pytest.approx(20e-6 * 0.4 / 12, rel=1e-9)
    assert figures["gm_gds"] == pytest.approx(120.0, rel=1e-9)
    assert figures["ft"] == pytest.approx(3.6e-4 / (2 * math.pi * 24e-15), rel=1e-9)
    assert figures["vsb"] == pytest.approx(0.17, rel=1e-9)
    sizing.check_bias(values, 1.8)


def test_operating_point_checks():
    values = sizing.read_operating_point(CASES / "sizing_operating_point.txt")

    split = dict(values, **{"v(outp)": 1.79, "v(outn)": 0.01})
    with pytest.raises(ValueError, match="metastable"):
        sizing.check_bias(split, 1.8)
    with pytest.raises(ValueError, match="held"):
        sizing.check_bias(values, 1.62)

    uneven = dict(values)
    uneven["@m.xpre.xm2.msky130_fd_pr__nfet_01v8[id]"] *= 1.1
    with pytest.raises(ValueError, match="different currents"):
        sizing.pair_figures(uneven, PREAMP, 12.0, 0.4)


def test_garbled_operating_point_fails():
    path = CASES / "sizing_operating_point_garbled.txt"
    with pytest.raises(ValueError, match="sizing_operating_point_garbled.txt: line 18"):
        sizing.read_operating_point(path)


def test_missing_operating_point_fails(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        sizing.read_operating_point(tmp_path / "operating_point.txt")

    (tmp_path / "empty.txt").write_text("\n")
    with pytest.raises(ValueError, match="no operating-point values"):
        sizing.read_operating_point(tmp_path / "empty.txt")

    lines = (CASES / "sizing_operating_point.txt").read_text().splitlines()
    (tmp_path / "truncated.txt").write_text("\n".join(lines[:10]) + "\n")
    values = sizing.read_operating_point(tmp_path / "truncated.txt")
    with pytest.raises(ValueError, match="lacks"):
        sizing.pair_figures(values, PREAMP, 12.0, 0.4)


# Offset

def test_kit_mismatch_and_pelgrom():
    parameter, coefficient, expression = sizing.kit_mismatch("demo_nfet", CASES / "sizing_kit")
    assert parameter == "sw_mm_vth0_demo_nfet"
    assert coefficient == pytest.approx(2e-3, rel=1e-12)

    factor = sizing.evaluate(expression, w=2.0, l=0.5)
    assert factor == pytest.approx((0.1 / 0.5 + 0.9) * (0.2 / 2.0 + 0.8), rel=1e-12)
    sigma = sizing.pair_offset_sigma(coefficient, 1.0, 2.0, 0.5)
    assert sigma == pytest.approx(math.sqrt(2) * 2e-3, rel=1e-12)

    with pytest.raises(ValueError, match="threshold shift alone"):
        sizing.kit_mismatch("demo_pfet", CASES / "sizing_kit")
    with pytest.raises(ValueError, match="no sw_mm_vth0_absent"):
        sizing.kit_mismatch("absent", CASES / "sizing_kit")


@pytest.mark.parametrize("expression", ["__import__('os')", "w**2", "q/2", "(1+"])
def test_evaluate_rejects_other_terms(expression):
    with pytest.raises(ValueError):
        sizing.evaluate(expression, w=1.0, l=1.0)


def test_sigma_interval_of_forty_draws():
    low, high = sizing.sigma_interval(1.0, 40)
    assert low == pytest.approx(0.819, abs=2e-3)
    assert high == pytest.approx(1.284, abs=2e-3)
