import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import vco_drift  # noqa: E402

VDD = 1.14
V = [0.30, 0.35 * VDD, 0.5 * VDD, 0.65 * VDD, VDD - 0.30]
WINDOW = (0.35 * VDD, 0.65 * VDD)
CONTROL = (0.30, VDD - 0.30)


def line(shift, gain=150e6):
    """A straight tuning curve through 4.0 GHz at mid-range, moved by shift."""
    return [4.0e9 + shift + gain * (v - 0.5 * VDD) for v in V]


def kinked(shift, low, high):
    """A tuning curve through 4.0 GHz at mid-range with gain low below it and high above it."""
    return [4.0e9 + shift + (low if v < 0.5 * VDD else high) * (v - 0.5 * VDD) for v in V]


# header and coil

def test_temperature_set_in_the_one_line():
    header = "* ss\n.option seed=1\n.temp 105\n.param vdd=1.14\n"
    out = vco_drift.set_temperature(header, -40)
    assert ".temp -40\n" in out and ".temp 105" not in out
    assert ".param vdd=1.14" in out


@pytest.mark.parametrize("header", ["* no temperature\n.param vdd=1.2\n", ".temp 27\n.temp 105\n"])
def test_temperature_needs_exactly_one_line(header):
    with pytest.raises(ValueError):
        vco_drift.set_temperature(header, 105)


COIL = """.subckt coil lp ln tap vss
lwp lp midp 0.6n
rwp midp tap 1.51
lwn ln midn 0.6n
rwn midn tap 1.51
rsubp subp vss 30
.ends coil
"""


def test_coil_winding_gets_the_coefficient_and_the_substrate_does_not():
    out = vco_drift.coil_with_tc(COIL, 3.53e-3)
    assert out.startswith(".subckt coil_drift lp ln tap vss\n")
    assert "rwp midp tap 1.51 tc1=0.00353" in out
    assert "rwn midn tap 1.51 tc1=0.00353" in out
    assert "rsubp subp vss 30\n" in out and "rsubp subp vss 30 tc1" not in out
    assert out.rstrip().endswith(".ends coil_drift")


@pytest.mark.parametrize("netlist", [
    ".subckt vco a b\n.ends vco\n",
    ".subckt coil lp ln tap vss\nlwp lp tap 1n\n.ends coil\n",
    ".subckt coil lp ln tap vss\nrwp midp tap 1.51 tc1=1e-3\n.ends coil\n",
])
def test_coil_without_a_plain_winding_fails(netlist):
    with pytest.raises(ValueError):
        vco_drift.coil_with_tc(netlist, 3.53e-3)


# tuning curves

def test_voltage_inside_and_past_the_curve():
    f = line(0.0)
    assert vco_drift.voltage_at(V, f, 4.0e9) == pytest.approx(0.5 * VDD)
    assert vco_drift.voltage_at(V, f, 4.0e9 + 15e6) == pytest.approx(0.5 * VDD + 0.1)
    # beyond both ends along the end segments
    assert vco_drift.voltage_at(V, f, f[-1] + 30e6) == pytest.approx(V[-1] + 0.2)
    assert vco_drift.voltage_at(V, f, f[0] - 30e6) == pytest.approx(V[0] - 0.2)


@pytest.mark.parametrize("f", [
    line(0.0)[::-1],
    [4.0e9, 4.0e9, 4.01e9, 4.02e9, 4.03e9],
    [4.0e9, np.nan, 4.01e9, 4.02e9, 4.03e9],
    line(0.0)[:4],
])
def test_garbled_curve_fails(f):
    with pytest.raises(ValueError):
        vco_drift.voltage_at(V, f, 4.0e9)


def test_hot_lock_moves_up_when_hot_runs_slow():
    # 30 MHz slower hot at 150 MHz/V moves the lock up by 0.2 V
    moved = vco_drift.moved_lock(V, line(0.0), line(-30e6), WINDOW[1])
    assert moved == pytest.approx(WINDOW[1] + 0.2)
    back = vco_drift.moved_lock(V, line(-30e6), line(0.0), WINDOW[0])
    assert back == pytest.approx(WINDOW[0] - 0.2)


def test_lock_outside_the_points_fails():
    with pytest.raises(ValueError):
        vco_drift.moved_lock(V, line(0.0), line(-30e6), 0.2)


# margin

def test_margin_known_answer():
    # the top of the window is 0.741 V, the control range ends at 0.84 V: 0.099 V of room,
    # of which the 0.2 V move takes all and 0.101 V more
    margin, _ = vco_drift.drift_margin(V, line(0.0), line(-30e6), WINDOW, CONTROL)
    assert margin == pytest.approx(CONTROL[1] - (WINDOW[1] + 0.2))
    assert margin == pytest.approx(-0.101)


def test_margin_of_a_small_drift_is_positive():
    margin, _ = vco_drift.drift_margin(V, line(0.0), line(-6e6), WINDOW, CONTROL)
    assert margin == pytest.approx(CONTROL[1] - (WINDOW[1] + 0.04))
    assert margin > 0


def test_margin_takes_the_worse_move_in_both_orders():
    # 9 MHz slower hot; the top half of the curve at 100 MHz/V moves a cold lock at the window's
    # top by 0.09 V, the bottom half at 150 MHz/V a hot lock at its bottom by 0.06 V
    margin, where = vco_drift.drift_margin(V, kinked(0.0, 150e6, 100e6), kinked(-9e6, 150e6, 100e6),
                                           WINDOW, CONTROL)
    assert margin == pytest.approx(CONTROL[1] - (WINDOW[1] + 0.09))
    assert "locked cold at 0.741" in where
    # the gains the other way round: the bottom move is the larger
    margin, where = vco_drift.drift_margin(V, kinked(0.0, 100e6, 150e6), kinked(-9e6, 100e6, 150e6),
                                           WINDOW, CONTROL)
    assert margin == pytest.approx((WINDOW[0] - 0.09) - CONTROL[0])
    assert "locked hot at 0.399" in where


def test_margin_reads_a_fast_hot_curve_and_goes_negative():
    # 12 MHz faster hot: a hot lock at the window's top moves up by 0.12 V when cold, past the range
    margin, where = vco_drift.drift_margin(V, kinked(0.0, 150e6, 100e6), kinked(+12e6, 150e6, 100e6),
                                           WINDOW, CONTROL)
    assert margin == pytest.approx(CONTROL[1] - (WINDOW[1] + 0.12))
    assert margin < 0
    assert "locked hot at 0.741" in where


def test_window_outside_the_control_range_fails():
    with pytest.raises(ValueError):
        vco_drift.drift_margin(V, line(0.0), line(-6e6), (0.2, 0.7), CONTROL)
