"""Known answers of the RF input protection records: the tone staircase, M1's peaks, the
pairs' rectified current, the crossings, the HBM pulse and the top without its secondary."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import esd_records  # noqa: E402
import rfmeas  # noqa: E402
from rfmeas import MeasurementError  # noqa: E402

CASES = ROOT / "tests" / "cases"
F0 = 2.44e9


def test_staircase_of_the_records_deck():
    stairs = esd_records.staircase((ROOT / "records/maxin.sp").read_text())
    assert stairs == {"p0": -20.0, "dp": 2.0, "nstep": 16, "hold": 14, "f0": 2.44e9}
    # the deck's tran line stops after the last step
    assert "tran 10p 91.81n" in (ROOT / "records/maxin.sp").read_text()
    assert stairs["nstep"] * stairs["hold"] / stairs["f0"] < 91.81e-9


def test_a_garbled_staircase_fails():
    with pytest.raises(MeasurementError):
        esd_records.staircase(".param p0=-20 dp=2 nstep=16\n")
    with pytest.raises(MeasurementError):
        esd_records.staircase(".param p0=-20 dp=2 nstep=16 hold=5 f0=2.44e9\n")   # hold <= KEEP
    with pytest.raises(MeasurementError):
        esd_records.staircase(".param p0=-20 dp=2 nstep=2.5 hold=14 f0=2.44e9\n")


def test_the_last_param_line_wins():
    text = ".param en=1\n.param gain=1\n* signoff's values\n.param en=0.0\n"
    assert esd_records.deck_parameter(text, "en") == 0.0
    assert esd_records.deck_parameter(text, "gain") == 1.0
    with pytest.raises(MeasurementError):
        esd_records.deck_parameter(text, "emf")


def test_windows_are_the_last_periods_of_each_step():
    stairs = {"p0": -4.0, "dp": 2.0, "nstep": 3, "hold": 10, "f0": 1e9}
    windows = esd_records.step_windows(stairs, keep=4)
    assert [w[0] for w in windows] == [-4.0, -2.0, 0.0]
    assert windows[0][1:] == pytest.approx((6e-9, 10e-9))
    assert windows[2][1:] == pytest.approx((26e-9, 30e-9))


def synthetic_run(amplitudes, hold=14, points=40, offset_dm=1.0, rectified=None):
    """A staircase of sines at G (S at 0, DM at offset_dm), diode currents with a DC part."""
    period = 1 / F0
    time = np.arange(0, len(amplitudes) * hold * points + 1) * period / points
    step = np.minimum((time * F0 // hold).astype(int), len(amplitudes) - 1)
    amplitude = np.asarray(amplitudes)[step]
    g = amplitude * np.sin(2 * math.pi * F0 * time)
    nodes = {"g": g, "s": np.zeros_like(g), "dm": np.full_like(g, offset_dm)}
    dc = np.zeros_like(g) if rectified is None else np.asarray(rectified)[step]
    # each diode's current: a displacement part that averages to nothing over whole
    # periods, and half the pair's rectified DC
    displacement = 1e-3 * np.cos(2 * math.pi * F0 * time)
    diodes = {name: displacement + dc / 2 for name in esd_records.DIODES}
    return time, nodes, diodes


def test_step_figures_read_peaks_and_mean_currents():
    amplitudes = [0.2, 0.4, 0.8]
    time, nodes, diodes = synthetic_run(amplitudes, rectified=[0.0, 1e-7, 4e-6])
    stairs = {"p0": -10.0, "dp": 6.0, "nstep": 3, "hold": 14, "f0": F0}
    rows = esd_records.step_figures(time, nodes, diodes, esd_records.step_windows(stairs))
    for row, amplitude in zip(rows, amplitudes):
        assert row["vgs_peak_v"] == pytest.approx(amplitude, rel=2e-3)
        assert row["vg_peak_v"] == pytest.approx(amplitude, rel=2e-3)
        # G against DM at 1 V: the negative peak is the larger
        assert row["vgd_peak_v"] == pytest.approx(1.0 + amplitude, rel=2e-3)
        assert row["settle"] < 1e-3
    assert rows[0]["i_pad_a"] == pytest.approx(0.0, abs=1e-9)
    assert rows[1]["i_g_a"] == pytest.approx(1e-7, abs=1e-9)
    assert rows[2]["i_pad_a"] == pytest.approx(4e-6, rel=1e-3)


def test_an_unsettled_window_shows():
    time, nodes, diodes = synthetic_run([0.5])
    # the amplitude still grows by 10 % across the window
    nodes["g"] = nodes["g"] * (1 + 0.1 * time / time[-1])
    stairs = {"p0": 0.0, "dp": 1.0, "nstep": 1, "hold": 14, "f0": F0}
    (row,) = esd_records.step_figures(time, nodes, diodes, esd_records.step_windows(stairs))
    assert 0.02 < row["settle"] < 0.06


def test_crossings_linear_and_in_log_current():
    powers = [-6.0, -4.0, -2.0, 0.0]
    assert esd_records.crossing_dbm(powers, [1.0, 1.4, 1.8, 2.2], 1.65) == pytest.approx(-2.75)
    # a decade a step in current: 1 uA at the middle of -4..-2 in log
    currents = [1e-9, 1e-7, 1e-5, 1e-3]
    assert esd_records.crossing_dbm(powers, currents, 1e-6, log=True) == pytest.approx(-3.0)
    # below the read floor a level counts as the floor (10 nA)
    assert esd_records.crossing_dbm([-6.0, -4.0], [-3e-8, 1e-4], 1e-6, log=True) == \
        pytest.approx(-6.0 + 2.0 * 2 / 4)
    assert esd_records.crossing_dbm(powers, [1.0, 1.1, 1.2, 1.3], 1.65) is None


def test_crossings_that_cannot_be_read_fail():
    with pytest.raises(MeasurementError, match="starts too high"):
        esd_records.crossing_dbm([0.0, 2.0], [1.7, 1.8], 1.65)
    with pytest.raises(MeasurementError):
        esd_records.crossing_dbm([0.0, -2.0], [1.0, 1.8], 1.65)
    with pytest.raises(MeasurementError):
        esd_records.crossing_dbm([0.0, 2.0], [1.0, float("nan")], 1.65)


def rows_of(vgs, vgd, current, settle=0.0):
    return [{"pin_dbm": -4.0 + 2 * k, "vgs_peak_v": a, "vgd_peak_v": b, "i_pad_a": c,
             "i_g_a": 0.0, "settle": settle} for k, (a, b, c) in enumerate(zip(vgs, vgd, current))]


def test_maximum_input_is_the_lowest_criterion():
    rows = rows_of([1.0, 1.2, 1.7], [1.5, 1.7, 1.9], [1e-9, 1e-8, 1e-7])
    levels, lowest, name, settles = esd_records.maximum_input(rows)
    assert name == "vgd" and lowest == pytest.approx(-4 + 2 * 0.15 / 0.2)
    assert levels["vgs"] == pytest.approx(-2 + 2 * 0.45 / 0.5)
    assert levels["rectified"] is None and "rectified" not in settles
    levels, lowest, name, _ = esd_records.maximum_input(rows_of([1.0] * 3, [1.0] * 3, [0.0] * 3))
    assert lowest is None and name == "none by 0 dBm"


def test_an_unsettled_maximum_input_fails():
    rows = rows_of([1.0, 1.2, 1.7], [1.5, 1.7, 1.9], [1e-9, 1e-8, 1e-7], settle=0.05)
    levels, lowest, name, settles = esd_records.maximum_input(rows)
    with pytest.raises(MeasurementError, match="not settled"):
        esd_records.check_settled(levels, lowest, name, settles)


def test_state_names():
    assert esd_records.state_name(1.0, 1.0) == "high"
    assert esd_records.state_name(0.0, 0.0) == "off"
    with pytest.raises(MeasurementError):
        esd_records.state_name(0.0, 1.0)


def test_the_hbm_pulse_is_js001_shaped():
    rise, decay = esd_records.pulse_times()
    assert 2e-9 <= rise <= 10e-9
    assert 130e-9 <= decay <= 170e-9
    t_peak, norm = esd_records.hbm_shape()
    t = np.linspace(0, 50e-9, 50001)
    shape = (1 - np.exp(-t / esd_records.HBM_RISE)) * np.exp(-t / esd_records.HBM_DECAY)
    assert t[np.argmax(shape)] == pytest.approx(t_peak, abs=2e-12)
    assert shape.max() == pytest.approx(norm, rel=1e-9)


def test_the_top_without_its_secondary():
    with_pair = esd_records.top_copy(False)
    without = esd_records.top_copy(True)
    assert "XESD2 G VDD VSS lna_esd" in with_pair
    assert "XESD2" not in without.replace("* XESD2", "")
    assert "XESD1 RF_IN VDD VSS lna_esd" in without
    # the top's own includes are carried, the library cells are not
    assert ".subckt ind_q10" in without and ".subckt lna_core" not in without
    assert with_pair.count("\n") == without.count("\n") + 1


def test_hbm_peaks_keep_their_sign(tmp_path):
    path = tmp_path / "hbm.txt"
    names = ["v(rf_in)", "v(vdd)", "v(vss)", "v(xdut.n1)", "v(xdut.g)", "v(xdut.s)",
             "v(xdut.xcore.dm)"]
    t = np.linspace(0, 1e-8, 60)
    pulse = np.sin(math.pi * t / 1e-8)
    columns = [-8 * pulse, 0 * t, 0 * t, -2 * pulse, -1.5 * pulse, -0.1 * pulse, 0.6 + 0 * t]
    with path.open("w") as stream:
        stream.write("time " + " ".join(names) + "\n")
        for row in zip(t, *columns):
            stream.write(" ".join(f"{value:.9e}" for value in row) + "\n")
    peaks = esd_records.hbm_peaks(rfmeas.read_wrdata(path, min_points=50), "VSS")
    assert peaks["pin_v"] == pytest.approx(-8 * pulse.max())
    assert peaks["cb_v"] == pytest.approx(-6 * pulse.max())
    assert peaks["gs_v"] == pytest.approx(-1.4 * pulse.max())
    assert peaks["gd_v"] == pytest.approx(-1.5 * pulse.max() - 0.6)
    assert peaks["gb_v"] == pytest.approx(-1.5 * pulse.max())
