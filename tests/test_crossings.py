import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import crossings  # noqa: E402
from crossings import CrossingsError  # noqa: E402

GAIN = {"name": "gain", "figure": "sparam.gain_db", "min": 12, "unit": "dB",
        "corners": ["ss_cold_lv", "ff_hot_lv"]}
REPLICA = {"name": "replica", "figure": "replica.rep_error_pct", "min": -10, "max": 10,
           "unit": "%"}
NOISE = {"name": "nf", "figure": "noise.nf_db", "max": 4.5, "unit": "dB"}


@pytest.mark.parametrize("row, value, result", [
    (GAIN, 12.5, "pass"), (GAIN, 11.9, "miss"),
    (REPLICA, -10.5, "miss"), (REPLICA, 10.5, "miss"), (REPLICA, -9.5, "pass"),
    (NOISE, 4.6, "miss"), (NOISE, -1.0, "pass"), (NOISE, None, "miss (no value)"),
])
def test_verdict_on_either_side(row, value, result):
    assert crossings.verdict(row, value) == result


def test_limit_text():
    assert crossings.limit_text(GAIN) == ">= 12 dB"
    assert crossings.limit_text(REPLICA) == ">= -10 %, <= 10 %"
    with pytest.raises(CrossingsError, match="no limit"):
        crossings.limit_text({"name": "bare", "figure": "a.b"})


def test_rows_without_values_are_misses(tmp_path):
    (tmp_path / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "gain,ss_cold_lv,16.2,dB,schematic\n"
        "gain,ff_hot_lv,11.5,dB,schematic\n")
    values = crossings.read_values(tmp_path / "values.csv")
    config = {"spec": [GAIN, NOISE, REPLICA]}
    lines = crossings.record_rows(config, values, ["sparam", "noise"])
    assert [(line[0], line[1], line[5]) for line in lines] == [
        ("gain", "ss_cold_lv", "pass"), ("gain", "ff_hot_lv", "miss"),
        ("nf", "every corner", "miss (no value)")]


def test_garbled_or_missing_values_fail(tmp_path):
    with pytest.raises(CrossingsError, match="not found"):
        crossings.read_values(tmp_path / "values.csv")
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\ngain,tt,x1,dB,schematic\n")
    with pytest.raises(CrossingsError, match="not a number"):
        crossings.read_values(tmp_path / "values.csv")


def test_benches_must_match_the_signoff_configuration():
    signoff = {"bench": [{"name": "noise", "deck": "benches/noise.sp",
                          "post": "python3 scripts/post.py nf"}]}
    same = {"bench": [{"name": "noise", "deck": "benches/noise.sp",
                       "post": "python3 scripts/post.py nf"},
                      {"name": "normal", "deck": "benches/normal.sp"}]}
    crossings.check_benches(same, signoff)
    changed = {"bench": [{"name": "noise", "deck": "benches/noise.sp",
                          "post": "python3 scripts/post.py nf --rs 75"}]}
    with pytest.raises(CrossingsError, match="post differs"):
        crossings.check_benches(changed, signoff)


def test_project_configurations_agree():
    crossings.check_benches(crossings.load(crossings.CONFIG),
                            crossings.load(crossings.SIGNOFF_CONFIG))


def test_core_netlist_follows_the_layout_key():
    assert crossings.core_netlist({"cell": [{"name": "lna_core", "layout": "build/gds/{cell}.gds"}]}) \
        == "lna_core extracted from build/gds/lna_core.gds"
    assert crossings.core_netlist({"cell": [{"name": "lna_ctrl", "layout": "x.gds"}]}) == "lna_core schematic"
    assert crossings.core_netlist({}) == "lna_core schematic"
