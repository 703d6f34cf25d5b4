# ----------------------------------------------------------------------------
# test_sequential.py    Flip-flop searches, waves and tables
# ----------------------------------------------------------------------------

import json

import numpy as np
import pytest

from conftest import ROOT
from uxel_sizer import characterise, measure, sequential, spice
from uxel_sizer.sequential import SearchError

VDD = 5.0
NETLIST = ROOT / "build" / "extracted" / "uxel5v__dff_1.spice"


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def test_step_count_at_and_past_its_limit():
    widest = 2 ** sequential.SEARCH_STEPS * sequential.RESOLUTION_NS
    assert sequential.step_count(0.0, widest) == sequential.SEARCH_STEPS
    with pytest.raises(SearchError, match=f"more than {sequential.SEARCH_STEPS}"):
        sequential.step_count(0.0, widest * 1.001)


def test_step_count_of_an_empty_bracket_fails():
    with pytest.raises(SearchError, match="empty"):
        sequential.step_count(1.0, 1.0)


@pytest.mark.parametrize("edge", [-0.8123, 0.0, 0.2345, 3.9])
def test_bisection_ends_within_the_resolution(edge):
    value, trace = sequential.bisect(lambda x: x >= edge, -1.0, 4.0)
    assert edge <= value <= edge + sequential.RESOLUTION_NS
    assert len(trace) == sequential.step_count(-1.0, 4.0) + 1
    assert trace[0] == (-1.0, False)


def test_bisection_without_a_failing_end_fails():
    with pytest.raises(SearchError, match="no bracket"):
        sequential.bisect(lambda x: True, -1.0, 4.0)


# The floor holds where a plain share would leave no bracket (review row R29).
@pytest.mark.parametrize("settled, allowed", [(0.037, 0.020), (-0.078, 0.020), (0.5, 0.05),
                                              (-0.3, 0.03), (0.2, 0.020), (0.2001, 0.02001)])
def test_allowed_push(settled, allowed):
    assert sequential.allowed_push(settled) == pytest.approx(allowed)


def _outcome(q, q_n):
    return {"Q": {"delay": q * 1e-9}, "Q_N": {"delay": q_n * 1e-9}}


SETTLED = _outcome(0.45, 0.71)


# Q is allowed 10 percent of 0.45 ns and Q_N 10 percent of 0.71 ns.
@pytest.mark.parametrize("late, passed", [((0.0449, 0.0709), True), ((0.0451, 0.0709), False),
                                          ((0.0449, 0.0711), False), ((-0.3, -0.3), True)])
@pytest.mark.parametrize("order", [1, -1])
def test_one_late_output_fails_the_trial(late, passed, order):
    settled = (0.45, 0.71)[::order]
    grown = (late[0], late[1])[::order]
    trial = _outcome(*(base + push for base, push in zip(settled, grown)))
    assert sequential.passes(trial, _outcome(*settled)) == passed


def test_floor_of_a_short_settled_delay():
    settled = _outcome(0.037, -0.078)
    assert sequential.passes(_outcome(0.037 + 0.0199, -0.078 + 0.0199), settled)
    assert not sequential.passes(_outcome(0.037 + 0.0201, -0.078), settled)
    assert not sequential.passes(_outcome(0.037, -0.078 + 0.0201), settled)


def test_trial_that_does_not_capture_fails():
    assert not sequential.passes(None, SETTLED)


@pytest.mark.parametrize("values", [[0.3, 0.5], [0.5, 0.3]])
def test_worst_in_both_orders(values):
    assert sequential.worst(values) == 0.5


def test_worst_of_nothing_fails():
    with pytest.raises(ValueError):
        sequential.worst([])


# ----------------------------------------------------------------------------
# Waves
# ----------------------------------------------------------------------------

def _crossing(points, rising):
    times = [time for time, _ in points]
    levels = [level for _, level in points]
    return measure.crossing(times, levels, 0.5, rising, which="first")


@pytest.mark.parametrize("width", [0.02, 0.4, 3.0])
@pytest.mark.parametrize("level", [1, 0])
def test_pulse_width_between_its_50_percent_points(width, level):
    wave = sequential.Wave(1 - level)
    wave.pulse(2.0, width, 0.8333, level)
    points = wave.tuple()
    first = _crossing(points, bool(level))
    second = _crossing([(t, v) for t, v in points if t >= first + 1e-6], not level)
    assert first == pytest.approx(2.0)
    assert second - first == pytest.approx(width)


