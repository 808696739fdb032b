# Known-answer tests of the gain-step bench's post line: the gain of each burst after
# GAIN's edges, each edge's settled step, and the settling time of the worse edge.
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import post  # noqa: E402

F0 = 2.44e9
BURST_NS = 25 / 2.44
EMF = 0.02
REFERENCE = 6.0
FALL = 20.0
RISE = 1120.0
OFFSETS = (100.0, 200.0, 1000.0)
HIGH = 18.0
LOW = 6.0


def timeline(reference=REFERENCE, fall=FALL, rise=RISE, offsets=OFFSETS, length=BURST_NS):
    return [f"burst_length {length:.7f}", f"reference {reference:g}", f"gain_fall {fall:g}",
            "fall_bursts " + " ".join(f"{fall + offset:g}" for offset in offsets),
            f"gain_rise {rise:g}",
            "rise_bursts " + " ".join(f"{rise + offset:g}" for offset in offsets)]


def write_run(folder, reference_db=HIGH, fall_db=(LOW, LOW, LOW), rise_db=(HIGH, HIGH, HIGH),
              lines=None):
    """Bursts as the deck puts them: on 4 ns before each window at 64 points a period,
    a few points between them; the output is the input scaled by each burst's gain."""
    starts = [REFERENCE, *(FALL + offset for offset in OFFSETS),
              *(RISE + offset for offset in OFFSETS)]
    gains = [reference_db, *fall_db, *rise_db]
    time, vin, vout = [np.array([0.0])], [np.array([0.0])], [np.array([0.0])]
    for start, gain_db in zip(starts, gains):
        t = (start - 4 + np.arange(int((BURST_NS + 5) * F0 * 64e-9)) / (F0 * 64e-9)) * 1e-9
        source = 0.5 * EMF * np.sin(2 * np.pi * F0 * t)
        time += [t, [t[-1] + 2e-9]]
        vin += [source, [0.0]]
        vout += [-source * 10 ** (gain_db / 20), [0.0]]
    time, vin, vout = (np.concatenate(parts) for parts in (time, vin, vout))
    rows = np.column_stack([time, vin, vout + 1.2])
    text = [f"{'time':<15} {'v(rf_in)':<15} {'v(rf_out)':<15}"]
    text += [" ".join(f"{value: .12e}" for value in row) for row in rows]
    (folder / "gs.txt").write_text("\n".join(text) + "\n")
    (folder / "gainstep_windows.txt").write_text("\n".join(lines or timeline()) + "\n")


def run_post(folder, capsys, *extra):
    code = post.main(["gainstep", "--dir", str(folder), *extra])
    captured = capsys.readouterr()
    figures = dict((name, float(value)) for name, value in
                   (line.split(" = ") for line in captured.out.splitlines()))
    return code, figures, captured.err


def test_both_edges_settled_at_the_first_burst(tmp_path, capsys):
    write_run(tmp_path, fall_db=(LOW + 0.3, LOW - 0.1, LOW), rise_db=(HIGH - 0.4, HIGH, HIGH + 0.05))
    code, figures, _ = run_post(tmp_path, capsys)
    assert code == 0
    assert figures["gain_hi_db"] == pytest.approx(HIGH, abs=1e-3)
    assert figures["fall_gain_100ns_db"] == pytest.approx(LOW + 0.3, abs=1e-3)
    assert figures["fall_gain_200ns_db"] == pytest.approx(LOW - 0.1, abs=1e-3)
    assert figures["fall_gain_1000ns_db"] == pytest.approx(LOW, abs=1e-3)
    assert figures["rise_gain_100ns_db"] == pytest.approx(HIGH - 0.4, abs=1e-3)
    assert figures["rise_gain_1000ns_db"] == pytest.approx(HIGH + 0.05, abs=1e-3)
    # the fall's step from the reference, the rise's from the fall's final burst
    assert figures["fall_step_db"] == pytest.approx(HIGH - LOW, abs=1e-3)
    assert figures["rise_step_db"] == pytest.approx(HIGH + 0.05 - LOW, abs=1e-3)
    assert figures["fall_settle_us"] == pytest.approx(0.1, abs=1e-9)
    assert figures["rise_settle_us"] == pytest.approx(0.1, abs=1e-9)
    assert figures["gain_settle_us"] == pytest.approx(0.1, abs=1e-9)


