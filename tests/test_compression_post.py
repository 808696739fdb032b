# Known-answer tests of the compression bench's post line: the low-gain small-signal gain
# from .ac (ac_lo.txt) less the gain of the large tone over whole periods of a transient
# (comp_lo.txt).
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import post  # noqa: E402

F0 = 2.44e9
# the bench's window: 20 ns, then 25 periods
TONE = (20e-9, 20e-9 + 25 / F0)
AMPLITUDE = 0.1  # at RF_IN: the -10 dBm tone's 0.2 V EMF into a matched input
SMALL_DB = 6.0


def write_wrdata(path, scale_name, scale, columns):
    """As ngspice's wrdata with wr_singlescale and wr_vecnames: a complex vector is two
    columns under one name, real then imaginary."""
    names, fields = [scale_name], [np.asarray(scale, dtype=float)]
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            fields += [values.real, values.imag]
        else:
            names.append(name)
            fields.append(values)
    lines = [" ".join(f"{name:<15}" for name in names)]
    lines += [" ".join(f"{value: .12e}" for value in row) for row in np.column_stack(fields)]
    Path(path).write_text("\n".join(lines) + "\n")


def write_run(folder, cubic=0.0, small_db=SMALL_DB, ac_frequencies=(F0,), ac_input=0.5,
              stop=30.5e-9):
    """A transient of an amplifier y = g (x - cubic x^3) about a 1.2 V output, 64 points a
    period, and the .ac response of the same g: input 0.5 at RF_IN (a matched 1 V source),
    output g times it with a phase turn."""
    gain = 10 ** (small_db / 20)
    time = np.arange(0, stop, 1 / (64 * F0))
    vin = AMPLITUDE * np.sin(2 * np.pi * F0 * time)
    vout = 1.2 - gain * (vin - cubic * vin ** 3)
    write_wrdata(folder / "comp_lo.txt", "time", time, {"v(rf_in)": vin, "v(rf_out)": vout})
    frequency = np.asarray(ac_frequencies, dtype=float)
    phase = np.exp(-1j * 2.5 * frequency / F0)
    write_wrdata(folder / "ac_lo.txt", "frequency", frequency,
                 {"v(rf_in)": ac_input * phase * (1 + 0j),
                  "v(rf_out)": -gain * ac_input * phase * np.exp(-0.3j)})


def run_post(folder, capsys, tone=TONE):
    code = post.main(["compression", "--dir", str(folder),
                      "--tone", f"{tone[0]:.9e}", f"{tone[1]:.9e}"])
    captured = capsys.readouterr()
    figures = dict((name, float(value)) for name, value in
                   (line.split(" = ") for line in captured.out.splitlines()))
    return code, figures, captured.err


def test_a_linear_amplifier_does_not_compress(tmp_path, capsys):
    write_run(tmp_path)
    code, figures, _ = run_post(tmp_path, capsys)
    assert code == 0
    assert figures["gain_lo_small_db"] == pytest.approx(SMALL_DB, abs=1e-4)
    assert figures["gain_lo_large_db"] == pytest.approx(SMALL_DB, abs=1e-4)
    assert figures["compression_lo_db"] == pytest.approx(0.0, abs=1e-4)


def test_a_cubic_amplifier_compresses_by_three_quarters_of_its_cube(tmp_path, capsys):
    # x - c x^3 with x = A sin: the fundamental is A (1 - 3 c A^2 / 4); c = 10, A = 0.1
    # gives 0.925 of the small-signal gain, 0.677 dB
    write_run(tmp_path, cubic=10.0)
    code, figures, _ = run_post(tmp_path, capsys)
    expected = -20 * math.log10(1 - 0.75 * 10.0 * AMPLITUDE ** 2)
    assert code == 0
    assert expected == pytest.approx(0.677, abs=1e-3)
    assert figures["compression_lo_db"] == pytest.approx(expected, abs=1e-4)
    assert figures["gain_lo_large_db"] == pytest.approx(SMALL_DB - expected, abs=1e-4)


def test_the_small_signal_gain_is_read_at_f0_between_ac_points(tmp_path, capsys):
    # a sweep whose points straddle f0: the same gain at every point reads the same
    write_run(tmp_path, ac_frequencies=(2.40e9, 2.43e9, 2.45e9, 2.48e9))
    code, figures, _ = run_post(tmp_path, capsys)
    assert code == 0
    assert figures["gain_lo_small_db"] == pytest.approx(SMALL_DB, abs=1e-3)


def test_an_ac_sweep_without_f0_fails(tmp_path, capsys):
    write_run(tmp_path, ac_frequencies=(2.30e9, 2.40e9))
    code, figures, err = run_post(tmp_path, capsys)
    assert code == 1
    assert "outside the data" in err
    assert "compression_lo_db" not in figures


def test_no_ac_input_fails(tmp_path, capsys):
    write_run(tmp_path, ac_input=0.0)
    code, figures, err = run_post(tmp_path, capsys)
    assert code == 1
    assert "v(rf_in) is zero at f0" in err
    assert "compression_lo_db" not in figures


def test_a_window_of_partial_periods_fails(tmp_path, capsys):
    write_run(tmp_path)
    code, figures, err = run_post(tmp_path, capsys, tone=(20e-9, 30e-9))
    assert code == 1
    assert "not a whole number" in err
    assert not figures


def test_a_window_past_the_run_fails(tmp_path, capsys):
    write_run(tmp_path, stop=28e-9)
    code, figures, err = run_post(tmp_path, capsys)
    assert code == 1
    assert "not covered by the data" in err
    assert not figures


@pytest.mark.parametrize("name", ["comp_lo.txt", "ac_lo.txt"])
def test_a_missing_file_fails(tmp_path, capsys, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    code, figures, err = run_post(tmp_path, capsys)
    assert code == 1
    assert f"{name}: file not found" in err
    assert not figures


def test_a_complex_transient_column_fails(tmp_path, capsys):
    write_run(tmp_path)
    time = np.arange(0, 30.5e-9, 1 / (64 * F0))
    vin = AMPLITUDE * np.sin(2 * np.pi * F0 * time)
    write_wrdata(tmp_path / "comp_lo.txt", "time", time,
                 {"v(rf_in)": vin, "v(rf_out)": vin * (1 + 1j)})
    code, figures, err = run_post(tmp_path, capsys)
    assert code == 1
    assert "complex" in err
    assert not figures
