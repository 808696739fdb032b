# Known-answer test of the transient benches' integration: each tone bench's own option
# and tran lines, with the sign-off options of signoff/lna.toml, run a 2.44 GHz tone through
# a linear series-resonant network (tests/cases/tone_rlc.sp) whose gain is known exactly.
# Gear integration damps such a tone (doc/design_notes.rst, Gear damping of the transient
# gain). On this network gear at trtol=2, the benches' former setting, reads 0.027 dB low
# and gear at a 10 ps limit 0.031 dB low; trapezoidal integration at trtol=7 reads within
# 0.001 dB at about half the points. The LNA's own transient gain moves far more than this
# network's: at trtol=14 this network read 0.0024 dB low and the testmode deck's gain 0.21 dB
# under trtol=7 (design notes, Trapezoidal integration of the tone benches), so the benches'
# settings must hold this network's gain within 0.002 dB. Phase is not bounded: every figure
# the benches read is an amplitude or a ratio of amplitudes at one frequency.
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import rfmeas  # noqa: E402

CASE = ROOT / "tests" / "cases" / "tone_rlc.sp"
F0 = 2.44e9
STOP = 8e-9
WINDOW = 10 / F0
GAIN_TOLERANCE_DB = 0.002

# The benches that read a tone's amplitude from a transient
TONE_BENCHES = ["testmode", "whole", "gainstep", "powerdown", "iip3", "compression"]


def exact_transfer():
    omega = 2 * math.pi * F0
    z_c = 1 / (1j * omega * 0.41e-12)
    return z_c / (50 + 1j * omega * 9.3e-9 + 14.26 + z_c)


def signoff_options():
    with open(ROOT / "signoff" / "lna.toml", "rb") as handle:
        return tomllib.load(handle)["spice"]["options"]


def bench_lines(name):
    """The bench's option lines before its first tran, and that tran's step and limit."""
    text = (ROOT / "benches" / f"{name}.sp").read_text()
    options = []
    for line in text.splitlines():
        if re.match(r"^\s*option\s", line, re.IGNORECASE):
            options.append(line.strip())
        match = re.match(r"^\s*tran\s+(\S+)\s+\S+\s+\S+\s+(\S+)", line, re.IGNORECASE)
        if match:
            return options, match.group(1), match.group(2)
    raise AssertionError(f"benches/{name}.sp has no tran line with a step limit")


def run_case(folder, options, tstep, tmax):
    deck = CASE.read_text()
    deck = deck.replace("* OPTIONS", "\n".join(options))
    deck = deck.replace("* TRAN", f"tran {tstep} {STOP} 0 {tmax}")
    deck = deck.replace("VS emf", f".option {signoff_options()}\nVS emf", 1)
    (folder / "tone.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "tone.sp"], cwd=folder, capture_output=True,
                            text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    table = rfmeas.read_wrdata(folder / "tone.txt", min_points=4)
    assert table.scale_name == "time"
    time = table.scale
    emf = rfmeas.tone_phasors(time, table.column("v(emf)"), [F0], STOP - WINDOW, STOP)[0]
    out = rfmeas.tone_phasors(time, table.column("v(g)"), [F0], STOP - WINDOW, STOP)[0]
    return out / emf


@pytest.mark.parametrize("bench", TONE_BENCHES)
def test_bench_integration_holds_tone_gain(bench, tmp_path):
    options, tstep, tmax = bench_lines(bench)
    measured = run_case(tmp_path, options, tstep, tmax)
    exact = exact_transfer()
    error_db = 20 * math.log10(abs(measured) / abs(exact))
    assert abs(error_db) <= GAIN_TOLERANCE_DB, f"{bench}: {error_db:+.4f} dB"


def test_exact_transfer_is_resonant_near_the_tone():
    # Known answer of the case itself: resonance at 1/(2 pi sqrt(L C)) = 2.578 GHz, so the
    # tone sees a voltage step-up between 1 and Q
    magnitude = abs(exact_transfer())
    assert 1.5 < magnitude < 4.0
