import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

import rfmeas
from rfmeas import MeasurementError

INPUTS = ["clk", "rst_n", "en", "test_en", "sel"]
OUTPUTS = ["det_en", "rep_en", "sw_det", "sw_rep"]
COLUMNS = [f"v({name})" for name in INPUTS + OUTPUTS] + ["i_test"]

# Pin current, positive out of TEST into the tester's 0.30 V force. The replica sources
# I_core/60, 54 uA at the model's typical fit. The detector's follower sources at most
# its bias there, 33 uA at that fit, and sinks any current above VDET. The band's lower
# edge lies between the two.
OPEN_LIMIT = 0.1e-6
DETECTOR_LIMIT = 0.5e-6
REPLICA_BAND = (44e-6, 80e-6)

# An output edge belongs to the clock edge before it if it follows within this time
LAUNCH_LIMIT = 5e-9
# Reset assertion (RST_N or EN falling) reaches the outputs within this time
RESET_LIMIT = 2e-9
# After EN rises the model's bias wakes with its own time constant, which the power-down
# bench times. Within this time of EN rising a closed switch may read its state on the
# way up: the replica a current below its band, the detector less than its limit. It is
# the wake-up target at tt; each entry's final reading is judged in full.
WAKE_LIMIT = 1e-6
# Settling of the pin after a switch moves
PIN_SETTLE = 10e-9
# Shorter spans of one pin state are passages between two others
PIN_PASSING = 1e-9
# A gap of one clock period passes within this rounding of the crossings
GAP_TOLERANCE = 0.1e-9


# EVENTS
# Each entry names the pins that it moves, in order, and what the logic must do.
# Edge numbers count rising clock edges from the one that first samples the entry's
# first pin change (0); "@1" counts from the second pin change's sample.

@dataclass
class Scenario:
    pins: list
    moves: dict = field(default_factory=dict)  # output: [(level, edge), ...]
    free: tuple = ()                           # outputs whose moves are not judged
    final: str = ""                            # DET_EN REP_EN SW_DET SW_REP before the next entry
    pin: str = ""                              # TEST at the end: open, detector, replica
    reset: int = -1                            # index of the RST_N or EN fall among the pins


