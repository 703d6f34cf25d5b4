# ----------------------------------------------------------------------------
# test_flop_series.py    Flip-flop sizing series, choice and table
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from conftest import ROOT
from uxel_sizer import catalogue, characterise, measure, schematic, spice, topology
from uxel_sizer import flop_series as series
from uxel_sizer.flop_series import SeriesError


def point(name="a", sites=56, delay=450.0, energy=1400.0, fs=40.0, sf=45.0, master=0.28, slave=0.42):
    found = series.Point("grid", master, slave, 0.48, 0.48, fingers="m1 s1 p1", sites=sites, core_s=60.0)
    found.figures = {"delay_ps": delay, "energy_fj": energy, "margin_fs_pct": fs, "margin_sf_pct": sf,
                     "worst_edge": "Q fall, capturing 0"}
    found.label = name
    return found


def by_label(found, rows):
    return {candidate.label: row for candidate, row in zip(found, rows)}


# ----------------------------------------------------------------------------
# Series
# ----------------------------------------------------------------------------

def test_every_point_is_legal_and_there_are_at_least_12():
    found = series.points()
    assert len(found) >= 12
    assert len({candidate.name for candidate in found}) == len(found)
    for candidate in found:
        devices = candidate.sized().topology().devices
        assert all(device.w >= topology.MIN_WIDTH - 1e-9 for device in devices), candidate.name
        assert all(device.w >= topology.MIN_PMOS_WIDTH - 1e-9 for device in devices if not device.is_nmos)
        assert candidate.master >= 0.14 and candidate.slave >= 0.21
        assert min(candidate.wp_master, candidate.wp_slave) >= 0.48


def test_grid_points_keep_one_copy_of_each_stack_and_wide_points_two():
    for candidate in series.points():
        devices = candidate.sized().topology().devices
        copies = {role: sum(device.role == role for device in devices) // count
                  for role, count in (("master", 4), ("slave", 3))}
        if candidate.source in ("grid", "narrow"):
            assert copies == {"master": 1, "slave": 1}, candidate.name
        else:
            assert max(copies.values()) == 2, candidate.name


def test_point_names_carry_the_widths():
    candidate = series.Point("grid", 0.28, 0.42, 0.48, 0.64)
    assert candidate.name == "dff_1_m028_s042_pm048_ps064"
    assert candidate.sized().name == "uxel5v__dff_1_m028_s042_pm048_ps064"
    assert candidate.sized().sizes.master.w == 0.28 and candidate.sized().sizes.wp_slave == 0.64


def test_keepers_clock_and_output_inverters_keep_the_catalogue_sizes():
    sizes = catalogue.get("dff_1").sizes
    for candidate in series.points():
        found = candidate.sized().sizes
        assert (found.wn_keeper, found.wn_clock, found.wp_clock, found.wn_out, found.wp_out, found.l) == \
            (sizes.wn_keeper, sizes.wn_clock, sizes.wp_clock, sizes.wn_out, sizes.wp_out, sizes.l)


# ----------------------------------------------------------------------------
# Feasibility and choice
# ----------------------------------------------------------------------------

def test_limits_come_from_the_locked_specification():
    margin, goal = series.limits()
    assert margin == 20 and goal == pytest.approx(56 * 0.48 * 4.07, abs=1e-4)


@pytest.mark.parametrize("corner", ["fs", "sf"])
def test_margin_just_under_the_limit_is_infeasible(corner):
    found = [point("at", **{corner: 20.0}), point("under", **{corner: 19.99}, master=0.21)]
    rows = by_label(found, series.flag(found))
    assert rows["at"]["feasible"] and not rows["under"]["feasible"]


def test_one_site_over_the_goal_is_infeasible():
    found = [point("at", sites=56), point("over", sites=57, master=0.21)]
    rows = by_label(found, series.flag(found))
    assert rows["at"]["feasible"] and not rows["at"]["over_goal"]
    assert rows["over"]["over_goal"] and not rows["over"]["feasible"]
    assert rows["over"]["area_um2"] == pytest.approx(57 * 0.48 * 4.07)


@pytest.mark.parametrize("order", [1, -1])
def test_least_area_delay_product_is_chosen_in_either_order(order):
    found = [point("slow", delay=460.0, energy=1300.0), point("fast", delay=450.0, energy=1500.0, master=0.21)]
    rows = by_label(found[::order], series.flag(found[::order]))
    assert rows["fast"]["chosen"] and not rows["slow"]["chosen"]
    assert rows["fast"]["pareto"] and rows["slow"]["pareto"]


