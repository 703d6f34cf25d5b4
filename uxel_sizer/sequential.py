# ----------------------------------------------------------------------------
# sequential.py    Timing, power and leakage of the flip-flop
# ----------------------------------------------------------------------------
"""Characterisation of uxel5v__dff_1 at one corner, on the extracted netlist.

D and D_N move together with one straight ramp, as the combinational cells'
pairs do. Setup, hold and the least CLK pulse widths are searched by bisection
in one ngspice process per corner, which is kept open in pipe mode, so each
step is decided from the waves of the step before.

A trial passes when the flip-flop ends in the new state and the CLK to Q and
Q_N delays grow by no more than PUSH_SHARE of the settled delay's magnitude
or PUSH_FLOOR_NS, whichever is larger. The floor is needed because a slow CLK
ramp trips the first clock inverter early, so the settled delay from CLK's
50 percent point can be a few picoseconds or negative.
"""

import itertools
import json
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import characterise, measure, spice

# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------

CONSTRAINT_SLEWS_NS = (0.05, 0.5, 5.0)
# (value, CLK slew, D slew) of every setup and hold point
CONSTRAINT_KEYS = tuple(itertools.product((1, 0), CONSTRAINT_SLEWS_NS, CONSTRAINT_SLEWS_NS))
CONSTRAINT_LOAD_FF = 1.0
PUSH_SHARE = 0.10
PUSH_FLOOR_NS = 0.020
RESOLUTION_NS = 0.005
SEARCH_STEPS = 12          # most bisection steps of one search

START_NS = 0.1
DATA_RAMP_NS = 0.1         # D edges that only set up the next capture
GAP_NS = 2.0               # CLK low before the second capture
SEARCH_SETTLE_NS = 3.0     # window of a search trial after its last edge
MAX_STEP_NS = 0.05
TAIL_NS = 0.1              # simulated past the last window
STATE_PCT = 10.0            # the old state before an edge, within this share of vdd

OUTPUTS = ("Q", "Q_N")
INPUT_PORTS = ("D", "D_N", "CLK")
PROBES = ("time", "v(clk)", "v(d)", "v(d_n)", "v(q)", "v(q_n)",
          "i(vvdd)", "i(vclk)", "i(vd)", "i(vd_n)")
VERSION = 1


class SearchError(ValueError):
    pass


def settings():
    return {"version": VERSION, "base": characterise.settings(),
            "constraint_slews_ns": CONSTRAINT_SLEWS_NS, "constraint_load_ff": CONSTRAINT_LOAD_FF,
            "push": [PUSH_SHARE, PUSH_FLOOR_NS], "resolution_ns": RESOLUTION_NS, "steps": SEARCH_STEPS,
            "waves": [START_NS, DATA_RAMP_NS, GAP_NS, SEARCH_SETTLE_NS], "max_step_ns": MAX_STEP_NS}


def allowed_push(settled_ns):
    """Largest growth of a delay over its settled value that still passes."""
    return max(PUSH_SHARE * abs(settled_ns), PUSH_FLOOR_NS)


def worst(values):
    """The greatest of a set of figures, such as the slower of capturing 1 and 0."""
    values = list(values)
    if not values:
        raise ValueError("no figure to take the worst of")
    return max(values)


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def step_count(low, high, resolution=RESOLUTION_NS):
    """Bisection steps that bring [low, high] within resolution."""
    width = high - low
    if not width > 0:
        raise SearchError(f"the bracket {low:.4g} to {high:.4g} ns is empty")
    steps = max(1, math.ceil(math.log2(width / resolution) - 1e-9))
    if steps > SEARCH_STEPS:
        raise SearchError(f"the bracket {low:.4g} to {high:.4g} ns needs {steps} steps to reach "
                          f"{resolution * 1000:g} ps, more than {SEARCH_STEPS}")
    return steps


def bisect(passes, low, high, resolution=RESOLUTION_NS):
    """Least passing value, to resolution; high is known to pass, and low must fail.

    Returns (value, [(trial, passed), ...]).
    """
    steps = step_count(low, high, resolution)
    trace = [(low, passes(low))]
    if trace[0][1]:
        raise SearchError(f"the bracket's failing end {low:.4g} ns passes, so the search has no bracket")
    for _ in range(steps):
        middle = (low + high) / 2
        passed = passes(middle)
        trace.append((middle, passed))
        if passed:
            high = middle
        else:
            low = middle
    return high, trace


# ----------------------------------------------------------------------------
# Hold scan
# ----------------------------------------------------------------------------
# The hold search assumes one boundary between failing and passing offsets.
# The scan tries the whole bracket at SCAN_STEP_NS instead, takes the least
# offset after which every later offset passes, and refines it by bisection
# to SCAN_RESOLUTION_NS, so that the Liberty's hold can be checked against it.

