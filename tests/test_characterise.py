# ----------------------------------------------------------------------------
# test_characterise.py    Side states, measures and tables of the characteriser
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import ROOT
from uxel_sizer import catalogue, characterise, spice
from uxel_sizer.characterise import CellView, Run
from uxel_sizer.measure import MeasureError

VDD = 5.0
AO21 = CellView("ao21", "(A1 & A2) | B1", ["A1", "A2", "B1"],
                ["A1", "A1_N", "A2", "A2_N", "B1", "B1_N", "Y", "Y_N", "VDD", "VSS"], ["Y", "Y_N"])


# ----------------------------------------------------------------------------
# Side states
# ----------------------------------------------------------------------------

def test_side_states_of_ao21():
    assert characterise.side_states(AO21, "B1") == [
        {"A1": 0, "A2": 0}, {"A1": 0, "A2": 1}, {"A1": 1, "A2": 0}]
    assert characterise.side_states(AO21, "A1") == [{"A2": 1, "B1": 0}]


def test_side_states_of_the_catalogue_cells():
    and2 = CellView.of(catalogue.get("and2_1"))
    assert characterise.side_states(and2, "A") == [{"B": 1}]
    dbuf = CellView.of(catalogue.get("dbuf_1"))
    assert characterise.side_states(dbuf, "A") == [{}]


def test_an_input_that_never_controls_fails():
    view = CellView("odd", "A | (A & B)", ["A", "B"], ["A", "A_N", "B", "B_N", "Y", "Y_N", "VDD", "VSS"],
                    ["Y", "Y_N"])
    with pytest.raises(ValueError, match="never controls"):
        characterise.side_states(view, "B")


# ----------------------------------------------------------------------------
# Slowest side state
# ----------------------------------------------------------------------------

def test_slowest_takes_the_greater_entry_in_both_orders():
    fast = [[1.0, 5.0], [2.0, 2.0]]
    slow = [[3.0, 4.0], [2.5, 1.0]]
    expected = [[3.0, 5.0], [2.5, 2.0]]
    assert characterise.slowest([fast, slow]).tolist() == expected
    assert characterise.slowest([slow, fast]).tolist() == expected


def test_slowest_of_nothing_fails():
    with pytest.raises(ValueError):
        characterise.slowest([])


def _measured(view, runs, delay_of_state):
    """Synthetic measures: every run's delays set by its side state."""
    measured = {}
    for run in runs:
        delay = delay_of_state.get((run.pin, run.state), 2e-10)
        events = []
        for edge in (1, 0):
            y = "rise" if edge else "fall"
            yn = "fall" if edge else "rise"
            events.append({"edge": edge, "internal": 4e-13, "charges": {},
                           "outputs": {"Y": {"edge": y, "delay": delay, "transition": delay / 2},
                                       "Y_N": {"edge": yn, "delay": delay + 1e-12, "transition": delay}}})
        measured[run.index] = events
    return measured


@pytest.mark.parametrize("order", [(1e-10, 3e-10, 2e-10), (3e-10, 1e-10, 2e-10)])
def test_tables_hold_the_slowest_side_state(order):
    runs = characterise.plan(AO21)
    states = sorted({run.state for run in runs if run.pin == "B1"})
    measured = _measured(AO21, runs, {("B1", state): delay for state, delay in zip(states, order)})
    arcs = characterise.tables(AO21, runs, measured)
    b1_y = next(arc for arc in arcs if arc["pin"] == "B1" and arc["output"] == "Y")
    assert np.allclose(b1_y["rise_delay"], 3e-10)
    assert np.allclose(b1_y["fall_transition"], 1.5e-10)
    assert len(b1_y["states"]) == 3


# ----------------------------------------------------------------------------
# Complement arcs
# ----------------------------------------------------------------------------

def test_a_complement_arc_has_the_opposite_sense():
    runs = characterise.plan(AO21)
    measured = _measured(AO21, runs, {})
    arcs = {(arc["pin"], arc["output"]): arc for arc in characterise.tables(AO21, runs, measured)
            if arc["pin"].startswith("B1")}
    assert arcs[("B1", "Y")]["sense"] == "positive_unate"
    assert arcs[("B1_N", "Y")]["sense"] == "negative_unate"
    assert arcs[("B1", "Y_N")]["sense"] == "negative_unate"
    assert arcs[("B1_N", "Y_N")]["sense"] == "positive_unate"
    assert arcs[("B1_N", "Y")]["rise_delay"] == arcs[("B1", "Y")]["rise_delay"]