@pytest.mark.parametrize("order", [1, -1])
@pytest.mark.parametrize("slow, chosen", [(459.0, "frugal"), (459.05, "fast")])
def test_products_within_two_percent_count_as_equal_in_either_order(order, slow, chosen):
    found = [point("frugal", delay=slow, energy=1300.0), point("fast", delay=450.0, energy=1500.0, master=0.21)]
    rows = by_label(found[::order], series.flag(found[::order]))
    assert rows[chosen]["chosen"] and sum(row["chosen"] for row in rows.values()) == 1


@pytest.mark.parametrize("order", [1, -1])
def test_equal_products_go_to_the_least_energy_in_either_order(order):
    found = [point("hungry", energy=1500.0), point("frugal", energy=1400.0, master=0.21)]
    rows = by_label(found[::order], series.flag(found[::order]))
    assert rows["frugal"]["chosen"] and not rows["hungry"]["chosen"]


def test_a_faster_point_under_the_margin_is_not_chosen():
    found = [point("fair", delay=460.0), point("fast", delay=300.0, fs=19.99, master=0.21)]
    rows = by_label(found, series.flag(found))
    assert rows["fair"]["chosen"] and not rows["fast"]["pareto"]


def test_a_drawn_point_without_a_margin_fails():
    found = point()
    del found.figures["margin_sf_pct"]
    with pytest.raises(SeriesError, match="margin_sf_pct"):
        series.flag([found])


def test_a_point_without_a_capture_at_tt_is_kept_and_infeasible():
    found = point("stuck")
    found.figures = {"margin_fs_pct": -100.0, "margin_sf_pct": -100.0,
                     "failure": "no capture at tt_025C_5v00: Q stands at 5.000 V after the first CLK edge"}
    (row,) = series.flag([found])
    assert row["message"].startswith("no capture") and not row["feasible"] and row.get("delay_ps") is None


def test_no_feasible_point_leaves_no_choice():
    rows = series.flag([point(fs=5.0)])
    assert not any(row["chosen"] or row["pareto"] for row in rows)


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

def whole_series():
    found = series.points()
    for number, candidate in enumerate(found):
        if candidate.source != "grid":
            candidate.message = f"{candidate.name} stands in for a refused point"
            continue
        candidate.sites, candidate.fingers, candidate.core_s = 56, "m1 s1 p1", 60.0
        candidate.figures = {"delay_ps": 400.0 + number, "energy_fj": 1400.0 - number, "margin_fs_pct": 30.0,
                             "margin_sf_pct": 35.0, "worst_edge": "Q fall, capturing 0"}
    return series.flag(found)


@pytest.fixture
def table(tmp_path):
    path = tmp_path / "dff_1.csv"
    series.write_table(whole_series(), path, "make pareto CELL=dff_1", "abc1234")
    return path


def test_table_round_trip(table):
    rows = series.read_table(table)
    assert [row["name"] for row in rows] == [candidate.name for candidate in series.points()]
    assert rows[0]["delay_ps"] == pytest.approx(400.0) and rows[0]["margin_sf_pct"] == pytest.approx(35.0)
    assert sum(row["chosen"] for row in rows) == 1
    assert rows[-1]["message"] and rows[-1]["delay_ps"] is None
    lines = table.read_text().splitlines()
    assert lines[0] == "# Written by uxel_sizer.flop_series: make pareto CELL=dff_1 at commit abc1234"
    assert any(line.startswith("# delay_ps: ") for line in lines)


def drop_row(text, name):
    return "\n".join(line for line in text.splitlines() if not line.startswith(name + ",")) + "\n"


def edit_row(text, name, key, value):
    lines = text.splitlines()
    header = next(line for line in lines if line.startswith("name,")).split(",")
    for number, line in enumerate(lines):
        if line.startswith(name + ","):
            fields = line.split(",")
            fields[header.index(key)] = value
            lines[number] = ",".join(fields)
    return "\n".join(lines) + "\n"


FIRST = "dff_1_m023_s035_pm048_ps048"


@pytest.mark.parametrize("damage, message", [
    (lambda text: drop_row(text, FIRST), f"missing {FIRST}"),
    (lambda text: text + text.splitlines()[-1] + "\n", "not the series"),
    (lambda text: edit_row(text, FIRST, "delay_ps", "fast"), "number"),
    (lambda text: edit_row(text, FIRST, "delay_ps", ""), "lacks a figure"),
    (lambda text: edit_row(text, FIRST, "margin_fs_pct", ""), "lacks a figure"),
    (lambda text: edit_row(text, FIRST, "chosen", "maybe"), "not yes or no"),
    (lambda text: edit_row(text, FIRST, "slave_um", "0.32"), "does not match its widths"),
    (lambda text: edit_row(text, FIRST, "margin_sf_pct", "19.990"), "do not follow from its figures"),
    (lambda text: text.replace(FIRST + ",grid,", FIRST + ",grid,,"), "fields"),
    (lambda text: text.replace("# Written by uxel_sizer.flop_series", "# table"), "first line"),
    (lambda text: text.replace("margin_fs_pct,margin_sf_pct", "margin_fs,margin_sf"), "header"),
])
def test_a_missing_or_garbled_row_fails(table, damage, message):
    table.write_text(damage(table.read_text()))
    with pytest.raises(SeriesError, match=message):
        series.read_table(table)