SCAN_STEP_NS = 0.025
SCAN_RESOLUTION_NS = 0.001
AGREE_SHARE = 0.05
AGREE_FLOOR_NS = 0.002


def scan_offsets(low, high, step=SCAN_STEP_NS):
    """Evenly spaced offsets from low to high, no further apart than step; the last is high itself."""
    if not high > low or not step > 0:
        raise SearchError(f"the scan {low:.4g} to {high:.4g} ns at {step:.4g} ns is empty")
    count = math.ceil((high - low) / step - 1e-9)
    return [low + index * (high - low) / count for index in range(count)] + [high]


def last_failure(trace):
    """Greatest failing offset of a scan of (offset, passed); the safe end must pass and one offset fail."""
    ordered = sorted(trace)
    if not ordered:
        raise SearchError("the scan holds no trial")
    if not ordered[-1][1]:
        raise SearchError(f"the scan's safe end {ordered[-1][0]:.4g} ns fails")
    failing = [offset for offset, passed in ordered if not passed]
    if not failing:
        raise SearchError(f"no offset from {ordered[0][0]:.4g} ns fails, so the scan has no bracket")
    return max(failing)


def failing_runs(trace):
    """Number of separate runs of failing offsets in a scan; more than one is a window."""
    flags = [passed for _, passed in sorted(trace)]
    return sum(1 for index, passed in enumerate(flags) if not passed and (index == 0 or flags[index - 1]))


def agrees(table_ns, scanned_ns):
    """A tabled hold agrees within AGREE_SHARE of the scanned hold or AGREE_FLOOR_NS, the larger."""
    return abs(table_ns - scanned_ns) <= max(AGREE_SHARE * abs(scanned_ns), AGREE_FLOOR_NS) + 1e-12


# ----------------------------------------------------------------------------
# Waveforms
# ----------------------------------------------------------------------------
# Levels are shares of vdd; times are ns.

def ramp_ns(slew_ns):
    return characterise.ramp_ns(slew_ns)


def settle_ns(slew_ns, load_ff):
    return characterise.half_ns(slew_ns, load_ff) - ramp_ns(slew_ns)


@dataclass(frozen=True)
class Edge:
    """A rising CLK edge under test: its window and the stored value before and after."""
    start: float
    stop: float
    old: int
    new: int


@dataclass(frozen=True)
class Case:
    """One transient. It starts from a static state that the nodesets pick, stored in the slave."""
    name: str
    clk: tuple
    d: tuple
    load_ff: float
    edges: tuple
    stop: float
    stored: int

    @property
    def master(self):
        """The master follows D while CLK is low and holds the stored value while CLK is high."""
        return self.stored if self.clk[0][1] else int(self.d[0][1])


class Wave:
    """A piecewise-linear level, built edge by edge."""

    def __init__(self, level):
        self.points = [(0.0, float(level))]

    def move(self, at, level, ramp):
        last_time, last_level = self.points[-1]
        if at < last_time - 1e-9:
            raise ValueError(f"an edge at {at:.4g} ns comes before the last point at {last_time:.4g} ns")
        self.points += [(at, last_level), (at + ramp, float(level))]
        return at + ramp

    def pulse(self, first_50, width, ramp, level):
        """A pulse to level and back, width between its 50 percent points.

        A pulse narrower than its ramp is a triangle whose tip falls short of the rail.
        """
        base = self.points[-1][1]
        start = first_50 - ramp / 2
        if width >= ramp:
            self.move(start, level, ramp)
            self.move(start + width, base, ramp)
            return
        tip = base + (level - base) * (0.5 + width / (2 * ramp))
        self.points += [(start, base), (first_50 + width / 2, tip), (first_50 + width + ramp / 2, base)]

    def tuple(self):
        return tuple(self.points)


def clock_case(slew_ns, load_ff):
    """Capture 1 from 0, then 0 from 1, D settled long before each edge."""
    ramp, settle = ramp_ns(slew_ns), settle_ns(slew_ns, load_ff)
    clk, d = Wave(0), Wave(1)
    first = START_NS
    clk.move(first, 1, ramp)
    turn = d.move(first + ramp + settle, 0, DATA_RAMP_NS)
    second = clk.move(turn, 0, ramp) + GAP_NS
    clk.move(second, 1, ramp)
    stop = second + ramp + settle
    edges = (Edge(first, first + ramp + settle, 0, 1), Edge(second, stop, 1, 0))
    return Case(f"clock {slew_ns:g} ns {load_ff:g} fF", clk.tuple(), d.tuple(), load_ff, edges, stop, 0)


