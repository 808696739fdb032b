import sys
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import calibrate  # noqa: E402
from calibrate import CalibrationError  # noqa: E402

CONFIG = """
[library]
cells = ["lna_core", "lna_bias"]
schematic = "design/{cell}.sp"
layout = "LAYOUT"

[[bench]]
name = "sparam"
deck = "benches/sparam.sp"

[[bench]]
name = "testmode"
deck = "benches/testmode.sp"
post = "POST"
"""
POST = ("python3 scripts/post.py testmode --off 0.60e-6 0.65e-6 --cal design/testmode_cal.json "
        "--emf-amplitude 0.02")


def config(post=POST, layout=""):
    return tomllib.loads(CONFIG.replace("POST", post).replace("LAYOUT", layout))


def test_post_line_loses_only_its_calibration_file():
    assert calibrate.testmode_post(config()) == [
        "scripts/post.py", "testmode", "--off", "0.60e-6", "0.65e-6", "--emf-amplitude", "0.02"]


@pytest.mark.parametrize("post, message", [
    ("python3 scripts/post.py testmode --off 0.60e-6 0.65e-6", "no single --cal"),
    ("python3 scripts/post.py testmode --cal", "no single --cal"),
    ("python3 scripts/post.py whole --cal a.json", "does not run post.py testmode"),
])
def test_unusable_post_line_fails(post, message):
    with pytest.raises(CalibrationError, match=message):
        calibrate.testmode_post(config(post))


def test_missing_testmode_bench_fails():
    with pytest.raises(CalibrationError, match="no single testmode bench"):
        calibrate.testmode_post({"bench": [{"name": "sparam", "deck": "benches/sparam.sp"}]})


def test_core_netlist_follows_the_layout_key():
    assert calibrate.core_netlist(config()) == "lna_core schematic"
    assert (calibrate.core_netlist(config(layout="build/gds/{cell}.gds"))
            == "lna_core extracted from build/gds/lna_core.gds")
    override = config()
    override["cell"] = [{"name": "lna_core", "layout": "layout/lna_core.gds"}]
    assert calibrate.core_netlist(override) == "lna_core extracted from layout/lna_core.gds"


def test_calibrations_name_files_that_exist():
    # both calibrations rest on the whole macro's netlist, the ESD pair included; a name that
    # is not a file would make every reading fail
    root = Path(calibrate.__file__).resolve().parents[1]
    for sources in (calibrate.CORE_SOURCES, calibrate.TESTMODE_SOURCES):
        assert "design/lna_esd.sp" in sources and "layout/lna_core.py" in sources
        assert all((root / name).is_file() for name in sources)
    assert "benches/testmode.sp" in calibrate.TESTMODE_SOURCES
    assert "benches/power.sp" not in calibrate.TESTMODE_SOURCES