def test_missing_table_fails(tmp_path):
    with pytest.raises(SeriesError, match="no series table"):
        series.read_table(tmp_path / "dff_1.csv")


# ----------------------------------------------------------------------------
# Margin session
# ----------------------------------------------------------------------------

def test_a_margin_session_holds_only_the_capture_benchs_margin_copies(tmp_path, monkeypatch):
    from uxel_sizer import benches

    monkeypatch.setattr(spice, "model_lines", lambda corner: [f"* models of {corner.name}"])
    entry = series.Point("grid", 0.21, 0.42, 0.48, 0.48).sized()
    corner = spice.Corner("fs_025C_4v50", "fs", 4.5, 25.0)
    deck, outputs = series.margin_deck(entry, corner, tmp_path / "cell.spice")
    instances = [line.split()[0] for line in deck.splitlines() if line.startswith("x")]
    assert instances == [f"x{key}" for key in benches.capture_keys(series.CAPTURE_PREFIX)]
    assert all(line.split()[-1] == entry.name for line in deck.splitlines() if line.startswith("x"))
    assert outputs == (benches.capture_files(series.CAPTURE_PREFIX, ("margin",))["margin"],)
    assert deck.index(".csparam supply={vdd}") < deck.index(".control") < deck.index("quit")


# ----------------------------------------------------------------------------
# Clock bench measures
# ----------------------------------------------------------------------------
# Hand waves: Q and Q_N cross 2.5 V a stated time after CLK's 50 percent
# point, and the cell draws a constant 1 mA from VDD, so each period costs
# 5 V x 1 mA x 20 ns = 100 pJ.

def hand_waves(vdd=5.0, delays_ps=(300.0, 420.0, 380.0, 350.0)):
    ramp = characterise.ramp_ns(series.SLEW_NS)
    t = np.arange(0, series.stop_ns() + 1e-6, 0.005)
    clock = np.zeros_like(t)
    for index in range(3):
        rise, fall = series.clock_rise(index), series.clock_fall(index)
        clock = np.maximum(clock, np.interp(t, [rise, rise + ramp, fall, fall + ramp], [0, vdd, vdd, 0],
                                            left=0, right=0))

    def step(at_ns, rising):
        # a 100 ps straight edge through the half level at at_ns
        edge = np.clip((t - at_ns) / 0.1 + 0.5, 0, 1)
        return edge if rising else 1 - edge

    middle = [series.clock_rise(index) + ramp / 2 for index in range(3)]
    q_1, q_n_1, q_0, q_n_0 = (delay / 1000 for delay in delays_ps)
    q = vdd * np.where(t < middle[2], step(middle[1] + q_1, True), step(middle[2] + q_0, False))
    q_n = vdd * np.where(t < middle[2], step(middle[1] + q_n_1, False), step(middle[2] + q_n_0, True))
    q = np.where(t < middle[1], 0.0, q)
    q_n = np.where(t < middle[1], vdd, q_n)
    data = np.interp(t, [16, 16 + ramp, 36, 36 + ramp], [0, vdd, vdd, 0])
    return {"time": t * 1e-9, "v(clk)": clock, "v(d)": data, "v(d_n)": vdd - data, "v(q)": q, "v(q_n)": q_n,
            "i(vdut)": np.full_like(t, -1e-3)}


def test_clock_measures_by_hand():
    delays, energies = series.clock_figures(hand_waves(), 5.0)
    assert delays[(1, "Q")] == pytest.approx(300e-12, abs=0.5e-12)
    assert delays[(1, "Q_N")] == pytest.approx(420e-12, abs=0.5e-12)
    assert delays[(0, "Q")] == pytest.approx(380e-12, abs=0.5e-12)
    assert delays[(0, "Q_N")] == pytest.approx(350e-12, abs=0.5e-12)
    assert energies == {1: pytest.approx(100e-12, rel=1e-6), 0: pytest.approx(100e-12, rel=1e-6)}
    assert series.describe(1, "Q_N") == "Q_N fall, capturing 1"