# ----------------------------------------------------------------------------
# Measures of one run on synthetic waveforms
# ----------------------------------------------------------------------------
# dbuf_1 at 0.5 ns and 10 fF: the input ramp lasts 0.5 / 0.6 ns from t1 =
# 0.1 ns, so A passes 2.5 V at 0.1 + 0.41667 = 0.51667 ns. Y rises over 1 ns
# from 0.8 ns (2.5 V at 1.3 ns) and Y_N falls over 0.8 ns from 0.7 ns (2.5 V
# at 1.1 ns). The supply gives 1 mA from 1 to 2 ns, 5 pJ.

DBUF = CellView.of(catalogue.get("dbuf_1"))
RUN = Run(0, "A", (), 0.5, 10.0)
T1 = characterise.START_NS * 1e-9
RAMP = 0.5e-9 / 0.6
HALF = RUN.half_ns * 1e-9


def _wave(points, times):
    xs, ys = zip(*points)
    return np.interp(times, xs, ys)


def _waves(y_top=VDD, stop=None):
    stop = T1 + 2 * HALF if stop is None else stop
    breaks = [T1, T1 + RAMP, T1 + HALF, T1 + HALF + RAMP, 0.7e-9, 0.8e-9, 1.5e-9, 1.8e-9, 1e-9, 2e-9]
    times = np.unique(np.concatenate([np.linspace(0, stop, 4001), [b for b in breaks if b < stop], [stop]]))
    second = T1 + HALF
    a = _wave([(0, 0), (T1, 0), (T1 + RAMP, VDD), (second, VDD), (second + RAMP, 0), (1, 0)], times)
    y = _wave([(0, 0), (0.8e-9, 0), (1.8e-9, y_top), (second + 0.3e-9, y_top), (second + 1.3e-9, 0), (1, 0)], times)
    yn = _wave([(0, VDD), (0.7e-9, VDD), (1.5e-9, 0), (second, 0), (second + 0.5e-9, VDD), (1, VDD)], times)
    supply = _wave([(0, 0), (1e-9, 0), (1e-9 + 1e-15, -1e-3), (2e-9, -1e-3), (2e-9 + 1e-15, 0), (1, 0)], times)
    gate = _wave([(0, 0), (T1, 0), (T1 + 1e-15, -2e-6), (T1 + RAMP, -2e-6), (T1 + RAMP + 1e-15, 0), (1, 0)], times)
    return {"time": times, "v(a)": a, "v(a_n)": VDD - a, "v(y)": y, "v(y_n)": yn,
            "i(vvdd)": supply, "i(va)": gate, "i(va_n)": -gate}


LEAKAGE = {(("A", 0),): 1e-6, (("A", 1),): 1e-6}


def test_measures_of_a_run_by_hand():
    rising, falling = characterise.measure_run(DBUF, RUN, _waves(), VDD, LEAKAGE)
    t_in = T1 + RAMP / 2
    assert rising["outputs"]["Y"]["edge"] == "rise"
    assert rising["outputs"]["Y"]["delay"] == pytest.approx(1.3e-9 - t_in, rel=1e-6)
    assert rising["outputs"]["Y"]["transition"] == pytest.approx(0.6e-9, rel=1e-6)
    assert rising["outputs"]["Y_N"]["delay"] == pytest.approx(1.1e-9 - t_in, rel=1e-6)
    assert rising["outputs"]["Y_N"]["transition"] == pytest.approx(0.48e-9, rel=1e-6)
    # 5 pJ from the supply, less 1 uW over the half period and the CV2 of Y
    assert rising["internal"] == pytest.approx(5e-12 - 1e-6 * HALF - 10e-15 * VDD ** 2, rel=1e-4)
    assert rising["charges"]["A"] == pytest.approx(2e-6 * RAMP, rel=1e-4)
    assert falling["outputs"]["Y"]["delay"] == pytest.approx(0.8e-9 - RAMP / 2, rel=1e-6)
    assert falling["internal"] == pytest.approx(-1e-6 * HALF - 10e-15 * VDD ** 2, rel=1e-4)


def test_an_output_that_does_not_settle_fails():
    with pytest.raises(MeasureError, match="stands at"):
        characterise.measure_run(DBUF, RUN, _waves(y_top=0.9 * VDD), VDD, LEAKAGE)