def setup_case(value, clk_slew, d_slew, setup, latest):
    """D moves to value setup ns before CLK's 50 percent point; latest is the bracket's safe end."""
    ramp_c, ramp_d = ramp_ns(clk_slew), ramp_ns(d_slew)
    clk, d = Wave(0), Wave(1 - value)
    middle = START_NS + ramp_d / 2 + latest
    d.move(middle - setup - ramp_d / 2, value, ramp_d)
    start = middle - ramp_c / 2
    clk.move(start, 1, ramp_c)
    stop = max(start + ramp_c, middle - setup + ramp_d / 2) + SEARCH_SETTLE_NS
    return Case(f"setup {value} {clk_slew:g}/{d_slew:g} ns at {setup:.4f}", clk.tuple(), d.tuple(),
                CONSTRAINT_LOAD_FF, (Edge(start, stop, 1 - value, value),), stop, 1 - value)


def hold_case(value, clk_slew, d_slew, hold, earliest, latest):
    """D leaves value hold ns after CLK's 50 percent point; earliest and latest bound the bracket."""
    ramp_c, ramp_d = ramp_ns(clk_slew), ramp_ns(d_slew)
    clk, d = Wave(0), Wave(value)
    middle = START_NS + ramp_c / 2 + max(0.0, ramp_d / 2 - earliest - ramp_c / 2)
    start = middle - ramp_c / 2
    d.move(middle + hold - ramp_d / 2, 1 - value, ramp_d)
    clk.move(start, 1, ramp_c)
    stop = max(start + ramp_c, middle + latest + ramp_d / 2) + SEARCH_SETTLE_NS
    return Case(f"hold {value} {clk_slew:g}/{d_slew:g} ns at {hold:.4f}", clk.tuple(), d.tuple(),
                CONSTRAINT_LOAD_FF, (Edge(start, stop, 1 - value, value),), stop, 1 - value)


def pulse_case(value, clk_slew, level, width, widest):
    """A CLK pulse of width at level (1 high, 0 low) that must capture value."""
    ramp = ramp_ns(clk_slew)
    clk, d = Wave(1 - level), Wave(value)
    first = START_NS + ramp / 2
    clk.pulse(first, width, ramp, level)
    rise = first if level else first + width
    stop = first + widest + ramp / 2 + SEARCH_SETTLE_NS
    return Case(f"{'high' if level else 'low'} pulse {value} {clk_slew:g} ns at {width:.4f}", clk.tuple(),
                d.tuple(), CONSTRAINT_LOAD_FF, (Edge(rise - ramp / 2, stop, 1 - value, value),), stop, 1 - value)


def energy_case(pin, slew_ns, level):
    """pin toggles with the other input held: CLK with D at level, or D with CLK at level."""
    ramp, settle = ramp_ns(slew_ns), settle_ns(slew_ns, CONSTRAINT_LOAD_FF)
    if pin == "CLK":
        clk, d, stored = Wave(0), Wave(level), level
        moving = clk
    else:
        clk, d, stored = Wave(level), Wave(0), 0
        moving = d
    middle = moving.move(START_NS, 1, ramp) + settle
    stop = moving.move(middle, 0, ramp) + settle
    return Case(f"{pin} energy {slew_ns:g} ns at {level}", clk.tuple(), d.tuple(), CONSTRAINT_LOAD_FF,
                (Edge(START_NS, middle, None, None), Edge(middle, stop, None, None)), stop, stored)


# ----------------------------------------------------------------------------
# Deck and commands
# ----------------------------------------------------------------------------

def leakage_states():
    """(CLK, D, stored) levels of the static states."""
    return [dict(zip(("CLK", "D", "Q"), bits)) for bits in itertools.product((0, 1), repeat=3)]


# Latch nodes of the extracted flip-flop: the slave (s) holds the stored
# value and the master (m) follows D while CLK is low.
LATCH_NODES = ("s", "s_n", "m", "m_n")


def latch_nodesets(instance, stored, master):
    """.nodeset line of an instance's latch nodes; stored and master are levels or parameter names."""
    def rails(value):
        return (value, 1 - value) if isinstance(value, int) else (value, f"(1-{value})")
    levels = (*rails(stored), *rails(master))
    return ".nodeset " + " ".join(f"v({instance}.{node})={{{level}*vdd}}" for node, level in zip(LATCH_NODES, levels))


def deck(name, corner, netlist):
    lines = [f"* {name} at {corner.name}, sequential characterisation", *spice.model_lines(corner),
             f".include {Path(netlist).resolve()}",
             ".param stored=0 master=0",
             "vvdd vdd 0 {vdd}", "vvss vss 0 0",
             "vclk clk 0 pwl(0 0 1n 0)", "vd d 0 pwl(0 0 1n 0)", "vd_n d_n 0 pwl(0 {vdd} 1n {vdd})",
             f"xdut d d_n clk q q_n vdd vss {name}",
             "cq q 0 1f", "cq_n q_n 0 1f",
             # The latches are bistable, so each static state is picked by nodesets.
             latch_nodesets("xdut", "stored", "master"),
             f".option {characterise.OPTIONS}", ".end", ""]
    return "\n".join(lines)