SCENARIOS = {
    "detector_on": Scenario(["test_en"], {"det_en": [(1, 2)], "sw_det": [(1, 10)]},
                            final="1010", pin="detector"),
    "select_replica": Scenario(["sel"], {"sw_det": [(0, 2)], "rep_en": [(1, 2)], "sw_rep": [(1, 4)]},
                               final="1101", pin="replica"),
    "select_detector": Scenario(["sel"], {"sw_rep": [(0, 2)], "sw_det": [(1, 4)], "rep_en": [(0, 4)]},
                                final="1010", pin="detector"),
    "detector_off": Scenario(["test_en"], {"sw_det": [(0, 2)], "det_en": [(0, 4)]},
                             final="0000", pin="open"),
    "select_in_normal": Scenario(["sel"], final="0000", pin="open"),
    "replica_on": Scenario(["test_en"], {"det_en": [(1, 2)], "rep_en": [(1, 2)], "sw_rep": [(1, 10)]},
                           final="1101", pin="replica"),
    "replica_off": Scenario(["test_en"], {"sw_rep": [(0, 2)], "det_en": [(0, 4)], "rep_en": [(0, 4)]},
                            final="0000", pin="open"),
    # The replica's enable may drop on any edge up to the detector's switch
    "select_in_warm_up": Scenario(["test_en", "sel"], {"det_en": [(1, 2)], "sw_det": [(1, 10)]},
                                  free=("rep_en",), final="1010", pin="detector"),
    "select_pulse": Scenario(["sel", "sel"], {"sw_det": [(0, 2), (1, 5)]},
                             free=("rep_en",), final="1010", pin="detector"),
    "select_glitch": Scenario(["sel", "sel"], final="1010", pin="detector"),
    "select_low_pulse": Scenario(["sel", "sel"], {"sw_rep": [(0, 2), (1, 5)]},
                                 free=("rep_en",), final="1101", pin="replica"),
    # After the release the synchroniser samples TEST_EN, still high, from the first edge
    "reset_in_replica": Scenario(["rst_n", "rst_n"],
                                 {"det_en": [(0, None), ("1@1", 2)], "rep_en": [(0, None), ("1@1", 2)],
                                  "sw_rep": [(0, None), ("1@1", 10)]},
                                 final="1101", pin="replica", reset=0),
    "reset_in_detector": Scenario(["rst_n", "test_en", "rst_n"],
                                  {"det_en": [(0, None)], "sw_det": [(0, None)]},
                                  final="0000", pin="open", reset=0),
    "test_pulse": Scenario(["test_en", "test_en"], free=("det_en",), final="0000", pin="open"),
    "test_glitch": Scenario(["test_en", "test_en"], final="0000", pin="open"),
    "off_in_warm_up": Scenario(["test_en", "test_en"], {"det_en": [(1, 2), ("0@1", 4)]},
                               final="0000", pin="open"),
    # EN low resets the logic asynchronously, whatever the length of the pulse: outputs drop
    # at once and none moves while off. EN rising releases the reset as RST_N rising does,
    # so with TEST_EN high the mode enters again from reset (see reset_in_replica).
    "power_down_in_normal": Scenario(["en", "test_en", "sel", "test_en", "en"],
                                     final="0000", pin="open", reset=0),
    "power_down_in_replica": Scenario(["en", "en"],
                                      {"det_en": [(0, None), ("1@1", 2)],
                                       "rep_en": [(0, None), ("1@1", 2)],
                                       "sw_rep": [(0, None), ("1@1", 10)]},
                                      final="1101", pin="replica", reset=0),
    "power_down_pulse": Scenario(["en", "en"],
                                 {"det_en": [(0, None), ("1@1", 2)], "sw_det": [(0, None), ("1@1", 10)]},
                                 final="1010", pin="detector", reset=0),
    "power_down_glitch": Scenario(["en", "en"],
                                  {"det_en": [(0, None), ("1@1", 2)], "sw_det": [(0, None), ("1@1", 10)]},
                                  final="1010", pin="detector", reset=0),
    "power_down_in_detector": Scenario(["en", "test_en", "en"],
                                       {"det_en": [(0, None)], "sw_det": [(0, None)]},
                                       final="0000", pin="open", reset=0),
    "power_down_in_warm_up": Scenario(["test_en", "en", "en"],
                                      {"det_en": [(1, 2), (0, None), ("1@2", 2)], "sw_det": [("1@2", 10)]},
                                      final="1010", pin="detector", reset=1),
}