@pytest.mark.parametrize("value", [1, 0])
def test_setup_case_moves_d_setup_before_clk(value):
    case = sequential.setup_case(value, 0.5, 5.0, 0.7, 4.0)
    clk = _crossing(case.clk, True)
    d = _crossing(case.d, bool(value))
    assert clk - d == pytest.approx(0.7)
    assert case.stored == 1 - value and case.edges[0].new == value


@pytest.mark.parametrize("value", [1, 0])
@pytest.mark.parametrize("hold", [-0.9, 0.3])
def test_hold_case_moves_d_away_hold_after_clk(value, hold):
    case = sequential.hold_case(value, 5.0, 0.5, hold, -2.0, 2.0)
    clk = _crossing(case.clk, True)
    d = _crossing(case.d, not value)
    assert d - clk == pytest.approx(hold)
    assert case.d[0][1] == value and case.stored == 1 - value


def _waves(q_before, q_after, stop=10.0):
    t = np.linspace(0, stop * 1e-9, 1001)
    clk = np.where(t < 2e-9, 0.0, VDD)
    q = np.where(t < 3e-9, q_before * VDD, q_after * VDD)
    waves = {"time": t, "v(clk)": clk, "v(q)": q, "v(q_n)": VDD - q}
    return {name: np.asarray(values, dtype=float) for name, values in waves.items()}


EDGE = sequential.Edge(1.0, 9.0, 0, 1)
CASE = sequential.Case("test", ((0, 0),), ((0, 1),), 1.0, (EDGE,), 9.0, 0)


def test_captured_edge_gives_both_delays():
    found = sequential.edge_outcome(_waves(0, 1), CASE, EDGE, VDD)
    assert found["Q"]["edge"] == "rise" and found["Q_N"]["edge"] == "fall"
    assert found["Q"]["delay"] == pytest.approx(1e-9, abs=2e-11)


def test_edge_that_misses_the_new_value_gives_none():
    assert sequential.edge_outcome(_waves(0, 0.5), CASE, EDGE, VDD) is None


def test_edge_from_the_wrong_old_value_fails():
    with pytest.raises(measure.MeasureError, match="old value"):
        sequential.edge_outcome(_waves(1, 1), CASE, EDGE, VDD)


def test_transient_cut_short_fails():
    with pytest.raises(measure.MeasureError, match="ends at"):
        sequential.edge_outcome(_waves(0, 1, stop=8.0), CASE, EDGE, VDD)


def test_missing_empty_and_garbled_wave_files_fail(tmp_path):
    with pytest.raises(spice.SimulationError, match="no ngspice output"):
        sequential.read_waves(tmp_path / "run.txt")
    path = tmp_path / "run.txt"
    path.write_text("")
    with pytest.raises(spice.SimulationError, match="empty"):
        sequential.read_waves(path)
    path.write_text(" ".join(sequential.PROBES) + "\n" + " ".join(["0"] * len(sequential.PROBES)) + "\n"
                    + " ".join(["1e-9"] * (len(sequential.PROBES) - 1) + ["x"]) + "\n")
    with pytest.raises(spice.SimulationError, match="not a number"):
        sequential.read_waves(path)


# ----------------------------------------------------------------------------
# Leakage
# ----------------------------------------------------------------------------

def _leakage_lines(q_volts=None, broken=None):
    lines = []
    for index, state in enumerate(sequential.leakage_states()):
        q = state["Q"] * VDD if q_volts is None or index != 0 else q_volts
        amps = [-2e-11, 0.0, 0.0, 0.0, 2e-11 if broken is None or index != 1 else 5e-11]
        lines.append(f"{index} " + " ".join(f"{value:g}" for value in amps) + f" {q:g}")
    return lines


def test_leakage_of_every_state(tmp_path):
    path = tmp_path / "leakage.txt"
    path.write_text("\n".join(_leakage_lines()) + "\n")
    found = sequential.read_leakage(path, VDD)
    assert len(found) == 8 and all(watts == pytest.approx(1e-10) for _, watts in found)


@pytest.mark.parametrize("lines, message", [
    (_leakage_lines()[:-1], "7 of 8"),
    (_leakage_lines(q_volts=2.5), "Q stands at"),
    (_leakage_lines(broken=True), "not to zero"),
    (_leakage_lines() + ["9 1 2 3"], "unexpected line"),
    (["0 a b c d e f"], "unexpected line"),
])
def test_garbled_leakage_fails(tmp_path, lines, message):
    path = tmp_path / "leakage.txt"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(spice.SimulationError, match=message):
        sequential.read_leakage(path, VDD)