def _pwl(points, vdd, inverted=False):
    values = " ".join(f"{time:.6g}n {(1 - level if inverted else level) * vdd:.6g}" for time, level in points)
    return f"[ {values} ]"


def case_commands(case, vdd, file):
    step = MAX_STEP_NS
    return [f"alter @vclk[pwl] = {_pwl(case.clk, vdd)}",
            f"alter @vd[pwl] = {_pwl(case.d, vdd)}",
            f"alter @vd_n[pwl] = {_pwl(case.d, vdd, inverted=True)}",
            f"alter cq = {case.load_ff:g}f", f"alter cq_n = {case.load_ff:g}f",
            f"tran {step:g}n {case.stop + TAIL_NS:.6g}n 0 {step:g}n",
            f"wrdata {file} {' '.join(PROBES[1:])}", "destroy all"]


def leakage_commands(vdd):
    lines = []
    for index, state in enumerate(leakage_states()):
        master = state["Q"] if state["CLK"] else state["D"]
        lines += [f"alterparam stored={state['Q']}", f"alterparam master={master}", "reset",
                  f"alter @vclk[pwl] = [ 0 {state['CLK'] * vdd:g} 1n {state['CLK'] * vdd:g} ]",
                  f"alter @vd[pwl] = [ 0 {state['D'] * vdd:g} 1n {state['D'] * vdd:g} ]",
                  f"alter @vd_n[pwl] = [ 0 {(1 - state['D']) * vdd:g} 1n {(1 - state['D']) * vdd:g} ]",
                  f"option {characterise.LEAKAGE_OPTIONS}", "op",
                  "let p0 = i(vvdd)", "let p1 = i(vd)", "let p2 = i(vd_n)", "let p3 = i(vclk)",
                  "let p4 = i(vvss)", "let vq = v(q)",
                  f'echo "{index} $&p0 $&p1 $&p2 $&p3 $&p4 $&vq" >> leakage.txt', "destroy all"]
    return lines


# ----------------------------------------------------------------------------
# Measures
# ----------------------------------------------------------------------------

def read_leakage(path, vdd):
    """Power drawn in each static state, with the stored value checked."""
    states = leakage_states()
    found = []
    for index, number, values in characterise.leakage_rows(path, len(states), 6):
        amps, q_volts = values[:5], values[5]
        state = states[index]
        if abs(q_volts - vdd * state["Q"]) > vdd * STATE_PCT / 100:
            raise spice.SimulationError(f"{path}:{number}: Q stands at {q_volts:.3f} V in state {state}")
        characterise.check_currents(path, number, amps)
        volts = [vdd, vdd * state["D"], vdd * (1 - state["D"]), vdd * state["CLK"]]
        found.append((state, -sum(v * current for v, current in zip(volts, amps[:4]))))
    return found


def _leak(leakage, clk, d, q):
    for state, watts in leakage:
        if state == {"CLK": clk, "D": d, "Q": q}:
            return watts
    raise ValueError(f"no leakage state CLK={clk} D={d} Q={q}")


def read_waves(path):
    return spice.read_columns(path, PROBES)


def _check_end(waves, case):
    t = np.asarray(waves["time"])
    if t[-1] < case.stop * 1e-9:
        raise measure.MeasureError(f"{case.name}: the transient ends at {t[-1]:.4g} s, "
                                   f"before {case.stop:.4g} ns")
    return t


def edge_outcome(waves, case, edge, vdd):
    """Delays and transitions of Q and Q_N at one CLK edge, or None when the new value is not captured."""
    t = _check_end(waves, case)
    start, stop = edge.start * 1e-9, edge.stop * 1e-9
    t_clk = measure.crossing(t, waves["v(clk)"], vdd / 2, True, start, stop, which="first")
    found = {}
    for output in OUTPUTS:
        v = waves[f"v({output.lower()})"]
        old = edge.old if output == "Q" else 1 - edge.old
        new = edge.new if output == "Q" else 1 - edge.new
        before = measure.value_at(t, v, start)
        if abs(before - vdd * old) > vdd * STATE_PCT / 100:
            raise measure.MeasureError(f"{case.name}: {output} stands at {before:.3f} V before the edge, "
                                       f"not at the old value {old}")
        last = measure.value_at(t, v, stop)
        if abs(last - vdd * new) > vdd * characterise.SETTLED_PCT / 100:
            return None
        rising = bool(new)
        crossed = measure.crossing(t, v, vdd * characterise.OUTPUT_PCT / 100, rising, start, stop)
        found[output] = {"edge": "rise" if rising else "fall", "delay": crossed - t_clk,
                         "transition": measure.transition(
                             t, v, vdd * characterise.SLEW_LOWER_PCT / 100,
                             vdd * characterise.SLEW_UPPER_PCT / 100, rising, start, stop,
                             characterise.SLEW_DERATE)}
    return found


