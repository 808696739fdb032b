"""Known answers of the datasheet's supply table: corners, the crossings record, power."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet  # noqa: E402
from datasheet import DatasheetError  # noqa: E402

RECORD = """- commit: abc1234

================  ============  ===============  ==========  =====  ======
case              corner        figure           limit       value  result
================  ============  ===============  ==========  =====  ======
startup_current   ss_cold_lv    startup.idd_ma   >= 1 mA     2.5    pass
startup_current   ff_hot_hv     startup.idd_ma   >= 1 mA     4      pass
test_leakage      ff_hot_hv     normal.itest     <= 100 nA   41     pass
================  ============  ===============  ==========  =====  ======
"""
CORNERS = {"tt": ("tt", 1.2, 27.0), "ff_cold": ("ff", 1.32, -40.0)}
CROSSINGS = {"ss_cold_lv": ("ss", 1.08, -40.0), "ff_hot_hv": ("ff", 1.32, 105.0)}


def test_crossing_rows_read_from_the_record():
    assert datasheet.crossing_currents(RECORD) == [("ss_cold_lv", 2.5), ("ff_hot_hv", 4.0)]
    assert datasheet.commit_of(RECORD) == "abc1234"


def test_power_is_current_times_the_corners_supply_greatest_first():
    rows = datasheet.supply_rows([("tt", 3.5), ("ff_cold", 5.0)],
                                 datasheet.crossing_currents(RECORD), CORNERS, CROSSINGS)
    assert [row[0] for row in rows] == ["ff_cold", "ff_hot_hv", "tt", "ss_cold_lv"]
    assert rows[0][5] == pytest.approx(6.6)
    assert rows[1][5] == pytest.approx(5.28)
    assert rows[2][5] == pytest.approx(4.2)
    assert rows[3][6] == "crossings" and rows[0][6] == "sign-off run"


def test_a_missing_value_in_the_record_fails():
    broken = RECORD.replace("2.5    pass", "none   miss (no value)")
    with pytest.raises(DatasheetError):
        datasheet.crossing_currents(broken)


def test_a_record_without_the_row_or_a_commit_fails():
    with pytest.raises(DatasheetError):
        datasheet.crossing_currents(RECORD, row="no_such_row")
    with pytest.raises(DatasheetError):
        datasheet.commit_of(RECORD.replace("- commit: abc1234", ""))


def test_a_corner_of_neither_configuration_fails():
    with pytest.raises(DatasheetError):
        datasheet.supply_rows([("nokit_corner", 1.0)], [], CORNERS, CROSSINGS)


def test_the_project_configurations_name_their_supplies():
    locked = datasheet.corner_supplies(datasheet.LOCKED_CORNERS)
    crossings = datasheet.corner_supplies(datasheet.CROSSINGS_CONFIG)
    assert locked["ff_cold"][1] == 1.32 and locked["ss_hot"][1] == 1.08
    assert crossings["ff_hot_hv"] == ("ff", 1.32, 105.0)
