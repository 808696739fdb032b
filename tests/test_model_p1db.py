import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_p1db  # noqa: E402
from rfmeas import MeasurementError  # noqa: E402


def test_p1db_of_a_straight_fall():
    # the gain falls 0.5 dB a dB above -10 dBm: -1 dB at -8 dBm, between two points
    powers = np.arange(-20.0, 1.0, 3.0)
    change = np.where(powers > -10, -0.5 * (powers + 10), 0.0)
    assert model_p1db.p1db_dbm(powers, change) == pytest.approx(-8.0, abs=1e-12)


def test_p1db_after_an_expansion_is_the_first_fall():
    powers = [-30.0, -20.0, -10.0, 0.0, 10.0]
    change = [0.0, 0.3, -0.5, -1.5, -0.2]
    assert model_p1db.p1db_dbm(powers, change) == pytest.approx(-5.0, abs=1e-12)


def test_p1db_not_reached_is_none():
    assert model_p1db.p1db_dbm([-30.0, -20.0, -10.0], [0.0, -0.2, -0.9]) is None


def test_p1db_of_a_bad_sweep_fails():
    for powers, change in (([-30.0, -20.0], [0.0]),                 # lengths differ
                           ([-20.0, -30.0], [0.0, -2.0]),           # powers fall
                           ([-30.0, -20.0], [-1.5, -2.0]),          # compressed at the start
                           ([-30.0, -20.0], [0.0, float("nan")]),
                           ([-30.0], [0.0])):
        with pytest.raises(MeasurementError):
            model_p1db.p1db_dbm(powers, change)


def test_change_at_a_point_of_the_sweep():
    powers = model_p1db.POWERS
    change = -0.01 * (powers - powers[0])
    assert model_p1db.change_at(powers, change, -10.0) == pytest.approx(-0.3, abs=1e-12)
    with pytest.raises(MeasurementError):
        model_p1db.change_at(powers, change, -10.5)


def test_emf_of_an_available_power():
    # 0 dBm into a matched 50 ohm: 0.2236 V peak across it, twice that at the EMF
    assert model_p1db.emf(0.0) == pytest.approx(2 * math.sqrt(2 * 50 * 1e-3), rel=1e-12)
    assert model_p1db.emf(-10.0) == pytest.approx(0.2, rel=1e-12)


def test_points_are_read_one_a_run(tmp_path):
    for corner in model_p1db.POINT_CORNERS:
        for mode, level in model_p1db.MODES.items():
            for power in model_p1db.POINT_POWERS:
                folder = (tmp_path / "spec" / "tone" /
                          f"{corner}_emf_{model_p1db.emf(power):.6g}_gain_{float(level)}")
                folder.mkdir(parents=True)
                gain = (18.0 if level else 6.0) + 0.01 * power
                (folder / "tone_point.csv").write_text(
                    f"pin_dbm,gain_db\n{power - 0.001:.6g},{gain:.6g}\n")
    points = model_p1db.read_points(tmp_path)
    assert points[("ss_hot", "low", -5.0)] == pytest.approx(5.95, abs=1e-9)
    assert points[("tt", "high", -20.0)] == pytest.approx(17.8, abs=1e-9)
    missing = next((tmp_path / "spec" / "tone").glob("tt_*gain_0.0")) / "tone_point.csv"
    missing.unlink()
    with pytest.raises(MeasurementError):
        model_p1db.read_points(tmp_path)


def test_transistor_p1db_between_its_points():
    # -0.2 dB at -10 dBm, -1.8 dB at -5 dBm: -1 dB half-way, at -7.5 dBm
    p1db, between = model_p1db.transistor_p1db([-20.0, -10.0, -5.0], [0.0, -0.2, -1.8])
    assert p1db == pytest.approx(-7.5, abs=1e-12)
    assert between == "-10 and -5"
    p1db, between = model_p1db.transistor_p1db([-20.0, -10.0, -5.0], [0.0, -0.2, -0.6])
    assert p1db is None and between.startswith("above -5")


def test_points_from_two_run_folders(tmp_path):
    # the points may come from two runs; a point in both is refused
    first, second = tmp_path / "a", tmp_path / "b"
    for corner in model_p1db.POINT_CORNERS:
        for mode, level in model_p1db.MODES.items():
            for power in model_p1db.POINT_POWERS:
                root = second if corner == "ff_cold" else first
                folder = (root / "spec" / "tone" /
                          f"{corner}_emf_{model_p1db.emf(power):.6g}_gain_{float(level)}")
                folder.mkdir(parents=True)
                (folder / "tone_point.csv").write_text(f"pin_dbm,gain_db\n{power:g},6\n")
    points = model_p1db.read_points([first, second])
    assert len(points) == len(model_p1db.POINT_CORNERS) * 2 * len(model_p1db.POINT_POWERS)
    with pytest.raises(MeasurementError):
        model_p1db.read_points([first])
    twin = first / "spec" / "tone" / f"ff_cold_emf_{model_p1db.emf(-20.0):.6g}_gain_1.0"
    twin.mkdir(parents=True)
    (twin / "tone_point.csv").write_text("pin_dbm,gain_db\n-20,18\n")
    with pytest.raises(MeasurementError):
        model_p1db.read_points([first, second])


def test_missing_points_are_named_when_asked(tmp_path):
    folder = (tmp_path / "spec" / "tone" / f"tt_emf_{model_p1db.emf(-20.0):.6g}_gain_1.0")
    folder.mkdir(parents=True)
    (folder / "tone_point.csv").write_text("pin_dbm,gain_db\n-20,18\n")
    missing = []
    points = model_p1db.read_points(tmp_path, missing)
    assert points == {("tt", "high", -20.0): 18.0}
    assert ("tt", "low", -20.0) in missing and ("tt", "high", -20.0) not in missing
    with pytest.raises(MeasurementError):
        model_p1db.read_points(tmp_path)
