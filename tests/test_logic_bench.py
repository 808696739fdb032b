import os
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import logic_bench  # noqa: E402
import logic_check  # noqa: E402
from rfmeas import MeasurementError  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
VDD = 1.2
PERIOD = 31.25e-9
STEP = 0.1e-9
EDGE_TIME = 0.2e-9
DELAY = 0.6e-9  # clock edge to output crossing
DETECTOR_UA = -5.0
REPLICA_UA = 50.0


def edge(n):
    return 0.5e-9 + n * PERIOD


# SYNTHETIC RUN
# Pins and outputs as the deck and the logic would move them: reset released, detector
# mode, replica by SEL, then TEST_EN falls. Each entry's pin is sampled on the edge after
# it (k), so the enables move on k + 2 and the switches as the sequence says.

def good_moves():
    pins = {
        "rst_n": [(edge(4) + 17.3e-9, 1)],
        "test_en": [(edge(1) + 9.7e-9, 1), (edge(2) + 12.1e-9, 0),
                    (edge(8) + 9.7e-9, 1), (edge(34) + 5.2e-9, 0)],
        "sel": [(edge(1) + 20.1e-9, 1), (edge(2) + 12.1e-9, 0), (edge(24) + 12.1e-9, 1)],
    }
    outputs = {
        "det_en": [(edge(11) + DELAY, 1), (edge(39) + DELAY, 0)],
        "rep_en": [(edge(27) + DELAY, 1), (edge(39) + DELAY, 0)],
        "sw_det": [(edge(19) + DELAY, 1), (edge(27) + DELAY, 0)],
        "sw_rep": [(edge(29) + DELAY, 1), (edge(37) + DELAY, 0)],
    }
    return pins, outputs


EVENTS = f"""clock_period 31.25
end {edge(44) * 1e9:.4f}
reset_inputs {(edge(1) + 9.7e-9) * 1e9:.4f} {(edge(1) + 20.1e-9) * 1e9:.4f} {(edge(2) + 12.1e-9) * 1e9:.4f} {(edge(4) + 17.3e-9) * 1e9:.4f}
detector_on {(edge(8) + 9.7e-9) * 1e9:.4f}
select_replica {(edge(24) + 12.1e-9) * 1e9:.4f}
replica_off {(edge(34) + 5.2e-9) * 1e9:.4f}
"""


def level_wave(time, moves, ramp=EDGE_TIME, initial=0):
    wave = np.full_like(time, float(initial))
    level = initial
    for point, new in sorted(moves):
        fraction = np.clip((time - point) / ramp + 0.5, 0, 1)
        wave = np.where(time >= point - ramp / 2, level + (new - level) * fraction, wave)
        level = new
    return wave


def clock_wave(time):
    phase = np.mod(time, PERIOD)
    rise = np.clip(phase / 1e-9, 0, 1)
    fall = np.clip((phase - 15.625e-9) / 1e-9, 0, 1)
    return rise - fall


def write_run(folder, pins, outputs, pin_current=None, events=EVENTS, last_edge=44):
    time = np.arange(0, edge(last_edge) + STEP, STEP)
    columns = {"v(clk)": VDD * clock_wave(time)}
    for name in logic_check.INPUTS[1:]:
        # EN is high (on) unless a run moves it
        columns[f"v({name})"] = VDD * level_wave(time, pins.get(name, []), 2e-9,
                                                 initial=int(name == "en"))
    for name in logic_check.OUTPUTS:
        columns[f"v({name})"] = VDD * level_wave(time, outputs[name])
    if pin_current is None:
        detector = level_wave(time, outputs["sw_det"])
        replica = level_wave(time, outputs["sw_rep"])
        pin_current = 1e-6 * (DETECTOR_UA * detector + REPLICA_UA * replica)
    columns["i_test"] = pin_current
    header = "time " + " ".join(columns)
    data = np.column_stack([time, *columns.values()])
    np.savetxt(folder / "logic.txt", data, header=header, comments="", fmt="%.8e")
    (folder / "logic_events.txt").write_text(events)
    return folder / "logic.txt", folder / "logic_events.txt"


def failed(results):
    return [name for name, passed, _ in results if not passed]