def test_missing_leakage_fails(tmp_path):
    with pytest.raises(spice.SimulationError, match="no leakage output"):
        sequential.read_leakage(tmp_path / "leakage.txt", VDD)


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def _searches(kind, values):
    rows = []
    for value in (1, 0):
        for clk in sequential.CONSTRAINT_SLEWS_NS:
            for other in sequential.CONSTRAINT_SLEWS_NS:
                rows.append({"kind": kind, "key": [value, clk, other], "value": values[value]})
    return rows


def test_constraint_edges_follow_the_d_edge():
    measured = {"searches": _searches("setup", {1: 0.30, 0: 0.20}) + _searches("hold", {1: -0.10, 0: -0.25})}
    groups = {(group["pin"], group["type"]): group for group in sequential.constraints(measured)}
    assert groups["D", "setup_rising"]["rise"][0][0] == 0.30
    assert groups["D", "setup_rising"]["fall"][0][0] == 0.20
    assert groups["D", "hold_rising"]["rise"][0][0] == -0.25
    assert groups["D", "hold_rising"]["fall"][0][0] == -0.10
    assert groups["D_N", "setup_rising"]["rise"][0][0] == 0.20
    assert groups["D_N", "hold_rising"]["rise"][0][0] == -0.10


def test_missing_search_fails():
    measured = {"searches": _searches("setup", {1: 0.3, 0: 0.2})[1:] + _searches("hold", {1: 0.1, 0: 0.1})}
    with pytest.raises(ValueError, match="0 setup searches"):
        sequential.constraints(measured)


@pytest.mark.parametrize("order", [1, -1])
def test_pulse_width_is_the_worse_of_capturing_1_and_0(order):
    widths = (0.31, 0.52)[::order]
    searches = [{"kind": "pulse", "key": [value, slew, level], "value": widths[value] + level}
                for value in (1, 0) for slew in sequential.CONSTRAINT_SLEWS_NS for level in (1, 0)]
    found = sequential.pulse_widths({"searches": searches})
    assert found["high"] == [1.52] * 3 and found["low"] == [0.52] * 3


def test_missing_or_garbled_measures_fail(tmp_path):
    with pytest.raises(spice.SimulationError, match="no sequential measures"):
        sequential.read_measured(tmp_path)
    (tmp_path / "measured.json").write_text("{")
    with pytest.raises(spice.SimulationError, match="measured.json"):
        sequential.read_measured(tmp_path)
    (tmp_path / "measured.json").write_text(json.dumps({"clock": [], "energy": [], "runs": 3}))
    with pytest.raises(spice.SimulationError, match="no searches"):
        sequential.read_measured(tmp_path)


# ----------------------------------------------------------------------------
# ff_n40C_5v50, 5 ns CLK ramp, 1 fF
# ----------------------------------------------------------------------------
# With a slow CLK ramp the first clock inverter trips well before CLK's 50
# percent point. In the stand-in of review row R29 that made the settled
# delay -78 ps here, and only the 20 ps floor gave the searches a bracket.
# dff_1 settles at about 0.49 ns at this point, so the searches must simply
# close on their brackets.

def test_searches_at_the_fast_corner_with_a_slow_clock(tmp_path):
    assert NETLIST.is_file(), f"no extracted netlist {NETLIST}: run make library first"
    corner = spice.corner("ff_n40C_5v50", ROOT / "signoff" / "uxel5v.limits.toml")
    driver = sequential.Driver(corner, tmp_path)
    found = {}

    def drive(session):
        session.command("set wr_singlescale", "set wr_vecnames")
        case = sequential.clock_case(5.0, 1.0)
        waves = driver.simulate(session, case)
        found["settled"] = [sequential.edge_outcome(waves, case, edge, corner.vdd) for edge in case.edges]
        for value in (1, 0):
            low, high = sequential.setup_bracket(5.0, 0.05)
            found[("setup", value)] = driver.search(
                session, "setup", (value, 5.0, 0.05),
                lambda x: sequential.setup_case(value, 5.0, 0.05, x, high), low, high)
            low, high = sequential.hold_bracket(5.0, 0.05)
            found[("hold", value)] = driver.search(
                session, "hold", (value, 5.0, 0.05),
                lambda x: sequential.hold_case(value, 5.0, 0.05, x, low, high), low, high)

    (tmp_path / "searches.txt").write_text("")
    job = spice.Job("ff/dff_1", tmp_path, sequential.deck("uxel5v__dff_1", corner, NETLIST), (), drive=drive)
    spice.run(job)
    assert all(outcome is not None for outcome in found["settled"])
    for search in driver.searches:
        low, high = search["bracket"]
        assert low < search["value"] < high
        assert len(search["trace"]) == sequential.step_count(low, high) + 1
    for value in (1, 0):
        assert found[("setup", value)] + found[("hold", value)] > 0