def test_the_worse_edge_sets_the_figure(tmp_path, capsys):
    # the fall's + 0.1 us burst is 0.6 dB out, the rise's in
    write_run(tmp_path, fall_db=(LOW + 0.6, LOW + 0.2, LOW))
    code, figures, _ = run_post(tmp_path, capsys)
    assert code == 0
    assert figures["fall_settle_us"] == pytest.approx(0.2, abs=1e-9)
    assert figures["rise_settle_us"] == pytest.approx(0.1, abs=1e-9)
    assert figures["gain_settle_us"] == pytest.approx(0.2, abs=1e-9)


@pytest.mark.parametrize("rise_db", [(HIGH - 2.0, HIGH - 0.7, HIGH),
                                     # in band at + 0.1 us, out again at + 0.2 us
                                     (HIGH - 0.2, HIGH - 0.7, HIGH)])
def test_a_gain_still_out_at_the_limit_never_settles(tmp_path, capsys, rise_db):
    write_run(tmp_path, rise_db=rise_db)
    code, figures, err = run_post(tmp_path, capsys)
    assert code == 0
    assert "the final burst's time is reported" in err
    # the final burst's 1 us, over the row's 0.2 us
    assert figures["rise_settle_us"] == pytest.approx(1.0, abs=1e-9)
    assert figures["gain_settle_us"] == pytest.approx(1.0, abs=1e-9)


def test_a_gain_that_does_not_move_has_no_step_to_time(tmp_path, capsys):
    write_run(tmp_path, fall_db=(HIGH, HIGH, HIGH))
    code, figures, err = run_post(tmp_path, capsys)
    assert code == 1
    assert "no gain step to time" in err
    assert "gain_settle_us" not in figures


def test_an_inverted_step_fails(tmp_path, capsys):
    # GAIN's sense swapped: the fall raises the gain
    write_run(tmp_path, reference_db=LOW, fall_db=(HIGH, HIGH, HIGH), rise_db=(LOW, LOW, LOW))
    code, figures, err = run_post(tmp_path, capsys)
    assert code == 1
    assert figures["fall_step_db"] == pytest.approx(LOW - HIGH, abs=1e-3)
    assert "gain_settle_us" not in figures


@pytest.mark.parametrize("lines, message", [
    (timeline()[:-1], "no entry for rise_bursts"),
    (timeline() + ["gain_fall 30"], "repeats"),
    ([line.replace("fall_bursts 120 220 1020", "fall_bursts 120 220") for line in timeline()],
     "has 2 values"),
    # bursts out of order
    (timeline(offsets=(200.0, 100.0, 1000.0)), "timeline must run"),
    # the reference burst runs into the fall
    (timeline(reference=12.0), "overlaps the GAIN edge"),
    # a final burst inside the limit cannot stand for the settled gain
    (timeline(offsets=(50.0, 100.0, 150.0)), "not past the 0.2 us limit"),
    # 24.4 periods of 2.44 GHz
    (timeline(length=10.0), "not a whole number"),
])
def test_garbled_timeline_fails(tmp_path, capsys, lines, message):
    write_run(tmp_path, lines=lines)
    code, figures, err = run_post(tmp_path, capsys)
    assert code == 1
    assert message in err
    assert "gain_settle_us" not in figures


def test_missing_waveform_fails(tmp_path, capsys):
    write_run(tmp_path)
    (tmp_path / "gs.txt").unlink()
    code, figures, err = run_post(tmp_path, capsys)
    assert code == 1
    assert "gs.txt: file not found" in err
    assert not figures