def passes(outcome, settled):
    """The new value is captured and neither delay (in s) grows past its allowance."""
    if outcome is None:
        return False
    return all(outcome[output]["delay"] - settled[output]["delay"] <=
               allowed_push(settled[output]["delay"] * 1e9) * 1e-9 for output in OUTPUTS)


def supply_energy(waves, start_ns, stop_ns, vdd):
    t = np.asarray(waves["time"])
    return vdd * -measure.integral(t, waves["i(vvdd)"], start_ns * 1e-9, stop_ns * 1e-9)


def charge(waves, port, start_ns, stop_ns):
    """Charge delivered into port by its source over the window."""
    t = np.asarray(waves["time"])
    return -measure.integral(t, waves[f"i(v{port.lower()})"], start_ns * 1e-9, stop_ns * 1e-9)


# ----------------------------------------------------------------------------
# Driver
# ----------------------------------------------------------------------------

def setup_bracket(clk_slew, d_slew):
    ramps = ramp_ns(clk_slew) + ramp_ns(d_slew)
    return -0.3 * ramps - 0.5, 0.3 * ramps + 1.5


def hold_bracket(clk_slew, d_slew):
    ramps = ramp_ns(clk_slew) + ramp_ns(d_slew)
    return -0.3 * ramps - 1.0, 0.3 * ramps + 1.0


def pulse_bracket(clk_slew):
    return RESOLUTION_NS, ramp_ns(clk_slew) + 3.0


class Driver:
    """Every run of one corner, sent to one open ngspice process."""

    def __init__(self, corner, folder):
        self.corner = corner
        self.folder = Path(folder)
        self.vdd = corner.vdd
        self.searches = []
        self.runs = 0
        self.state = None

    def simulate(self, session, case):
        self.runs += 1
        state = (case.stored, case.master)
        if state != self.state:
            session.command(f"alterparam stored={case.stored}", f"alterparam master={case.master}", "reset")
            self.state = state
        session.command(*case_commands(case, self.vdd, "run.txt"))
        return read_waves(self.folder / "run.txt")

    def outcome(self, session, case):
        waves = self.simulate(session, case)
        return edge_outcome(waves, case, case.edges[0], self.vdd)

    def search(self, session, kind, key, make, low, high):
        """Bisection of one constraint; make(x) builds the case at trial value x."""
        settled = self.outcome(session, make(high))
        if settled is None:
            raise SearchError(f"{kind} {key}: the bracket's safe end {high:.4g} ns does not capture")

        def trial(value):
            return passes(self.outcome(session, make(value)), settled)

        value, trace = bisect(trial, low, high)
        self.searches.append({"kind": kind, "key": list(key), "value": value, "bracket": [low, high],
                              "settled": {output: settled[output]["delay"] for output in OUTPUTS},
                              "trace": trace})
        with open(self.folder / "searches.txt", "a") as log:
            log.write(f"{kind} {key} {value:.6f} {len(trace) - 1} steps " +
                      " ".join(f"{x:.5f}:{int(ok)}" for x, ok in trace) + "\n")
        return value

    def scan_hold(self, session, key, step=SCAN_STEP_NS):
        """The least offset after which every later one passes, over the whole hold bracket of key."""
        value, clk_slew, d_slew = key
        low, high = hold_bracket(clk_slew, d_slew)

        outcomes = {}

        def outcome(offset):
            if offset not in outcomes:
                outcomes[offset] = self.outcome(session, hold_case(value, clk_slew, d_slew, offset, low, high))
            return outcomes[offset]

        settled = outcome(high)
        if settled is None:
            raise SearchError(f"hold {key}: the bracket's safe end {high:.4g} ns does not capture")

        def trial(offset):
            return passes(outcome(offset), settled)

        trace = [(offset, trial(offset)) for offset in scan_offsets(low, high, step)]
        failing = last_failure(trace)
        upper = min(offset for offset, _ in trace if offset > failing)
        found, refined = bisect(trial, failing, upper, SCAN_RESOLUTION_NS)
        return {"key": list(key), "value": found, "last_failure": failing, "runs": failing_runs(trace),
                "scan": trace, "refine": refined,
                "settled": {output: settled[output]["delay"] for output in OUTPUTS}}

    def scan(self, session):
        """scan_hold at every point of the constraint grid, written to scan.json."""
        session.command("set wr_singlescale", "set wr_vecnames")
        self.state = None
        found = [self.scan_hold(session, key) for key in CONSTRAINT_KEYS]
        (self.folder / "scan.json").write_text(json.dumps({"scans": found, "runs": self.runs}, indent=1) + "\n")

    def run(self, session):
        (self.folder / "searches.txt").write_text("")
        (self.folder / "leakage.txt").unlink(missing_ok=True)
        session.command("set wr_singlescale", "set wr_vecnames")
        session.command(*leakage_commands(self.vdd))
        self.state = None
        measured = {"clock": [], "energy": []}
        for slew, load in itertools.product(characterise.SLEWS_NS, characterise.LOADS_FF):
            case = clock_case(slew, load)
            waves = self.simulate(session, case)
            events = []
            for edge in case.edges:
                outcome = edge_outcome(waves, case, edge, self.vdd)
                if outcome is None:
                    raise measure.MeasureError(f"{case.name}: the flip-flop does not capture {edge.new}")
                events.append({"new": edge.new, "outputs": outcome,
                               "supply": supply_energy(waves, edge.start, edge.stop, self.vdd),
                               "window_ns": edge.stop - edge.start})
            measured["clock"].append({"slew": slew, "load": load, "events": events})
        for pin, level, slew in itertools.product(("CLK", "D"), (0, 1), characterise.SLEWS_NS):
            case = energy_case(pin, slew, level)
            waves = self.simulate(session, case)
            events = []
            for edge in case.edges:
                events.append({"supply": supply_energy(waves, edge.start, edge.stop, self.vdd),
                               "window_ns": edge.stop - edge.start,
                               "charges": {port: charge(waves, port, edge.start, edge.stop)
                                           for port in INPUT_PORTS}})
            measured["energy"].append({"pin": pin, "level": level, "slew": slew, "events": events})
        for key in CONSTRAINT_KEYS:
            value, clk_slew, d_slew = key
            low, high = setup_bracket(clk_slew, d_slew)
            self.search(session, "setup", key, lambda x: setup_case(value, clk_slew, d_slew, x, high), low, high)
            low, high = hold_bracket(clk_slew, d_slew)
            self.search(session, "hold", key, lambda x: hold_case(value, clk_slew, d_slew, x, low, high), low, high)
        for value, clk_slew, level in itertools.product((1, 0), CONSTRAINT_SLEWS_NS, (1, 0)):
            low, high = pulse_bracket(clk_slew)
            self.search(session, "pulse", (value, clk_slew, level),
                        lambda x: pulse_case(value, clk_slew, level, x, high), low, high)
        measured["searches"] = self.searches
        measured["runs"] = self.runs
        (self.folder / "measured.json").write_text(json.dumps(measured, indent=1) + "\n")


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def _grid(shape):
    return np.full(shape, np.nan)