def test_settling_limit_just_inside_and_just_past():
    limit = characterise.SETTLED_PCT / 100
    characterise.measure_run(DBUF, RUN, _waves(y_top=VDD * (1 - 0.95 * limit)), VDD, LEAKAGE)
    with pytest.raises(MeasureError, match="stands at"):
        characterise.measure_run(DBUF, RUN, _waves(y_top=VDD * (1 - 1.05 * limit)), VDD, LEAKAGE)


def test_an_output_that_crosses_twice_fails():
    waves = _waves()
    times = waves["time"]
    # Y_N dips through 2.5 V for 50 ps at 0.6 ns and recovers before its real edge
    dip = (times > 0.55e-9) & (times < 0.65e-9)
    waves["v(y_n)"] = np.where(dip, 0.0, waves["v(y_n)"])
    with pytest.raises(MeasureError, match="more than once"):
        characterise.measure_run(DBUF, RUN, waves, VDD, LEAKAGE)


def test_a_truncated_transient_fails():
    with pytest.raises(MeasureError, match="ends at"):
        characterise.measure_run(DBUF, RUN, _waves(stop=T1 + 1.5 * HALF), VDD, LEAKAGE)


def test_an_output_that_never_switches_fails():
    waves = _waves()
    waves["v(y_n)"] = np.full_like(waves["time"], VDD)
    with pytest.raises(MeasureError):
        characterise.measure_run(DBUF, RUN, waves, VDD, LEAKAGE)


# ----------------------------------------------------------------------------
# Leakage output
# ----------------------------------------------------------------------------

def test_leakage_power_of_every_source(tmp_path):
    path = tmp_path / "leakage.txt"
    path.write_text("0 -2e-11 0 1e-12 1.9e-11\n1 -3e-11 -1e-12 0 3.1e-11\n")
    rows = characterise.read_leakage(path, DBUF, VDD)
    # state 0: A low, A_N at 5 V sinks 1 pA into the cell
    assert rows[0][0] == {"A": 0}
    assert rows[0][1] == pytest.approx(5 * 2e-11 - 5 * 1e-12)
    assert rows[1][1] == pytest.approx(5 * 3e-11 + 5 * 1e-12)


# VDD delivers 1 nA. A VSS return 1.02 percent short breaks the current sum,
# 0.98 percent short is within it.
@pytest.mark.parametrize("vss, fails", [(0.9898e-9, True), (0.9902e-9, False), (1.0102e-9, True)])
def test_leakage_state_must_close_its_current_sum(tmp_path, vss, fails):
    path = tmp_path / "leakage.txt"
    path.write_text(f"0 -1e-9 0 0 {vss}\n1 -1e-9 0 0 1e-9\n")
    if fails:
        with pytest.raises(spice.SimulationError, match="sum to"):
            characterise.read_leakage(path, DBUF, VDD)
    else:
        assert characterise.read_leakage(path, DBUF, VDD)[0][1] == pytest.approx(5e-9)


@pytest.mark.parametrize("text", ["0 -2e-11 0 1e-12 1.9e-11\n", "0 -2e-11 0 x 2e-11\n1 -3e-11 0 0 3e-11\n",
                                  "0 -2e-11 0 2e-11\n1 -3e-11 0 0 3e-11\n", "0 1 2 3 -6\n7 1 2 3 -6\n"])
def test_truncated_or_garbled_leakage_output_fails(tmp_path, text):
    path = tmp_path / "leakage.txt"
    path.write_text(text)
    with pytest.raises(spice.SimulationError):
        characterise.read_leakage(path, DBUF, VDD)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