# SYNTHETIC RUN WITH POWER-DOWN
# Reset released, detector mode, then an EN low pulse between edges with TEST_EN high
# (outputs drop at once, the mode enters again from reset), then EN low in detector mode
# with TEST_EN falling while off (normal mode after EN rises).
RESET_AT = 0.6e-9  # EN crossing to output crossing
PD_END = 56


def power_down_moves():
    pins, _ = good_moves()
    pins["test_en"] = pins["test_en"][:3] + [(edge(42) + 9.7e-9, 0)]
    pins["sel"] = pins["sel"][:2]
    pins["en"] = [(edge(24) + 6e-9, 0), (edge(24) + 22e-9, 1),
                  (edge(40) + 23.9e-9, 0), (edge(44) + 12.1e-9, 1)]
    outputs = {
        "det_en": [(edge(11) + DELAY, 1), (edge(24) + 6e-9 + RESET_AT, 0), (edge(27) + DELAY, 1),
                   (edge(40) + 23.9e-9 + RESET_AT, 0)],
        "rep_en": [],
        "sw_det": [(edge(19) + DELAY, 1), (edge(24) + 6e-9 + RESET_AT, 0), (edge(35) + DELAY, 1),
                   (edge(40) + 23.9e-9 + RESET_AT, 0)],
        "sw_rep": [],
    }
    return pins, outputs


def ns(point):
    return f"{point * 1e9:.4f}"


PD_EVENTS = f"""clock_period 31.25
end {ns(edge(PD_END))}
reset_inputs {ns(edge(1) + 9.7e-9)} {ns(edge(1) + 20.1e-9)} {ns(edge(2) + 12.1e-9)} {ns(edge(4) + 17.3e-9)}
detector_on {ns(edge(8) + 9.7e-9)}
power_down_glitch {ns(edge(24) + 6e-9)} {ns(edge(24) + 22e-9)}
power_down_in_detector {ns(edge(40) + 23.9e-9)} {ns(edge(42) + 9.7e-9)} {ns(edge(44) + 12.1e-9)}
"""


def power_down_run(folder, pins, outputs, pin_current=None):
    return write_run(folder, pins, outputs, pin_current, events=PD_EVENTS, last_edge=PD_END)


def test_power_down_run_passes(tmp_path):
    results = logic_check.check_run(*power_down_run(tmp_path, *power_down_moves()), VDD)
    assert failed(results) == []
    names = [name for name, _, _ in results]
    assert any(name.startswith("power_down_glitch") and name.endswith("det_en_reset") for name in names)
    assert any(name.startswith("power_down_glitch") and name.endswith("sw_det_1") for name in names)
    assert len([name for name in names if name.startswith("off@")]) == 4


def test_logic_that_ignores_en_fails(tmp_path):
    # Deliberate test bug: the outputs go on as if EN stayed high
    pins, _ = power_down_moves()
    # TEST_EN falls at edge 42 + 9.7 ns: sampled on 43, switch open on 45, enable off on 47
    outputs = {"det_en": [(edge(11) + DELAY, 1), (edge(47) + DELAY, 0)], "rep_en": [],
               "sw_det": [(edge(19) + DELAY, 1), (edge(45) + DELAY, 0)], "sw_rep": []}
    names = failed(logic_check.check_run(*power_down_run(tmp_path, pins, outputs), VDD))
    assert any(name.startswith("power_down_glitch") and name.endswith("det_en_moves") for name in names)
    assert any(name.startswith("power_down_in_detector") for name in names)
    assert len([name for name in names if name.endswith("outputs_low")]) == 2
    assert len([name for name in names if name.endswith("pin_open")]) == 2


def test_reset_by_en_on_a_clock_edge_fails(tmp_path):
    # Deliberate test bug: EN taken as a synchronous reset, the outputs drop on the next edge
    pins, outputs = power_down_moves()
    for name in ("det_en", "sw_det"):
        outputs[name][1] = (edge(25) + DELAY, 0)
    names = failed(logic_check.check_run(*power_down_run(tmp_path, pins, outputs), VDD))
    assert any(name.startswith("power_down_glitch") and name.endswith("det_en_reset") for name in names)
    assert any(name.startswith("power_down_glitch") and name.endswith("sw_det_reset") for name in names)