# ----------------------------------------------------------------------------
# Hold scan
# ----------------------------------------------------------------------------

def test_scan_offsets_cover_the_bracket_at_the_step():
    offsets = sequential.scan_offsets(-1.5, 1.5, 0.025)
    assert len(offsets) == 121
    assert offsets[0] == -1.5 and offsets[-1] == 1.5
    assert max(np.diff(offsets)) <= 0.025 + 1e-12
    assert len(sequential.scan_offsets(-1.0, 1.01, 0.025)) == 82


@pytest.mark.parametrize("low, high, step", [(1.0, 1.0, 0.025), (0.0, 1.0, 0.0)])
def test_empty_scan_fails(low, high, step):
    with pytest.raises(SearchError, match="empty"):
        sequential.scan_offsets(low, high, step)


WINDOW = [(-0.2, False), (-0.1, True), (0.0, True), (0.1, False), (0.2, False), (0.3, True), (0.4, True)]


@pytest.mark.parametrize("order", [1, -1])
def test_last_failure_is_after_a_passing_region_in_either_order(order):
    assert sequential.last_failure(WINDOW[::order]) == 0.2
    assert sequential.failing_runs(WINDOW[::order]) == 2
    assert sequential.failing_runs([(0.0, False), (0.1, False), (0.2, True)]) == 1


@pytest.mark.parametrize("trace, message", [([], "no trial"), ([(0.0, False), (0.1, True), (0.2, False)], "safe end"),
                                            ([(0.0, True), (0.1, True)], "no bracket")])
def test_scan_without_a_bracket_fails(trace, message):
    with pytest.raises(SearchError, match=message):
        sequential.last_failure(trace)


# 5 percent of 0.2 ns is 10 ps; under 40 ps the 2 ps floor is the larger.
@pytest.mark.parametrize("table, scanned, agreed", [(-0.1905, -0.2, True), (-0.2105, -0.2, False),
                                                    (-0.2095, -0.2, True), (-0.0081, -0.010, True),
                                                    (-0.0121, -0.010, False), (0.0019, 0.0, True),
                                                    (-0.0021, 0.0, False)])
def test_agreement_at_the_share_and_the_floor(table, scanned, agreed):
    assert sequential.agrees(table, scanned) == agreed


def _offset(case):
    """D's 50 percent point less CLK's, in ns, from the case's waves."""
    clk = np.array(case.clk)
    d = np.array(case.d)
    return (d[1, 0] + d[2, 0]) / 2 - (clk[1, 0] + clk[2, 0]) / 2


def _fake_outcomes(window, captured_from, settled=(0.80, 0.55)):
    """Outcome of a hold trial by its offset: slow inside window, no capture before captured_from."""
    def outcome(session, case):
        offset = _offset(case)
        if offset < captured_from:
            return None
        if window[0] < offset < window[1]:
            return _outcome(settled[0] * 1.2, settled[1] * 1.2)
        return _outcome(*settled)
    return outcome


def test_scan_finds_the_end_of_a_late_window(tmp_path):
    driver = sequential.Driver(spice.Corner("tt", "tt", 5.0, 25.0), tmp_path)
    driver.outcome = _fake_outcomes((0.2, 0.41), -0.1)
    found = driver.scan_hold(None, (0, 0.5, 0.5))
    assert 0.41 <= found["value"] <= 0.41 + sequential.SCAN_RESOLUTION_NS
    assert found["runs"] == 2
    assert found["last_failure"] == pytest.approx(0.4)


def test_scan_without_a_window_finds_the_single_boundary(tmp_path):
    driver = sequential.Driver(spice.Corner("tt", "tt", 5.0, 25.0), tmp_path)
    driver.outcome = _fake_outcomes((5.0, 5.0), -0.1234)
    found = driver.scan_hold(None, (1, 0.05, 0.5))
    assert -0.1234 <= found["value"] <= -0.1234 + sequential.SCAN_RESOLUTION_NS
    assert found["runs"] == 1


def test_scan_simulates_each_offset_once(tmp_path):
    driver = sequential.Driver(spice.Corner("tt", "tt", 5.0, 25.0), tmp_path)
    fake = _fake_outcomes((0.2, 0.41), -0.1)
    offsets = []

    def outcome(session, case):
        offsets.append(round(_offset(case), 9))
        return fake(session, case)

    driver.outcome = outcome
    found = driver.scan_hold(None, (0, 0.5, 0.5))
    assert len(offsets) == len(set(offsets))
    assert len(offsets) == len(found["scan"]) + len(found["refine"]) - 1


