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


# POWER-DOWN TABLE

PD_RECORD = """- commit: def5678

==============  ============  =======================  =========  =====  ======
case            corner        figure                   limit      value  result
==============  ============  =======================  =========  =====  ======
pd_current      ss_cold_lv    powerdown.pd_current_ua  <= 1 uA    0.001  pass
pd_current_hot  ff_hot_hv     powerdown.pd_current_ua  <= 10 uA   3.2    pass
wake            ff_hot_hv     powerdown.wake_us        <= 2 us    0.3    pass
==============  ============  =======================  =========  =====  ======
"""


def powerdown_figures(scale=1.0):
    return {"pd_current_ua": 0.07 * scale, "pd_current_clk_ua": 8.0, "wake_us": 0.34,
            "wake_gain_error_db": -0.05, "core_final_ma": 3.17}


def test_powerdown_table_has_every_corner_and_the_crossings(tmp_path, monkeypatch):
    record = tmp_path / "crossings.rst"
    record.write_text(PD_RECORD)
    monkeypatch.setattr(datasheet, "CROSSINGS_RECORD", record)
    runs = {corner: powerdown_figures(scale) for corner, scale in
            zip(datasheet.CORNERS, (1, 5, 0.01, 0.3))}
    lines = datasheet.powerdown(runs, "a test run")
    text = "\n".join(lines)
    assert "a test run" in text and "def5678" in text
    off = [line for line in lines if line.startswith("Off current, clock stopped")]
    assert off and off[0].split()[-4:] == ["0.07", "0.35", "0.0007", "0.021"]
    assert any(line.split()[:3] == ["pd_current_hot", "ff_hot_hv", "3.2"] for line in lines)


def test_powerdown_table_without_a_corner_fails(tmp_path, monkeypatch):
    record = tmp_path / "crossings.rst"
    record.write_text(PD_RECORD)
    monkeypatch.setattr(datasheet, "CROSSINGS_RECORD", record)
    runs = {corner: powerdown_figures() for corner in datasheet.CORNERS[:3]}
    with pytest.raises(DatasheetError, match="no powerdown run at ff_cold"):
        datasheet.powerdown(runs, "a test run")


def test_powerdown_table_without_a_figure_fails(tmp_path, monkeypatch):
    record = tmp_path / "crossings.rst"
    record.write_text(PD_RECORD)
    monkeypatch.setattr(datasheet, "CROSSINGS_RECORD", record)
    runs = {corner: powerdown_figures() for corner in datasheet.CORNERS}
    del runs["ss_hot"]["wake_us"]
    with pytest.raises(DatasheetError, match="no wake_us"):
        datasheet.powerdown(runs, "a test run")


# GAIN STEP

def gainstep_run(folder, skip=None):
    for corner_index, corner in enumerate(datasheet.CORNERS):
        for figure_index, (bench, key, _) in enumerate(datasheet.GAINSTEP_FIGURES):
            if (bench, key, corner) == skip:
                continue
            run = folder / "spec" / bench / corner
            run.mkdir(parents=True, exist_ok=True)
            log = run / ("run.log" if bench == "sparam" else "post.log")
            with log.open("a") as stream:
                stream.write(f"{key} = {corner_index + figure_index / 100}\n")


def test_gainstep_table_has_both_modes_at_every_corner(tmp_path):
    gainstep_run(tmp_path)
    lines = datasheet.gainstep(tmp_path, "run R")
    assert lines[0] == "Both gain modes at the locked corners, core extracted, from run R:"
    assert any(line.startswith("Gain step (dB)") and line.split()[-4:] == ["0.02", "1.02", "2.02", "3.02"]
               for line in lines)
    assert sum("GAIN = 0" in line for line in lines) == 5


def test_gainstep_table_without_a_figure_fails(tmp_path):
    gainstep_run(tmp_path, skip=("noise", "nf_lo_db", "ss_cold"))
    with pytest.raises(DatasheetError, match="noise run printed no nf_lo_db at ss_cold"):
        datasheet.gainstep(tmp_path, "run R")