def test_early_entry_after_en_fails(tmp_path):
    # Deliberate test bug: the switch closes two cycles early after EN rises
    pins, outputs = power_down_moves()
    outputs["sw_det"][2] = (edge(33) + DELAY, 1)
    names = failed(logic_check.check_run(*power_down_run(tmp_path, pins, outputs), VDD))
    assert any(name.startswith("power_down_glitch") and name.endswith("sw_det_1") for name in names)


def test_pin_not_open_while_off_fails(tmp_path):
    # the switches open but TEST keeps the detector's current while EN is low
    pins, outputs = power_down_moves()
    time = np.arange(0, edge(PD_END) + STEP, STEP)
    detector = level_wave(time, [(edge(19) + DELAY, 1), (edge(44) + 12.1e-9, 0)])
    current = 1e-6 * DETECTOR_UA * detector
    names = failed(logic_check.check_run(*power_down_run(tmp_path, pins, outputs, current), VDD))
    assert [name for name in names if name.endswith("pin_open")]
    assert "pin_follows_switches" in names


def slow_detector_current(start, length):
    """The detector's pin current, reading 0.3 uA for a while after SW_DET closes at start."""
    pins, outputs = power_down_moves()
    time = np.arange(0, edge(PD_END) + STEP, STEP)
    current = 1e-6 * DETECTOR_UA * level_wave(time, outputs["sw_det"])
    slow = (time > start) & (time < start + length)
    current[slow] = -0.3e-6
    return pins, outputs, current


def test_pin_waking_after_en_passes(tmp_path):
    # within WAKE_LIMIT of EN rising, the detector may read below its limit on the way up
    pins, outputs, current = slow_detector_current(edge(35) + DELAY + 12e-9, 150e-9)
    results = logic_check.check_run(*power_down_run(tmp_path, pins, outputs, current), VDD)
    assert failed(results) == []
    text = dict((name, text) for name, _, text in results)["pin_follows_switches"]
    assert " 0 samples" not in text


def test_pin_slow_without_en_fails(tmp_path):
    # the same reading after TEST_EN rises, with no EN rise before it, is a fault
    pins, outputs, current = slow_detector_current(edge(19) + DELAY + 12e-9, 150e-9)
    names = failed(logic_check.check_run(*power_down_run(tmp_path, pins, outputs, current), VDD))
    assert "pin_follows_switches" in names


def test_pin_still_waking_at_the_entry_end_fails(tmp_path):
    # a detector still below its limit at the end of the entry fails its final reading,
    # though every sample lies within WAKE_LIMIT of EN rising
    start = edge(35) + DELAY + 12e-9
    pins, outputs, current = slow_detector_current(start, edge(40) + 20e-9 - start)
    names = failed(logic_check.check_run(*power_down_run(tmp_path, pins, outputs, current), VDD))
    assert len(names) == 1
    assert names[0].startswith("power_down_glitch") and names[0].endswith("final_pin")


def test_en_that_never_moves_raises(tmp_path):
    pins, outputs = power_down_moves()
    del pins["en"]
    with pytest.raises(MeasurementError, match="en does not cross"):
        logic_check.check_run(*power_down_run(tmp_path, pins, outputs), VDD)


# KNOWN VERDICTS

def test_good_run_passes(tmp_path):
    results = logic_check.check_run(*write_run(tmp_path, *good_moves()), VDD)
    assert failed(results) == []
    names = [name for name, _, _ in results]
    assert any(name.startswith("detector_on") and name.endswith("sw_det_1") for name in names)
    assert "switches_never_both" in names
    assert len([name for name in names if name.startswith("pin_gap")]) == 1


def test_short_warm_up_fails(tmp_path):
    pins, outputs = good_moves()
    outputs["sw_det"][0] = (edge(15) + DELAY, 1)
    names = failed(logic_check.check_run(*write_run(tmp_path, pins, outputs), VDD))
    assert [name for name in names if name.endswith("sw_det_1")]


def test_switch_closing_on_the_opening_edge_fails(tmp_path):
    pins, outputs = good_moves()
    outputs["sw_rep"][0] = (edge(27) + DELAY, 1)
    names = failed(logic_check.check_run(*write_run(tmp_path, pins, outputs), VDD))
    assert any(name.startswith("gap@") for name in names)
    assert any(name.startswith("select_replica") and name.endswith("sw_rep_1") for name in names)