def test_an_output_that_never_settles_fails():
    waves = hand_waves()
    waves["v(q)"] = np.where(waves["time"] > 30e-9, 2.0, waves["v(q)"])
    with pytest.raises(measure.MeasureError, match="Q stands at 2.000 V"):
        series.clock_figures(waves, 5.0)


# ----------------------------------------------------------------------------
# Clock bench against a second integration and C V^2
# ----------------------------------------------------------------------------
# The bench runs on the schematic netlist of the catalogue's dff_1 with 10 fF
# and with 60 fF on each output. In each period one output rises, so the
# heavier load costs 50 fF x (5 V)^2 = 1250 fJ more a period. ngspice's own
# meas integrates the supply current and times the outputs on the same waves.

EXTRA_FF = 50.0


@pytest.fixture(scope="module")
def clock_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clock")
    entry = catalogue.get("dff_1")
    netlist = folder / "dff_1.cdl"
    netlist.write_text(schematic.cdl(entry))
    corner = spice.corner(series.DELAY_CORNER)
    found = {}
    for load in (series.LOAD_FF, series.LOAD_FF + EXTRA_FF):
        deck, outputs = series.clock_deck(entry, corner, netlist, load_ff=load)
        windows = [(series.clock_fall(index - 1), series.clock_fall(index)) for _, index in series.CAPTURES]
        measures = [f"meas tran e{number} integ i(vdut) from={start:g}n to={stop:g}n"
                    for number, (start, stop) in enumerate(windows)]
        half = corner.vdd / 2
        edges = (("q", 1, 1), ("q_n", 0, 1), ("q", 0, 2), ("q_n", 1, 2))
        measures += [f"meas tran q{number} trig v(clk) val={half:g} td={series.clock_rise(index) - 0.5:g}n rise=1 "
                     f"targ v({port}) val={half:g} td={series.clock_rise(index) - 0.5:g}n "
                     f"{'rise' if level else 'fall'}=1"
                     for number, (port, level, index) in enumerate(edges)]
        measures.append('echo "$&e0 $&e1 $&q0 $&q1 $&q2 $&q3" > meas.txt')
        deck = deck.replace("quit\n", "\n".join(measures) + "\nquit\n")
        job = spice.run(spice.Job(f"clock {load:g}", folder / f"load{load:g}", deck, outputs + ("meas.txt",)))
        columns = spice.read_columns(job.folder / series.WAVES, ["time"] + series.WATCHED)
        figures = series.clock_figures({key: np.asarray(value) for key, value in columns.items()}, corner.vdd)
        meas = [float(word) for word in (job.folder / "meas.txt").read_text().split()]
        found[load] = figures, meas
    return found, corner.vdd


def test_cycle_energy_agrees_with_a_second_integration(clock_runs):
    found, vdd = clock_runs
    for load, ((_, energies), meas) in found.items():
        assert energies[1] == pytest.approx(-vdd * meas[0], rel=0.01), load
        assert energies[0] == pytest.approx(-vdd * meas[1], rel=0.01), load


def test_a_heavier_load_costs_c_v_squared_a_period(clock_runs):
    found, vdd = clock_runs
    light, heavy = found[series.LOAD_FF][0][1], found[series.LOAD_FF + EXTRA_FF][0][1]
    hand = EXTRA_FF * 1e-15 * vdd ** 2
    for captured in (1, 0):
        assert heavy[captured] - light[captured] == pytest.approx(hand, rel=0.10), captured


def test_clk_to_q_agrees_with_ngspice_meas(clock_runs):
    found, _ = clock_runs
    (delays, _), meas = found[series.LOAD_FF]
    ours = [delays[(1, "Q")], delays[(1, "Q_N")], delays[(0, "Q")], delays[(0, "Q_N")]]
    for mine, theirs in zip(ours, meas[2:]):
        assert mine == pytest.approx(theirs, abs=1e-12)


# ----------------------------------------------------------------------------
# Catalogue against the committed table
# ----------------------------------------------------------------------------

def test_catalogue_carries_the_chosen_row():
    row = series.chosen_row(series.read_table(ROOT / "sizing" / "dff_1.csv"))
    assert catalogue.get("dff_1").sized_from == f"sizing/dff_1.csv {row['name']}"


def test_catalogue_sizes_5nm_off_the_chosen_row_fail(monkeypatch):
    import dataclasses

    rows = series.read_table(ROOT / "sizing" / "dff_1.csv")
    entry = catalogue.get("dff_1")
    sizes = dataclasses.replace(entry.sizes, wp_slave=round(entry.sizes.wp_slave + 0.005, 3))
    monkeypatch.setitem(catalogue.BY_NAME, entry.name, dataclasses.replace(entry, sizes=sizes))
    with pytest.raises(SeriesError, match="but its row"):
        series.chosen_row(rows)