def read_events(path):
    """The bench's timeline: 'name time...' lines in ns, in the order of the run."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: file not found")
    period = end = reset = None
    entries = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        name = fields[0]
        try:
            values = [float(value) * 1e-9 for value in fields[1:]]
        except ValueError:
            raise MeasurementError(f"{path}:{number}: unreadable line '{line.strip()}'") from None
        if not values or not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path}:{number}: '{name}' has no time or a NaN")
        if name == "clock_period":
            period = values[0]
        elif name == "end":
            end = values[0]
        elif name == "reset_inputs":
            if len(values) != 4:
                raise MeasurementError(f"{path}:{number}: reset_inputs needs 4 times")
            reset = values
        elif name in SCENARIOS:
            if len(values) != len(SCENARIOS[name].pins):
                raise MeasurementError(f"{path}:{number}: '{name}' has {len(values)} times, "
                                       f"expected {len(SCENARIOS[name].pins)}")
            entries.append((name, values))
        else:
            raise MeasurementError(f"{path}:{number}: unknown entry '{name}'")
    if period is None or end is None or reset is None or not entries:
        raise MeasurementError(f"{path}: needs clock_period, end, reset_inputs and entries")
    starts = [values[0] for _, values in entries]
    if starts != sorted(starts) or starts[0] < reset[-1] or starts[-1] > end:
        raise MeasurementError(f"{path}: entries are not in time order")
    return period, end, reset, entries


class Trace:
    def __init__(self, path, vdd):
        table = rfmeas.read_wrdata(path, min_points=100)
        if table.scale_name != "time":
            raise MeasurementError(f"{path}: scale is '{table.scale_name}', expected time")
        self.time = table.scale
        if np.any(np.diff(self.time) < 0):
            raise MeasurementError(f"{path}: time runs backwards")
        self.wave = {}
        for name in COLUMNS:
            values = table.column(name)
            if values.dtype.kind == "c":
                raise MeasurementError(f"{path}: column '{name}' is complex")
            self.wave[name.removeprefix("v(").removesuffix(")")] = values
        self.vdd = vdd
        self.edges = [t for t, level in self.crossings("clk") if level == 1]
        if len(self.edges) < 10:
            raise MeasurementError(f"{path}: {len(self.edges)} clock edges")
        self.wakes = [t for t, level in self.crossings("en") if level == 1]
        self.read_pin()

    def read_pin(self):
        """The pin's state at each sample, as read and as judged against the switches.

        Judged differs from read only within WAKE_LIMIT of EN rising, where a closed
        switch whose pin is still on its way up reads as that switch."""
        current = self.wave["i_test"]
        size = np.abs(current)
        in_band = (current >= REPLICA_BAND[0]) & (current <= REPLICA_BAND[1])
        self.readings = np.where(size < OPEN_LIMIT, "open",
                                 np.where(in_band, "replica",
                                          np.where(size >= DETECTOR_LIMIT, "detector", "between")))
        waking = np.zeros(len(self.time), dtype=bool)
        for rise in self.wakes:
            waking |= (self.time >= rise) & (self.time <= rise + WAKE_LIMIT)
        detector = self.wave["sw_det"] > self.vdd / 2
        replica = self.wave["sw_rep"] > self.vdd / 2
        rising_replica = (waking & replica & ~detector & (self.readings != "replica")
                          & (current > -OPEN_LIMIT) & (current < REPLICA_BAND[0]))
        rising_detector = (waking & detector & ~replica & (self.readings != "detector")
                           & (size < DETECTOR_LIMIT))
        self.judged = self.readings.copy()
        self.judged[rising_replica] = "replica"
        self.judged[rising_detector] = "detector"
        self.waking = rising_replica | rising_detector

    def crossings(self, name, start=-math.inf, stop=math.inf):
        """(time, new level) at each crossing of VDD/2 within start..stop."""
        values = self.wave[name] - self.vdd / 2
        above = values > 0
        found = []
        for index in np.flatnonzero(above[:-1] != above[1:]):
            t0, t1 = self.time[index], self.time[index + 1]
            v0, v1 = values[index], values[index + 1]
            crossing = t0 - v0 * (t1 - t0) / (v1 - v0)
            if start <= crossing < stop:
                found.append((float(crossing), int(above[index + 1])))
        return found

    def level(self, name, point):
        return int(rfmeas.value_at(self.time, self.wave[name], point, name) > self.vdd / 2)

    def state(self, point):
        return "".join(str(self.level(name, point)) for name in OUTPUTS)

    def sampling_edge(self, point):
        """Index of the first rising clock edge after a pin crossing."""
        index = int(np.searchsorted(self.edges, point))
        if index >= len(self.edges):
            raise MeasurementError(f"no clock edge after {point * 1e9:.2f} ns")
        return index

    def launching_edge(self, point):
        """Index of the clock edge that an output crossing follows, or None."""
        index = int(np.searchsorted(self.edges, point)) - 1
        if index < 0 or point - self.edges[index] > LAUNCH_LIMIT:
            return None
        return index

    def pin(self, point):
        current = rfmeas.value_at(self.time, self.wave["i_test"], point, "i_test")
        if abs(current) < OPEN_LIMIT:
            return "open"
        if REPLICA_BAND[0] <= current <= REPLICA_BAND[1]:
            return "replica"
        if abs(current) >= DETECTOR_LIMIT:
            return "detector"
        return "between"

    def pin_spans(self, start, stop):
        """Spans of one judged pin state: [(state, first, last)] over the samples in start..stop."""
        inside = np.flatnonzero((self.time >= start) & (self.time <= stop))
        spans = []
        for index in inside:
            point = self.time[index]
            state = self.judged[index]
            if spans and spans[-1][0] == state:
                spans[-1][2] = point
            else:
                spans.append([state, point, point])
        # a pin on its way between two states passes others for a moment
        merged = []
        for state, first, last in spans:
            if last - first < PIN_PASSING:
                state = "between"
            if merged and merged[-1][0] == state:
                merged[-1][2] = last
            else:
                merged.append([state, first, last])
        return [tuple(span) for span in merged]


class Checks:
    def __init__(self):
        self.results = []

    def __call__(self, name, passed, text):
        self.results.append((name, bool(passed), text))


def pin_crossing(trace, pin, nominal, period):
    """The pin's crossing that follows its source's nominal change time."""
    found = trace.crossings(pin, nominal - 1e-9, nominal + period / 2)
    if not found:
        raise MeasurementError(f"{pin} does not cross VDD/2 near {nominal * 1e9:.2f} ns")
    return found[0][0]


def check_reset(trace, checks, reset, stop, period):
    ten_a, sel_a, both_b, release = reset
    for pin, nominal in (("test_en", ten_a), ("sel", sel_a), ("test_en", both_b), ("sel", both_b)):
        pin_crossing(trace, pin, nominal, period)
    release = pin_crossing(trace, "rst_n", release, period)
    window = (trace.time >= 1e-9) & (trace.time <= release)
    highest = max(float(np.max(trace.wave[name][window])) for name in OUTPUTS)
    checks("reset_outputs_low", highest < 0.1 * trace.vdd,
           f"outputs reach {highest:.3g} V in reset with TEST_EN and SEL moving, limit 10 % of VDD")
    moved = [name for name in OUTPUTS if trace.crossings(name, release, stop)]
    checks("normal_after_reset", not moved,
           "outputs stay low after the release" if not moved else f"{', '.join(moved)} moved")
    spans = trace.pin_spans(2 * PIN_SETTLE, stop)
    checks("normal_pin_open", [span[0] for span in spans] == ["open"],
           f"TEST reads {', '.join(span[0] for span in spans)} in reset and normal mode")


def check_entry(trace, checks, period, name, times, stop):
    scenario = SCENARIOS[name]
    label = f"{name}@{times[0] * 1e9:.0f}ns"
    crossings = [pin_crossing(trace, pin, nominal, period)
                 for pin, nominal in zip(scenario.pins, times)]
    samples = [trace.sampling_edge(point) for point in crossings]

    # OUTPUT MOVES
    for output in OUTPUTS:
        if output in scenario.free:
            continue
        moves = trace.crossings(output, times[0], stop)
        expected = scenario.moves.get(output, [])
        got = [(level, point) for point, level in moves]
        if len(got) != len(expected):
            checks(f"{label}:{output}_moves", False,
                   f"{output.upper()} moves {len(got)} times, expected {len(expected)}")
            continue
        if not expected:
            checks(f"{label}:{output}_still", True, f"{output.upper()} does not move")
        for (want_level, edge), (level, point) in zip(expected, got):
            reference = samples[0]
            if isinstance(want_level, str):
                want_level, after = want_level.split("@")
                want_level, reference = int(want_level), samples[int(after)]
            if edge is None:
                # asynchronous: reset reaches the output at once
                delay = point - crossings[scenario.reset]
                checks(f"{label}:{output}_reset", level == want_level and 0 <= delay <= RESET_LIMIT,
                       f"{output.upper()} to {level} {delay * 1e9:.2f} ns after "
                       f"{scenario.pins[scenario.reset].upper()} fell, limit {RESET_LIMIT * 1e9:g} ns")
                continue
            launch = trace.launching_edge(point)
            offset = None if launch is None else launch - reference
            checks(f"{label}:{output}_{want_level}", level == want_level and offset == edge,
                   f"{output.upper()} to {level} on edge {offset} after the sample, expected "
                   f"{want_level} on edge {edge}")

    # STATE AND PIN BEFORE THE NEXT ENTRY
    point = stop - period / 4
    state = trace.state(point)
    checks(f"{label}:final_state", state == scenario.final,
           f"DET_EN REP_EN SW_DET SW_REP = {state}, expected {scenario.final}")
    pin = trace.pin(point)
    checks(f"{label}:final_pin", pin == scenario.pin, f"TEST reads {pin}, expected {scenario.pin}")


def check_whole_run(trace, checks, period, stop, resets):
    # NEVER BOTH SWITCHES
    overlap = rfmeas.overlap_time(trace.time, trace.wave["sw_det"], trace.wave["sw_rep"],
                                  trace.vdd / 2)
    checks("switches_never_both", overlap == 0,
           f"SW_DET and SW_REP both high for {overlap * 1e9:.3g} ns")

    # GAP BETWEEN THE SWITCHES
    # Each closing is measured from the end of the other switch's last closed span
    # that began at or before it; a span still running gives a negative gap.
    spans = {}
    for name in ("sw_det", "sw_rep"):
        spans[name] = []
        for point, level in trace.crossings(name, 0, stop):
            if level == 1:
                spans[name].append([point, math.inf])
            elif spans[name]:
                spans[name][-1][1] = point
    for name, partner in (("sw_det", "sw_rep"), ("sw_rep", "sw_det")):
        for closing, _ in spans[name]:
            before = [span for span in spans[partner] if span[0] <= closing]
            if not before:
                continue
            gap = closing - before[-1][1]
            checks(f"gap@{closing * 1e9:.0f}ns", gap >= period - GAP_TOLERANCE,
                   f"{name.upper()} closes {gap * 1e9:.3g} ns after {partner.upper()} opened, "
                   "at least one clock period" if math.isfinite(gap) else
                   f"{name.upper()} closes while {partner.upper()} is still closed")

    # GAP AT THE PIN
    spans = [span for span in trace.pin_spans(0, stop) if span[0] != "between"]
    for first, middle, last in zip(spans, spans[1:], spans[2:]):
        if {first[0], last[0]} == {"detector", "replica"} and middle[0] == "open":
            gap = last[1] - first[2]
            checks(f"pin_gap@{last[1] * 1e9:.0f}ns", gap >= period - GAP_TOLERANCE,
                   f"TEST open for {gap * 1e9:.3g} ns between {first[0]} and {last[0]}, "
                   f"at least one clock period")
    direct = [(first, second) for first, second in zip(spans, spans[1:])
              if {first[0], second[0]} == {"detector", "replica"}]
    checks("pin_never_direct", not direct,
           "TEST goes open between detector and replica" if not direct else
           f"TEST passes from {direct[0][0][0]} to {direct[0][1][0]} at "
           f"{direct[0][1][1] * 1e9:.1f} ns with no open span")

    # EVERY MOVE ON A CLOCK EDGE, EXCEPT AT RESET
    loose = []
    for name in OUTPUTS:
        for point, level in trace.crossings(name, 0, stop):
            after_reset = any(0 <= point - fall <= RESET_LIMIT for fall in resets)
            if not after_reset and trace.launching_edge(point) is None:
                loose.append(f"{name.upper()} at {point * 1e9:.2f} ns")
    checks("moves_on_clock_edges", not loose,
           "every output move follows a clock edge" if not loose else "; ".join(loose))

    # PIN FOLLOWS THE SWITCHES
    # every sample at least PIN_SETTLE from a move of either switch
    time = trace.time
    closed = {name: trace.wave[name] > trace.vdd / 2 for name in ("sw_det", "sw_rep")}
    steady = time <= stop
    for name in closed:
        for point, _ in trace.crossings(name):
            steady &= np.abs(time - point) >= PIN_SETTLE
    want = np.where(closed["sw_det"] & closed["sw_rep"], "both",
                    np.where(closed["sw_det"], "detector",
                             np.where(closed["sw_rep"], "replica", "open")))
    got = trace.judged
    wrong = np.flatnonzero(steady & (got != want))
    waking = np.count_nonzero(steady & trace.waking)
    if len(wrong):
        first = wrong[0]
        checks("pin_follows_switches", False,
               f"TEST reads {trace.readings[first]} at {time[first] * 1e9:.1f} ns with switches "
               f"{want[first]}, {len(wrong)} samples in all")
    else:
        checks("pin_follows_switches", True,
               f"TEST follows the switches ({waking} samples on the way up within "
               f"{WAKE_LIMIT * 1e6:g} us of EN rising)")

    # POWER-DOWN: outputs low and TEST open while EN is low
    falls = [point for point, level in trace.crossings("en", 0, stop) if level == 0]
    rises = [point for point, level in trace.crossings("en", 0, stop) if level == 1]
    for fall in falls:
        rise = next((point for point in rises if point > fall), stop)
        window = (time >= fall + RESET_LIMIT) & (time <= rise)
        highest = max(float(np.max(trace.wave[name][window])) for name in OUTPUTS)
        checks(f"off@{fall * 1e9:.0f}ns:outputs_low", highest < 0.1 * trace.vdd,
               f"outputs reach {highest:.3g} V from {RESET_LIMIT * 1e9:g} ns after EN fell to its "
               f"rise, limit 10 % of VDD")
        window = (time >= fall + PIN_SETTLE) & (time <= rise)
        if not np.any(window):
            raise MeasurementError(f"no sample of TEST while EN is low after {fall * 1e9:.1f} ns")
        largest = float(np.max(np.abs(trace.wave["i_test"][window])))
        checks(f"off@{fall * 1e9:.0f}ns:pin_open", largest < OPEN_LIMIT,
               f"|I_TEST| reaches {largest * 1e6:.3g} uA while EN is low, limit "
               f"{OPEN_LIMIT * 1e6:g} uA")


def check_run(trace_path, events_path, vdd):
    """Every check of the run: [(name, passed, text)]. Missing events raise."""
    trace = Trace(trace_path, vdd)
    period, end, reset, entries = read_events(events_path)
    if trace.time[-1] < end - period:
        raise MeasurementError(f"the trace ends at {trace.time[-1] * 1e9:.1f} ns, before "
                               f"{end * 1e9:.1f} ns")
    if abs(np.median(np.diff(trace.edges)) - period) > 0.01 * period:
        raise MeasurementError("the clock period in the trace is not the timeline's")
    checks = Checks()
    check_reset(trace, checks, reset, entries[0][1][0], period)
    resets = []
    for index, (name, times) in enumerate(entries):
        stop = entries[index + 1][1][0] if index + 1 < len(entries) else end
        scenario = SCENARIOS[name]
        if scenario.reset >= 0:
            resets.append(pin_crossing(trace, scenario.pins[scenario.reset], times[scenario.reset],
                                       period))
        check_entry(trace, checks, period, name, times, stop)
    check_whole_run(trace, checks, period, end, resets)
    return checks.results