def _filled(table, what):
    if np.any(np.isnan(table)):
        raise ValueError(f"the {what} table has holes")
    return table.tolist()


def clock_arcs(measured, leakage, vdd):
    """CLK to Q and Q_N tables over the CLK slew and load grid."""
    slews, loads = characterise.SLEWS_NS, characterise.LOADS_FF
    index = {(slew, load): (i, j) for i, slew in enumerate(slews) for j, load in enumerate(loads)}
    tables = {output: {f"{edge}_{kind}": _grid((len(slews), len(loads)))
                       for edge in ("rise", "fall") for kind in ("delay", "transition", "energy")}
              for output in OUTPUTS}
    for row in measured["clock"]:
        i, j = index[(row["slew"], row["load"])]
        for event in row["events"]:
            new = event["new"]
            internal = (event["supply"] - _leak(leakage, 1, new, new) * event["window_ns"] * 1e-9
                        - row["load"] * 1e-15 * vdd ** 2)
            for output, result in event["outputs"].items():
                target = tables[output]
                target[f"{result['edge']}_delay"][i, j] = result["delay"]
                target[f"{result['edge']}_transition"][i, j] = result["transition"]
                target[f"{result['edge']}_energy"][i, j] = internal / len(OUTPUTS)
    arcs = []
    for output in OUTPUTS:
        arc = {"pin": "CLK", "output": output, "type": "rising_edge"}
        for key, table in tables[output].items():
            arc[key] = _filled(table, f"CLK to {output} {key}")
        arcs.append(arc)
    return arcs


def _searched(measured, kind, key):
    found = [search["value"] for search in measured["searches"]
             if search["kind"] == kind and tuple(search["key"]) == tuple(key)]
    if len(found) != 1:
        raise ValueError(f"{len(found)} {kind} searches for {key}")
    return found[0]