def test_gainstep_table_without_a_bench_fails(tmp_path):
    gainstep_run(tmp_path)
    for log in (tmp_path / "spec" / "gainstep" / "tt").iterdir():
        log.unlink()
    with pytest.raises(DatasheetError, match="no figures of gainstep at tt"):
        datasheet.gainstep(tmp_path, "run R")


# INPUT P1DB

P1DB_HEADER = ("corner,mode,model_gain_db,transistor_ac_gain_db,p1db_dbm,change_at_top_db,"
               "transistor_p1db_dbm,transistor_p1db_between\n")


def p1db_record(path, rows, made="# made by scripts/model_p1db.py at commit abc1234, 2026-12-25\n"):
    path.write_text(made + "# runs: test\n" + P1DB_HEADER + "".join(rows))
    return path


def test_p1db_table_gives_both_modes_side_by_side(tmp_path):
    rows = []
    for corner in datasheet.CORNERS:
        rows.append(f"{corner},high,18,18,-7.27,-8,-8.90,-10 and -5\n")
        rows.append(f"{corner},low,6,6,-2.16,-4,-1.50,-5 and 0\n")
    lines = datasheet.p1db(p1db_record(tmp_path / "p.csv", rows))
    assert "made by scripts/model_p1db.py at commit abc1234" in lines[0]
    tt = next(line for line in lines if line.startswith("tt "))
    assert "-8.90 (between -10 and -5)" in tt and "-7.27" in tt
    assert "-1.50 (between -5 and 0)" in tt and "-2.16" in tt


def test_p1db_table_without_a_mode_fails(tmp_path):
    rows = [f"{corner},high,18,18,-7.27,-8,-8.90,-10 and -5\n" for corner in datasheet.CORNERS]
    with pytest.raises(DatasheetError, match="no low-gain row at tt"):
        datasheet.p1db(p1db_record(tmp_path / "p.csv", rows))


def test_p1db_record_without_its_maker_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no single '# made by' line"):
        datasheet.p1db(p1db_record(tmp_path / "p.csv", [], made=""))


# RF INPUT PROTECTION

CASES = Path(__file__).resolve().parent / "cases"


def protection_lines(**paths):
    files = {"pairs_path": CASES / "esd_pairs.csv", "maxin_path": CASES / "esd_maxin.csv",
             "hbm_path": CASES / "esd_hbm.csv"}
    files.update(paths)
    return datasheet.protection(**files)


def test_protection_tables_from_the_records():
    text = "\n".join(protection_lines())
    # the pairs at tt, with the run named
    assert "tt       54.67" in text and "365.6" in text and "commit abc1234" in text
    # the maximum input of each state with what sets it, and a state that reaches none
    assert "+1.2 (M1's V_GS)" in text and "-4.6 (1 uA rectified)" in text
    assert "none by 10 dBm" in text
    # the HBM peaks, signed, and what the record rests on
    assert "+2 kV to VSS" in text and "+9.10" in text and "-7.00" in text
    assert "level-1 series resistance" in text and "BVMIM >= 15 V" in text


def test_protection_without_the_hbm_record_says_so(tmp_path):
    text = "\n".join(protection_lines(hbm_path=tmp_path / "none.csv"))
    assert "HBM estimate: not recorded" in text and "timestep too small" in text
    assert "+1.2 (M1's V_GS)" in text


def test_protection_without_a_record_or_a_row_fails(tmp_path):
    with pytest.raises(DatasheetError):
        protection_lines(pairs_path=tmp_path / "none.csv")
    broken = tmp_path / "maxin.csv"
    broken.write_text("\n".join(line for line in (CASES / "esd_maxin.csv").read_text().splitlines()
                                if not line.startswith("ff_cold,off")) + "\n")
    with pytest.raises(DatasheetError, match="off row at ff_cold"):
        protection_lines(maxin_path=broken)
    unnamed = tmp_path / "hbm.csv"
    unnamed.write_text("\n".join(line for line in (CASES / "esd_hbm.csv").read_text().splitlines()
                                 if not line.startswith("# made by")) + "\n")
    with pytest.raises(DatasheetError, match="made by"):
        protection_lines(hbm_path=unnamed)