def test_overlap_fails(tmp_path):
    pins, outputs = good_moves()
    outputs["sw_det"][1] = (edge(29) + DELAY + 1e-9, 0)
    names = failed(logic_check.check_run(*write_run(tmp_path, pins, outputs), VDD))
    assert "switches_never_both" in names
    assert any(name.startswith(("gap@", "pin_gap@")) or name == "pin_never_direct" for name in names)


def test_pin_without_gap_fails(tmp_path):
    # the switches are right but TEST passes straight from the detector to the replica
    pins, outputs = good_moves()
    time = np.arange(0, edge(44) + STEP, STEP)
    detector = level_wave(time, [(edge(19) + DELAY, 1), (edge(29) + DELAY, 0)])
    replica = level_wave(time, outputs["sw_rep"])
    current = 1e-6 * (DETECTOR_UA * detector + REPLICA_UA * replica)
    names = failed(logic_check.check_run(*write_run(tmp_path, pins, outputs, current), VDD))
    assert any(name.startswith("pin_gap@") or name == "pin_never_direct" for name in names)
    assert "pin_follows_switches" in names
    assert not any(name.startswith("gap@") for name in names)


def test_detector_above_the_force_passes(tmp_path):
    # VDET above 0.30 V through a low resistance: large and positive, outside the replica's band
    pins, outputs = good_moves()
    time = np.arange(0, edge(44) + STEP, STEP)
    detector = level_wave(time, outputs["sw_det"])
    replica = level_wave(time, outputs["sw_rep"])
    current = 1e-6 * (350.0 * detector + REPLICA_UA * replica)
    assert failed(logic_check.check_run(*write_run(tmp_path, pins, outputs, current), VDD)) == []


def test_detector_missing_at_the_pin_fails(tmp_path):
    pins, outputs = good_moves()
    time = np.arange(0, edge(44) + STEP, STEP)
    current = 1e-6 * REPLICA_UA * level_wave(time, outputs["sw_rep"])
    names = failed(logic_check.check_run(*write_run(tmp_path, pins, outputs, current), VDD))
    assert any(name.startswith("detector_on") and name.endswith("final_pin") for name in names)
    assert "pin_follows_switches" in names


def test_output_off_the_clock_fails(tmp_path):
    pins, outputs = good_moves()
    outputs["rep_en"][1] = (edge(39) + 12e-9, 0)
    names = failed(logic_check.check_run(*write_run(tmp_path, pins, outputs), VDD))
    assert "moves_on_clock_edges" in names


def test_output_high_in_reset_fails(tmp_path):
    pins, outputs = good_moves()
    outputs["det_en"] = [(edge(2) + DELAY, 1), (edge(3) + DELAY, 0)] + outputs["det_en"]
    names = failed(logic_check.check_run(*write_run(tmp_path, pins, outputs), VDD))
    assert "reset_outputs_low" in names


# MISSING OR GARBLED INPUT

def test_missing_trace_raises(tmp_path):
    _, events = write_run(tmp_path, *good_moves())
    (tmp_path / "logic.txt").unlink()
    with pytest.raises(MeasurementError, match="not found"):
        logic_check.check_run(tmp_path / "logic.txt", events, VDD)


def test_garbled_trace_raises(tmp_path):
    trace, events = write_run(tmp_path, *good_moves())
    lines = trace.read_text().splitlines()
    lines[500] = lines[500].replace("e", "x", 3)
    trace.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError):
        logic_check.check_run(trace, events, VDD)


def test_missing_column_raises(tmp_path):
    trace, events = write_run(tmp_path, *good_moves())
    lines = trace.read_text().splitlines()
    lines[0] = lines[0].replace("i_test", "i_other")
    trace.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match="i_test"):
        logic_check.check_run(trace, events, VDD)


def test_unknown_event_raises(tmp_path):
    trace, events = write_run(tmp_path, *good_moves(), events=EVENTS + "detector_twice 900\n")
    with pytest.raises(MeasurementError, match="unknown entry"):
        logic_check.check_run(trace, events, VDD)


def test_pin_that_never_moves_raises(tmp_path):
    pins, outputs = good_moves()
    pins["sel"] = pins["sel"][:2]
    with pytest.raises(MeasurementError, match="sel does not cross"):
        logic_check.check_run(*write_run(tmp_path, pins, outputs), VDD)