def constraints(measured):
    """Setup and hold of D and D_N against CLK's rising edge, over CLK slew and D slew.

    A setup search of value ends with D moving to value, so D rises for value 1. A hold
    search of value ends with D leaving value after the edge, so D rises for value 0. D_N
    rises when D falls, so its rise and fall tables are D's exchanged.
    """
    slews = CONSTRAINT_SLEWS_NS
    groups = []
    for kind, rising in (("setup", 1), ("hold", 0)):
        tables = {value: [[_searched(measured, kind, (value, clk, d)) for d in slews] for clk in slews]
                  for value in (1, 0)}
        groups.append({"pin": "D", "type": f"{kind}_rising", "rise": tables[rising], "fall": tables[1 - rising]})
        groups.append({"pin": "D_N", "type": f"{kind}_rising", "rise": tables[1 - rising], "fall": tables[rising]})
    return groups


def pulse_widths(measured):
    """Least CLK high and low widths over the CLK slews, the worse of capturing 1 and 0."""
    return {name: [worst(_searched(measured, "pulse", (value, slew, level)) for value in (1, 0))
                   for slew in CONSTRAINT_SLEWS_NS]
            for name, level in (("high", 1), ("low", 0))}


def _energy_rows(measured, pin, level):
    rows = [row for row in measured["energy"] if row["pin"] == pin and row["level"] == level]
    if [row["slew"] for row in rows] != list(characterise.SLEWS_NS):
        raise ValueError(f"the {pin} energy runs at level {level} do not cover the slew axis")
    return rows


def pin_power(measured, leakage):
    """Energy of each input pin's rise and fall with the other input held, over its slew."""
    found = {}
    rise_fall = []
    for level in (0, 1):
        rows = _energy_rows(measured, "CLK", level)
        rise_fall.append([[row["events"][edge]["supply"] - _leak(leakage, 1 - edge, level, level) *
                           row["events"][edge]["window_ns"] * 1e-9 for row in rows] for edge in (0, 1)])
    found["CLK"] = [{"when": None, "rise": np.mean([pair[0] for pair in rise_fall], axis=0).tolist(),
                     "fall": np.mean([pair[1] for pair in rise_fall], axis=0).tolist()}]
    found["D"], found["D_N"] = [], []
    for level in (0, 1):
        rows = _energy_rows(measured, "D", level)
        rise, fall = ([row["events"][edge]["supply"] - _leak(leakage, level, 1 - edge, 0) *
                       row["events"][edge]["window_ns"] * 1e-9 for row in rows] for edge in (0, 1))
        when = "CLK" if level else "!CLK"
        found["D"].append({"when": when, "rise": rise, "fall": fall})
        found["D_N"].append({"when": when, "rise": fall, "fall": rise})
    return found


def pin_capacitance(measured, vdd):
    """Charge over swing of CLK, D and D_N at the fastest slew, the mean of both held levels."""
    found = {}
    for port, pin in (("CLK", "CLK"), ("D", "D"), ("D_N", "D")):
        rises, falls = [], []
        for level in (0, 1):
            row = _energy_rows(measured, pin, level)[0]
            first, second = (event["charges"][port] / vdd for event in row["events"])
            if port == "D_N":
                first, second = second, first
            rises.append(first)
            falls.append(-second)
        found[port] = {"rise": float(np.mean(rises)), "fall": float(np.mean(falls))}
    return found


def read_measured(folder):
    path = Path(folder) / "measured.json"
    if not path.is_file():
        raise spice.SimulationError(f"no sequential measures {path}")
    try:
        measured = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise spice.SimulationError(f"{path}: {error}") from None
    for key in ("clock", "energy", "searches", "runs"):
        if key not in measured:
            raise spice.SimulationError(f"{path} has no {key}")
    return measured


def result(view_name, corner, folder, digest):
    """result.json of the flip-flop from the measures and leakage in its folder."""
    folder = Path(folder)
    measured = read_measured(folder)
    leakage = read_leakage(folder / "leakage.txt", corner.vdd)
    return {
        "cell": view_name, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp, "kind": "dff",
        "digest": digest, "function": "D", "inputs": ["D"], "ports": ["D", "D_N", "CLK", "Q", "Q_N", "VDD", "VSS"],
        "outputs": list(OUTPUTS), "slews_ns": list(characterise.SLEWS_NS), "loads_ff": list(characterise.LOADS_FF),
        "constraint_slews_ns": list(CONSTRAINT_SLEWS_NS),
        "arcs": clock_arcs(measured, leakage, corner.vdd),
        "constraints": constraints(measured),
        "pulse_width": pulse_widths(measured),
        "power": pin_power(measured, leakage),
        "capacitance": pin_capacitance(measured, corner.vdd),
        "leakage": [{"levels": state, "watts": watts} for state, watts in leakage],
        "runs": measured["runs"],
    }


