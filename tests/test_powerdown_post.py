# Known-answer tests of the power-down bench's post line: the off current with the clock
# stopped and running, and the wake-up time from the core current, backed by the gain of
# the burst at the settling point against the final burst's.
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import post  # noqa: E402

F0 = 2.44e9
BURST = 25 / F0
EN_RISE = 5500e-9
FINAL = (10000e-9, 10500e-9)
LAST = 10504e-9
EMF = 0.02


def write_wrdata(path, scale, columns):
    names = ["time", *columns]
    lines = [" ".join(f"{name:<15}" for name in names)]
    rows = np.column_stack([scale, *columns.values()])
    lines += [" ".join(f"{value: .12e}" for value in row) for row in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def core_current(time, final_ma, tau):
    """Zero until EN rises, then final (1 - exp(-t/tau)): within 2 % at tau ln 50."""
    after = np.clip(time - EN_RISE, 0, None)
    return np.where(time > EN_RISE, final_ma * 1e-3 * (1 - np.exp(-after / tau)), 0.0)


def write_run(folder, off_ua=0.2, clock_ua=9.0, final_ma=3.2, tau=100e-9, wake_at=None,
              wake_gain_db=18.0, final_gain_db=18.1, windows=None):
    # FIRST PASS: 2 ns steps, off current with a clock-running stretch, then the wake
    time = np.arange(0, 10.6e-6, 2e-9)
    supply = np.full_like(time, off_ua * 1e-6)
    clocked = (time >= 617.75e-9) & (time <= 867.75e-9)
    supply[clocked] = clock_ua * 1e-6
    # a spike outside the windows, which a mean over the wrong span would show
    supply[(time > 1000e-9) & (time < 1100e-9)] = 1e-3
    core = core_current(time, final_ma, tau)
    supply = supply + core
    write_wrdata(folder / "pd_wake.txt", time, {"i_vdd": supply, "i_ls": core})

    # SECOND PASS: the bursts, 64 points a period
    if wake_at is None:
        wake_at = math.ceil((EN_RISE + tau * math.log(50)) * 1e9) * 1e-9
    pieces = []
    for start, gain_db in ((wake_at, wake_gain_db), (LAST, final_gain_db)):
        t = start - 4e-9 + np.arange(int((BURST + 6e-9) * F0 * 64)) / (F0 * 64)
        vin = 0.5 * EMF * np.sin(2 * np.pi * F0 * t)
        pieces.append((t, vin, vin * 10 ** (gain_db / 20)))
    gap = np.array([pieces[0][0][-1] + 1e-9, LAST - 5e-9])
    time2 = np.concatenate((pieces[0][0], gap, pieces[1][0]))
    vin = np.concatenate((pieces[0][1], [0, 0], pieces[1][1]))
    vout = np.concatenate((pieces[0][2], [0, 0], pieces[1][2]))
    write_wrdata(folder / "pd_burst.txt", time2, {"v(rf_in)": vin, "v(rf_out)": vout})

    lines = windows or [
        "clock 31.25", "clock_on 617.75 867.75", "clock_off 3500 5500", "en_rise 5500",
        "final 10000 10500", f"burst_length {BURST * 1e9:.7f}",
        f"wake_burst {wake_at * 1e9:.3f}", f"last_burst {LAST * 1e9:.3f}"]
    (folder / "powerdown_windows.txt").write_text("\n".join(lines) + "\n")


def run_post(folder, capsys, *extra):
    code = post.main(["powerdown", "--dir", str(folder), *extra])
    captured = capsys.readouterr()
    figures = dict((name, float(value)) for name, value in
                   (line.split(" = ") for line in captured.out.splitlines()))
    return code, figures, captured.err


def test_off_currents_and_wake_up(tmp_path, capsys):
    write_run(tmp_path, off_ua=0.2, clock_ua=9.0, final_ma=3.2, tau=100e-9)
    code, figures, _ = run_post(tmp_path, capsys)
    assert code == 0
    assert figures["pd_current_ua"] == pytest.approx(0.2, abs=1e-4)
    assert figures["pd_current_clk_ua"] == pytest.approx(9.0, abs=0.05)
    assert figures["core_final_ma"] == pytest.approx(3.2, abs=1e-4)
    # 100 ns ln 50 = 0.3912 us, to within one 2 ns step; the burst starts at the next ns
    assert figures["wake_current_us"] == pytest.approx(0.3912, abs=0.0025)
    assert figures["wake_us"] == pytest.approx(0.392, abs=0.0025)
    assert figures["wake_gain_error_db"] == pytest.approx(-0.1, abs=1e-3)


def test_wake_up_scales_with_the_time_constant(tmp_path, capsys):
    # a factor-of-ten slip in time would show as 3.9 us or 0.039 us
    write_run(tmp_path, tau=300e-9)
    code, figures, _ = run_post(tmp_path, capsys)
    assert code == 0
    assert figures["wake_us"] == pytest.approx(0.3e-6 * math.log(50) * 1e6, abs=0.003)


def test_a_bias_that_never_starts_reads_above_the_limit(tmp_path, capsys):
    write_run(tmp_path, final_ma=0.0005, wake_at=EN_RISE + 1000e-9)
    code, figures, err = run_post(tmp_path, capsys)
    assert code == 0
    assert "did not start" in err
    # EN to the final window's end: 5 us, over the 2 us row
    assert figures["wake_us"] == pytest.approx(5.0, abs=1e-6)
    assert "wake_current_us" not in figures


def test_a_bias_still_moving_at_the_end_reports_the_run_span(tmp_path, capsys):
    write_run(tmp_path, tau=3e-6, wake_at=EN_RISE + 1000e-9)
    code, figures, err = run_post(tmp_path, capsys)
    assert code == 0
    assert "outside the band at the end" in err
    assert figures["wake_us"] > 2


def test_gain_not_settled_where_the_current_is_fails(tmp_path, capsys):
    write_run(tmp_path, wake_gain_db=17.0, final_gain_db=18.0)
    code, figures, err = run_post(tmp_path, capsys)
    assert code == 1
    assert "does not imply the gain" in err
    assert "wake_us" not in figures


def test_a_burst_past_the_settling_point_fails(tmp_path, capsys):
    write_run(tmp_path, tau=100e-9, wake_at=EN_RISE + 600e-9)
    code, figures, err = run_post(tmp_path, capsys)
    assert code == 1
    assert "past the core current's settling" in err
    assert "wake_us" not in figures


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines[:-1], "no entry for last_burst"),
    (lambda lines: lines + ["en_rise 5600"], "repeats"),
    (lambda lines: [line.replace("final 10000 10500", "final 10000") for line in lines],
     "has 1 values"),
    (lambda lines: [line.replace("en_rise 5500", "en_rise 10200") for line in lines],
     "final window follow it"),
])
def test_garbled_timeline_fails(tmp_path, capsys, damage, message):
    lines = ["clock 31.25", "clock_on 617.75 867.75", "clock_off 3500 5500", "en_rise 5500",
             "final 10000 10500", f"burst_length {BURST * 1e9:.7f}", "wake_burst 5892",
             f"last_burst {LAST * 1e9:.3f}"]
    write_run(tmp_path, windows=damage(lines))
    code, figures, err = run_post(tmp_path, capsys)
    assert code == 1
    assert message in err
    assert "wake_us" not in figures


def test_missing_second_pass_fails(tmp_path, capsys):
    write_run(tmp_path)
    (tmp_path / "pd_burst.txt").unlink()
    code, figures, err = run_post(tmp_path, capsys)
    assert code == 1
    assert "wake_us" not in figures