def test_short_trace_raises(tmp_path):
    trace, events = write_run(tmp_path, *good_moves())
    lines = trace.read_text().splitlines()
    trace.write_text("\n".join(lines[: len(lines) // 2]) + "\n")
    with pytest.raises(MeasurementError, match="ends at"):
        logic_check.check_run(trace, events, VDD)


# RESET TEST

def test_reset_counts_need_every_line():
    text = "reset test, reset by EN, clock running in reset: 1631 samples, 0 unknown, 0 high in reset\n"
    with pytest.raises(MeasurementError, match="unknowns"):
        logic_bench.read_reset_counts(text + "high_in_reset = 0\nmode_faults = 0\n", "log")
    counts = logic_bench.read_reset_counts(
        text + "unknowns = 3\nhigh_in_reset = 0\nmode_faults = 1\n", "log")
    assert counts == {"unknowns": 3, "high_in_reset": 0, "mode_faults": 1}


def test_reset_test_fails_without_cell_models(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(MeasurementError, match="cell model"):
        logic_bench.reset_test(tmp_path)


def copy_project(folder):
    for part in ["rtl", "scripts", "benches"]:
        shutil.copytree(ROOT / part, folder / part)
    return folder


def reset_counts_of(source, folder):
    project = copy_project(folder / "project")
    (project / "rtl/lna_ctrl.sv").write_text(source)
    run = folder / "run"
    run.mkdir()
    return logic_bench.reset_test(run, root=project)


def test_reset_test_passes_and_catches_a_flop_without_reset(tmp_path):
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set")
    source = (ROOT / "rtl/lna_ctrl.sv").read_text()
    assert reset_counts_of(source, tmp_path / "good") == {
        "unknowns": 0, "high_in_reset": 0, "mode_faults": 0}

    # SW_REP moved to a flop with no reset: unknown until a clock edge
    broken = source.replace("            SW_REP     <= 1'b0;\n", "")
    broken = broken.replace("            SW_REP <= ready & sel_sync;\n", "")
    broken = broken.replace("endmodule", "    always_ff @(posedge CLK)\n"
                            "        SW_REP <= ready & sel_sync & RST_N;\n\nendmodule")
    assert broken.count("SW_REP") == source.count("SW_REP") - 1
    counts = reset_counts_of(broken, tmp_path / "broken")
    assert counts["unknowns"] > 0


def test_reset_test_catches_logic_that_ignores_en(tmp_path):
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set")
    source = (ROOT / "rtl/lna_ctrl.sv").read_text()
    # Deliberate test bug: EN does not reach the reset
    broken = source.replace("assign reset_n = RST_N & EN;", "assign reset_n = RST_N;")
    assert broken != source
    counts = reset_counts_of(broken, tmp_path)
    # RST_N unknown while EN alone should hold the reset, outputs high while EN is low
    assert counts["unknowns"] > 0
    assert counts["high_in_reset"] > 0


def test_cosim_bench_catches_logic_that_ignores_en(tmp_path, monkeypatch):
    osdi = ROOT / "build/lna.osdi"
    if not osdi.is_file():
        pytest.fail(f"{osdi} is missing: make build/lna.osdi")
    source = (ROOT / "rtl/lna_ctrl.sv").read_text()
    # Deliberate test bug: EN does not reach the reset
    broken = source.replace("assign reset_n = RST_N & EN;", "assign reset_n = RST_N;")
    assert broken != source
    rtl = tmp_path / "lna_ctrl.sv"
    rtl.write_text(broken)
    monkeypatch.setattr(logic_bench, "RTL", rtl)
    run = tmp_path / "run"
    run.mkdir()
    results = logic_bench.cosim_bench(run, VDD, osdi)
    names = failed(results)
    for entry in ("power_down_in_normal", "power_down_in_replica", "power_down_pulse",
                  "power_down_glitch", "power_down_in_detector", "power_down_in_warm_up"):
        assert any(name.startswith(entry) for name in names), entry
    assert len([name for name in names if name.endswith("outputs_low")]) >= 5
    # the RST_N part of the run is untouched
    assert not any(name.startswith(("reset_in_replica", "reset_in_detector")) for name in names)


def test_bench_fails_without_the_model(tmp_path):
    code = logic_bench.main(["--dir", str(tmp_path / "run"), "--vdd", "1.2",
                             "--osdi", str(tmp_path / "missing.osdi")])
    assert code != 0