def read_scan(folder):
    path = Path(folder) / "scan.json"
    if not path.is_file():
        raise spice.SimulationError(f"no hold scan {path}")
    try:
        return {tuple(scan["key"]): scan for scan in json.loads(path.read_text())["scans"]}
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise spice.SimulationError(f"{path}: {error}") from None


def scan_report(corner, scans, holds):
    """(lines, every point agrees) of one corner's scans against its Liberty holds {key: ns}."""
    keys = CONSTRAINT_KEYS
    missing = [key for key in keys if key not in scans or key not in holds]
    if missing:
        raise ValueError(f"{corner}: no scan or Liberty hold at {missing[0]} and {len(missing) - 1} more points")
    lines, good = [], True
    for key in keys:
        scan, table = scans[key], holds[key]
        later = [offset for offset, passed in scan["scan"] if offset >= table and not passed]
        fine = agrees(table, scan["value"]) and not later
        good = good and fine
        value, clk, d = key
        lines.append(f"{corner:<14} {value:>5} {clk:>6g} {d:>6g} {table:>9.4f} {scan['value']:>9.4f} "
                     f"{1000 * (table - scan['value']):>8.1f} {scan['last_failure']:>9.4f} {scan['runs']:>5} "
                     f"{'agrees' if fine else 'DIFFERS'}")
    return lines, good


SCAN_HEADER = (f"{'corner':<14} {'holds':>5} {'CLK':>6} {'D':>6} {'Liberty':>9} {'scan':>9} {'ps':>8} "
               f"{'last fail':>9} {'runs':>5} verdict")


# ----------------------------------------------------------------------------
# Datasheet figures
# ----------------------------------------------------------------------------

REFERENCE_SLEW_NS = 0.5
REFERENCE_LOAD_FF = 10.0


def figures(result):
    """The datasheet's figures of one corner, at the reference slew and load; times in ns."""
    slews, loads = result["slews_ns"], result["loads_ff"]
    delays = {}
    for arc in result["arcs"]:
        delays[arc["output"]] = worst(measure.interpolate(slews, loads, arc[f"{edge}_delay"], REFERENCE_SLEW_NS,
                                                          REFERENCE_LOAD_FF) * 1e9 for edge in ("rise", "fall"))
    axis = result["constraint_slews_ns"]
    limits = {}
    for kind in ("setup_rising", "hold_rising"):
        limits[kind] = worst(measure.interpolate(axis, axis, group[edge], REFERENCE_SLEW_NS, REFERENCE_SLEW_NS)
                             for group in result["constraints"] if group["type"] == kind
                             for edge in ("rise", "fall"))
    pulse = {name: float(np.interp(REFERENCE_SLEW_NS, axis, values))
             for name, values in result["pulse_width"].items()}
    leak = [state["watts"] for state in result["leakage"]]
    capacitance = {port: (value["rise"] + value["fall"]) / 2 * 1e15
                   for port, value in result["capacitance"].items()}
    return {"clk_to_q_ns": delays["Q"], "clk_to_q_n_ns": delays["Q_N"],
            "setup_ns": limits["setup_rising"], "hold_ns": limits["hold_rising"],
            "pulse_high_ns": pulse["high"], "pulse_low_ns": pulse["low"],
            "clk_ff": capacitance["CLK"], "d_ff": capacitance["D"], "d_n_ff": capacitance["D_N"],
            "leakage_pw": [min(leak) * 1e12, max(leak) * 1e12]}


def figure_table(results):
    """Lines of the datasheet's timing table, one column a corner."""
    rows = [("CLK to Q, ns", "clk_to_q_ns", "{:.3f}"), ("CLK to Q_N, ns", "clk_to_q_n_ns", "{:.3f}"),
            ("Setup, ns", "setup_ns", "{:.3f}"), ("Hold, ns", "hold_ns", "{:.3f}"),
            ("CLK high, least, ns", "pulse_high_ns", "{:.3f}"), ("CLK low, least, ns", "pulse_low_ns", "{:.3f}"),
            ("CLK capacitance, fF", "clk_ff", "{:.2f}"), ("D capacitance, fF", "d_ff", "{:.2f}"),
            ("D_N capacitance, fF", "d_n_ff", "{:.2f}")]
    found = [(result["corner"], figures(result)) for result in results]
    lines = [f"{'figure':<22}" + "".join(f"{corner:>15}" for corner, _ in found)]
    for label, key, form in rows:
        lines.append(f"{label:<22}" + "".join(f"{form.format(values[key]):>15}" for _, values in found))
    lines.append(f"{'Leakage, pW':<22}" + "".join(
        f"{values['leakage_pw'][0]:>7.0f} to {values['leakage_pw'][1]:<4.0f}" for _, values in found))
    return lines