@pytest.fixture
def no_models(tmp_path, monkeypatch):
    models = tmp_path / "sky130A/libs.tech/combined/sky130.lib.spice"
    models.parent.mkdir(parents=True)
    models.write_text("* models\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


def test_the_deck_switches_each_pair_together(tmp_path, no_models):
    corner = spice.Corner("tt_025C_5v00", "tt", 5.0, 25.0)
    runs = characterise.plan(DBUF)
    text = characterise.deck(DBUF, corner, tmp_path / "cell.spice", runs)
    assert "va a 0 pwl(0 {s_a*vdd} {t1} {s_a*vdd} {t1+ramp} {e_a*vdd}" in text
    assert "va_n a_n 0 pwl(0 {(1-s_a)*vdd}" in text
    assert "xdut a a_n y y_n vdd vss uxel5v__dbuf_1" in text
    assert text.count("\ntran ") == len(runs) == 49
    assert text.count("\nop\n") == 2


def test_the_lightest_load_is_no_capacitance(tmp_path, no_models):
    corner = spice.Corner("tt_025C_5v00", "tt", 5.0, 25.0)
    assert characterise.LOADS_FF[0] == 0.0 and len(characterise.LOADS_FF) == 7
    runs = characterise.plan(DBUF)
    text = characterise.deck(DBUF, corner, tmp_path / "cell.spice", runs)
    assert text.count("\nalterparam cl=0f\n") == len(characterise.SLEWS_NS)
    assert runs[0].half_ns == pytest.approx(characterise.ramp_ns(runs[0].slew_ns) + characterise.SETTLE_NS,
                                           abs=1e-3)


# An output with nothing on it must still settle and give both slews, so
# dbuf_1's extracted netlist is run at 0 fF with the fastest and slowest
# input slew, and at 3 fF, the next load of the grid, which must be slower.

EXTRACTED_DBUF = ROOT / "build" / "extracted" / "uxel5v__dbuf_1.spice"


def test_runs_at_no_load_settle_on_the_extracted_cell(tmp_path):
    assert EXTRACTED_DBUF.is_file(), f"no extracted netlist {EXTRACTED_DBUF}: run make library first"
    corner = spice.corner("tt_025C_5v00", ROOT / "signoff" / "uxel5v.limits.toml")
    fastest, slowest = characterise.SLEWS_NS[0], characterise.SLEWS_NS[-1]
    runs = [Run(0, "A", (), fastest, 0.0), Run(1, "A", (), slowest, 0.0), Run(2, "A", (), fastest, 3.0)]
    deck = characterise.deck(DBUF, corner, EXTRACTED_DBUF, runs)
    spice.run(spice.Job("tt/dbuf_1", tmp_path, deck, tuple(run.file for run in runs) + ("leakage.txt",)))
    leakage = {characterise._key(levels): watts
               for levels, watts in characterise.read_leakage(tmp_path / "leakage.txt", DBUF, corner.vdd)}
    measured = [characterise.measure_run(DBUF, run, spice.read_columns(tmp_path / run.file,
                                                                      characterise.probes(DBUF)),
                                         corner.vdd, leakage) for run in runs]
    for events in measured:
        for event in events:
            for result in event["outputs"].values():
                assert result["delay"] > 0 and result["transition"] > 0
    for edge in (0, 1):
        for output in DBUF.outputs:
            unloaded, loaded = (measured[index][edge]["outputs"][output] for index in (0, 2))
            assert unloaded["delay"] < loaded["delay"]
            assert unloaded["transition"] < loaded["transition"]
    capacitance = characterise.capacitances(DBUF, runs, dict(enumerate(measured)), corner.vdd)
    assert all(0 < value["rise"] < 10e-15 and 0 < value["fall"] < 10e-15 for value in capacitance.values())


# ----------------------------------------------------------------------------
# Stored results
# ----------------------------------------------------------------------------

def test_a_result_is_reused_only_for_the_same_netlist_and_corner(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt cell A Y\n.ends\n")
    typical = spice.Corner("tt_025C_5v00", "tt", 5.0, 25.0)
    slow = spice.Corner("ss_125C_4v50", "ss", 4.5, 125.0)
    (tmp_path / "result.json").write_text('{"digest": "%s"}' % characterise.digest(netlist, typical))
    assert characterise.current(tmp_path, netlist, typical) is not None
    assert characterise.current(tmp_path, netlist, slow) is None
    netlist.write_text(".subckt cell A Y\nc1 A Y 1f\n.ends\n")
    assert characterise.current(tmp_path, netlist, typical) is None
    (tmp_path / "result.json").write_text('{"digest": ')
    assert characterise.current(tmp_path, netlist, typical) is None


def test_a_missing_netlist_or_result_stops_the_liberty_step(tmp_path):
    typical = spice.Corner("tt_025C_5v00", "tt", 5.0, 25.0)
    entry = catalogue.get("dbuf_1")
    with pytest.raises(spice.SimulationError, match="no extracted netlist"):
        characterise.stored(entry, typical, tmp_path, tmp_path / "char")
    (tmp_path / "uxel5v__dbuf_1.spice").write_text(".subckt uxel5v__dbuf_1 A Y\n.ends\n")
    with pytest.raises(spice.SimulationError, match="missing or older"):
        characterise.stored(entry, typical, tmp_path, tmp_path / "char")