def _scans(value_ns, trace=((-0.5, False), (0.5, True))):
    return {key: {"key": list(key), "value": value_ns, "last_failure": -0.5, "runs": 1, "scan": list(trace)}
            for key in sequential.CONSTRAINT_KEYS}


def test_scan_report_agrees_and_differs():
    scans = _scans(-0.2)
    holds = {key: -0.2 for key in scans}
    lines, good = sequential.scan_report("tt", scans, holds)
    assert good and len(lines) == 18 and all(line.endswith("agrees") for line in lines)
    holds[(0, 0.5, 0.5)] = -0.25
    lines, good = sequential.scan_report("tt", scans, holds)
    assert not good and sum(line.endswith("DIFFERS") for line in lines) == 1


def test_scan_report_differs_where_a_later_offset_fails():
    scans = _scans(-0.2, trace=((-0.5, False), (-0.2, True), (0.3, False), (0.5, True)))
    lines, good = sequential.scan_report("tt", scans, {key: -0.2 for key in scans})
    assert not good and all(line.endswith("DIFFERS") for line in lines)


def test_scan_report_needs_every_point():
    scans = _scans(-0.2)
    holds = {key: -0.2 for key in scans}
    del holds[(1, 5.0, 5.0)]
    with pytest.raises(ValueError, match="no scan or Liberty hold"):
        sequential.scan_report("tt", scans, holds)


@pytest.mark.parametrize("text", [None, "", "{", '{"scan": []}', '{"scans": [{"value": 0.1}]}'])
def test_missing_or_garbled_scan_fails(tmp_path, text):
    if text is not None:
        (tmp_path / "scan.json").write_text(text)
    with pytest.raises(spice.SimulationError):
        sequential.read_scan(tmp_path)


# ----------------------------------------------------------------------------
# Datasheet figures
# ----------------------------------------------------------------------------

def _result(rise_ns, fall_ns, setup_d, setup_d_n):
    slews, loads = list(characterise.SLEWS_NS), list(characterise.LOADS_FF)

    def table(value):
        return [[value * 1e-9] * len(loads) for _ in slews]

    def square(value):
        return [[value] * 3 for _ in range(3)]

    arcs = [{"output": output, "rise_delay": table(rise_ns), "fall_delay": table(fall_ns)}
            for output in ("Q", "Q_N")]
    constraints = [{"pin": "D", "type": "setup_rising", "rise": square(setup_d), "fall": square(0.1)},
                   {"pin": "D_N", "type": "setup_rising", "rise": square(setup_d_n), "fall": square(0.1)},
                   {"pin": "D", "type": "hold_rising", "rise": square(-0.1), "fall": square(-0.2)},
                   {"pin": "D_N", "type": "hold_rising", "rise": square(-0.2), "fall": square(-0.1)}]
    return {"slews_ns": slews, "loads_ff": loads, "constraint_slews_ns": list(sequential.CONSTRAINT_SLEWS_NS),
            "arcs": arcs, "constraints": constraints, "pulse_width": {"high": [0.3] * 3, "low": [0.6] * 3},
            "leakage": [{"watts": 1e-10}, {"watts": 2e-10}],
            "capacitance": {port: {"rise": 2e-15, "fall": 2e-15} for port in ("CLK", "D", "D_N")}}


@pytest.mark.parametrize("order", [1, -1])
def test_figures_take_the_slower_capture_and_the_larger_setup(order):
    delays = (0.62, 0.88)[::order]
    setups = (0.27, 0.31)[::order]
    found = sequential.figures(_result(*delays, *setups))
    assert found["clk_to_q_ns"] == pytest.approx(0.88)
    assert found["setup_ns"] == pytest.approx(0.31)
    assert found["hold_ns"] == pytest.approx(-0.1)
    assert found["leakage_pw"] == pytest.approx([100, 200])


def test_latch_nodesets_by_parameter_and_by_level():
    assert sequential.latch_nodesets("xdut", "stored", "master") == (
        ".nodeset v(xdut.s)={stored*vdd} v(xdut.s_n)={(1-stored)*vdd} "
        "v(xdut.m)={master*vdd} v(xdut.m_n)={(1-master)*vdd}")
    assert sequential.latch_nodesets("xu1", 1, 0) == (
        ".nodeset v(xu1.s)={1*vdd} v(xu1.s_n)={0*vdd} v(xu1.m)={0*vdd} v(xu1.m_n)={1*vdd}")
