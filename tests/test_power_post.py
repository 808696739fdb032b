# Known-answer tests of the power bench's post line (core current across Ls against the
# typical run's nominal) and of the nominal's generator, scripts/calibrate.py core.
import hashlib
import json
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import calibrate  # noqa: E402
import post  # noqa: E402
import rfmeas  # noqa: E402
from calibrate import CalibrationError  # noqa: E402
from rfmeas import MeasurementError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SOURCE = "design/lna_bias.sp"
WINDOW_NS = (117.75, 367.75)
AT_TT = ["--corner", "tt", "--vdd", "1.2", "--temp", "27"]


def write_wrdata(path, scale, columns):
    names = ["time", *columns]
    lines = [" ".join(f"{name:<15}" for name in names)]
    rows = np.column_stack([scale, *columns.values()])
    lines += [" ".join(f"{value: .10e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def write_power_run(folder, core_ma=3.0, supply_ma=3.5, seed=7):
    """A run folder whose core current ramps linearly across the window from
    core_ma - 0.1 to core_ma + 0.1 mA (time-weighted mean core_ma, whatever the uneven
    time steps) and sits at 10 mA outside it, so a mean over the wrong span shows."""
    generator = np.random.default_rng(seed)
    steps = 1e-9 * generator.uniform(0.2, 1.8, 1200)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    start, stop = (t * 1e-9 for t in WINDOW_NS)
    # samples on the window's ends, so the steps to 10 mA fall outside it
    time = np.union1d(np.append(time[time < 500e-9], 500e-9), [start, stop])
    inside = (time >= start) & (time <= stop)
    ramp = core_ma - 0.1 + 0.2 * (time - start) / (stop - start)
    core = np.where(inside, ramp, 10.0) * 1e-3
    supply = np.where(inside, ramp + supply_ma - core_ma, 12.0) * 1e-3
    write_wrdata(folder / "power.txt", time, {"i_vdd": supply, "i_ls": core})
    (folder / "power_windows.txt").write_text(f"window {WINDOW_NS[0]} {WINDOW_NS[1]}\n")


def write_nominal(path, core_ma, corner="tt", vdd=1.2, temp=27.0, digest=None):
    content = {"generated_by": "test", "run": "test run", "corner": corner, "vdd": vdd,
               "temp": temp, "core_ma": core_ma,
               "sources": {SOURCE: digest or hashlib.sha256((ROOT / SOURCE).read_bytes())
                           .hexdigest()}}
    Path(path).write_text(json.dumps(content))


def run_post(argv, capsys):
    code = post.main(argv)
    captured = capsys.readouterr()
    figures = dict((name, float(value)) for name, value in
                   (line.split(" = ") for line in captured.out.splitlines()))
    return code, figures, captured.err


def test_core_current_against_its_nominal(tmp_path, capsys):
    write_power_run(tmp_path, core_ma=3.0, supply_ma=3.5)
    write_nominal(tmp_path / "nominal.json", 3.2)
    code, figures, _ = run_post(["power", "--dir", str(tmp_path), "--nominal",
                                 str(tmp_path / "nominal.json")] + AT_TT, capsys)
    assert code == 0
    assert figures["core_ma"] == pytest.approx(3.0, abs=1e-6)
    assert figures["supply_ma"] == pytest.approx(3.5, abs=1e-6)
    assert figures["core_nominal_ma"] == pytest.approx(3.2, abs=1e-9)
    # 100 (3.0 / 3.2 - 1)
    assert figures["core_error_pct"] == pytest.approx(-6.25, abs=1e-4)


def test_corner_and_supply_from_the_environment(tmp_path, capsys, monkeypatch):
    write_power_run(tmp_path, core_ma=3.3)
    write_nominal(tmp_path / "nominal.json", 3.0)
    for name, value in (("SIGNOFF_CORNER", "tt"), ("SIGNOFF_VDD", "1.2"),
                        ("SIGNOFF_TEMP", "27")):
        monkeypatch.setenv(name, value)
    code, figures, _ = run_post(["power", "--dir", str(tmp_path), "--nominal",
                                 str(tmp_path / "nominal.json")], capsys)
    assert code == 0
    assert figures["core_error_pct"] == pytest.approx(10.0, abs=1e-4)


def test_no_corner_fails(tmp_path, capsys, monkeypatch):
    write_power_run(tmp_path)
    write_nominal(tmp_path / "nominal.json", 3.0)
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    code, figures, error = run_post(["power", "--dir", str(tmp_path), "--nominal",
                                     str(tmp_path / "nominal.json"), "--vdd", "1.2",
                                     "--temp", "27"], capsys)
    assert code != 0 and "core_error_pct" not in figures
    assert "no corner" in error


@pytest.mark.parametrize("point", [["--corner", "ff_cold", "--vdd", "1.32", "--temp", "-40"],
                                   ["--corner", "tt", "--vdd", "1.08", "--temp", "27"]])
def test_no_error_figure_away_from_the_nominal_corner(tmp_path, capsys, point):
    write_power_run(tmp_path, core_ma=4.5)
    write_nominal(tmp_path / "nominal.json", 3.0)
    code, figures, error = run_post(["power", "--dir", str(tmp_path), "--nominal",
                                     str(tmp_path / "nominal.json")] + point, capsys)
    assert code == 0
    assert figures["core_ma"] == pytest.approx(4.5, abs=1e-6)
    assert "core_error_pct" not in figures
    assert "judged at the nominal's corner" in error


def test_stale_nominal_leaves_the_error_unprinted(tmp_path, capsys):
    # the supply figures do not rest on the nominal; the row that judges the error finds
    # no value and fails
    write_power_run(tmp_path)
    write_nominal(tmp_path / "nominal.json", 3.0, digest="0" * 64)
    code, figures, error = run_post(["power", "--dir", str(tmp_path), "--nominal",
                                     str(tmp_path / "nominal.json")] + AT_TT, capsys)
    assert code == 0 and "core_error_pct" not in figures
    assert figures["core_ma"] == pytest.approx(3.0, abs=1e-6)
    assert "stale" in error and SOURCE in error and "make calibrate-core" in error


def test_nominal_goes_stale_when_a_source_changes(tmp_path):
    (tmp_path / "design").mkdir()
    source = tmp_path / "design" / "block.sp"
    source.write_text("R1 a b 1k\n")
    rfmeas.write_core_nominal(tmp_path / "nominal.json", 3.25, ("tt", 1.2, 27.0),
                              ["design/block.sp"], tmp_path, "test", "test run")
    assert rfmeas.read_core_nominal(tmp_path / "nominal.json", tmp_path) == (
        3.25, ("tt", 1.2, 27.0))
    source.write_text("R1 a b 2k\n")
    with pytest.raises(MeasurementError, match="stale: design/block.sp changed"):
        rfmeas.read_core_nominal(tmp_path / "nominal.json", tmp_path)
    source.unlink()
    with pytest.raises(MeasurementError, match="source file not found"):
        rfmeas.read_core_nominal(tmp_path / "nominal.json", tmp_path)


@pytest.mark.parametrize("content, message", [
    ({"core_ma": 3.0}, "unreadable nominal"),
    ({"generated_by": "test", "run": "r", "corner": "tt", "vdd": 1.2, "temp": 27,
      "core_ma": 0.0, "sources": {SOURCE: "0"}}, "not positive"),
    ({"generated_by": "test", "run": "r", "corner": "tt", "vdd": 1.2, "temp": 27,
      "core_ma": 3.0, "sources": {}}, "names no source files"),
    ({"generated_by": " ", "run": "r", "corner": "tt", "vdd": 1.2, "temp": 27,
      "core_ma": 3.0, "sources": {SOURCE: "0"}}, "does not say what made it"),
])
def test_garbled_nominal_fails(tmp_path, content, message):
    (tmp_path / "nominal.json").write_text(json.dumps(content))
    with pytest.raises(MeasurementError, match=message):
        rfmeas.read_core_nominal(tmp_path / "nominal.json", ROOT)


def test_missing_nominal_or_window_fails(tmp_path, capsys):
    write_power_run(tmp_path)
    code, figures, error = run_post(["power", "--dir", str(tmp_path), "--nominal",
                                     str(tmp_path / "none.json")] + AT_TT, capsys)
    assert code == 0 and "core_error_pct" not in figures
    assert "nominal file not found" in error
    write_nominal(tmp_path / "nominal.json", 3.0)
    (tmp_path / "power_windows.txt").write_text("window 117.75\n")
    code, _, error = run_post(["power", "--dir", str(tmp_path), "--nominal",
                               str(tmp_path / "nominal.json")] + AT_TT, capsys)
    assert code != 0 and "has 1 values, expected 2" in error


def test_writes_the_nominal_with_its_sources(tmp_path, capsys):
    write_power_run(tmp_path, core_ma=3.25)
    nominal = tmp_path / "nominal.json"
    code, figures, _ = run_post(["power", "--dir", str(tmp_path), "--write-nominal",
                                 str(nominal), "--generated-by", "make calibrate-core",
                                 "--run", "power bench, tt, commit 0000000",
                                 "--sources", SOURCE] + AT_TT, capsys)
    assert code == 0 and "core_error_pct" not in figures
    content = json.loads(nominal.read_text())
    assert content["generated_by"] == "make calibrate-core"
    assert content["run"] == "power bench, tt, commit 0000000"
    assert content["sources"] == {SOURCE: hashlib.sha256((ROOT / SOURCE).read_bytes())
                                  .hexdigest()}
    assert rfmeas.read_core_nominal(nominal, ROOT) == (pytest.approx(3.25, abs=1e-6),
                                                       ("tt", 1.2, 27.0))
    # read back by the same post line: no error against itself
    code, figures, _ = run_post(["power", "--dir", str(tmp_path), "--nominal", str(nominal)]
                                + AT_TT, capsys)
    assert code == 0 and figures["core_error_pct"] == pytest.approx(0.0, abs=1e-4)


def test_nominal_without_sources_or_provenance_is_not_written(tmp_path, capsys):
    write_power_run(tmp_path)
    nominal = tmp_path / "nominal.json"
    code, _, error = run_post(["power", "--dir", str(tmp_path), "--write-nominal", str(nominal),
                               "--generated-by", "make calibrate-core", "--run", "tt"]
                              + AT_TT, capsys)
    assert code != 0 and "--sources" in error
    assert not nominal.exists()


# THE GENERATOR

CONFIG = """
include = "signoff/lna.limits.toml"

[[bench]]
name = "power"
deck = "benches/power.sp"
post = "POST"
"""
LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.08
temp = 105
"""


def test_generator_keeps_the_post_line_but_its_nominal():
    config = tomllib.loads(CONFIG.replace(
        "POST", "python3 scripts/post.py power --nominal design/core_nominal.json"))
    assert calibrate.power_post(config) == ["scripts/post.py", "power"]
    with pytest.raises(CalibrationError, match="no single --nominal"):
        calibrate.power_post(tomllib.loads(CONFIG.replace("POST", "python3 scripts/post.py power")))


def test_generator_takes_the_typical_temperature_from_the_limits():
    assert calibrate.typical_temperature({}, tomllib.loads(LIMITS)) == 27.0
    with pytest.raises(CalibrationError, match="no single corner tt"):
        calibrate.typical_temperature({}, {"corner": [{"name": "ss_hot", "temp": 105}]})


def test_generator_names_existing_sources_and_the_project_post_line():
    for name in calibrate.CORE_SOURCES:
        assert (ROOT / name).is_file(), name
    config = tomllib.loads((ROOT / calibrate.CONFIG).read_text())
    assert calibrate.power_post(config)[:2] == ["scripts/post.py", "power"]
