# ----------------------------------------------------------------------------
# test_sizing.py    Sizing grid, Pareto filter, choice and tables
# ----------------------------------------------------------------------------

import dataclasses
import itertools

import pytest

from conftest import ROOT
from uxel_sizer import catalogue, layout, sizing, topology
from uxel_sizer.sizing import SizingError


def row(name, delay, energy, area, feasible=True, over_goal=False):
    return {"name": name, "delay_ps": delay, "energy_fj": energy, "area_um2": area,
            "feasible": feasible, "over_goal": over_goal}


# ----------------------------------------------------------------------------
# Pareto filter
# ----------------------------------------------------------------------------

def test_dominated_point_is_dropped():
    fast = row("fast", 300, 1500, 30)
    slow = row("slow", 310, 1500, 30)
    assert sizing.pareto([fast, slow]) == [fast]


def test_equal_points_are_both_kept():
    first, second = row("a", 300, 1500, 30), row("b", 300, 1500, 30)
    assert sizing.pareto([first, second]) == [first, second]


@pytest.mark.parametrize("order", [1, -1])
def test_unequal_points_give_the_same_set_in_either_order(order):
    points = [row("quick", 300, 1800, 30), row("frugal", 400, 1400, 30), row("loser", 410, 1900, 31)]
    found = sizing.pareto(points[::order])
    assert sorted(point["name"] for point in found) == ["frugal", "quick"]


def test_one_point_set():
    only = row("only", 300, 1500, 30)
    assert sizing.pareto([only]) == [only]


def test_empty_feasible_set_is_a_clear_error():
    with pytest.raises(SizingError, match="no feasible candidate"):
        sizing.choose([row("bad", 300, 1500, 30, feasible=False)])
    with pytest.raises(SizingError, match="no feasible candidate"):
        sizing.choose([])


# ----------------------------------------------------------------------------
# Choice
# ----------------------------------------------------------------------------

def test_infeasible_or_over_goal_point_is_never_chosen():
    best = row("best", 100, 1000, 20, feasible=False)
    wide = row("wide", 100, 1000, 20, over_goal=True)
    fair = row("fair", 400, 1500, 30)
    assert sizing.choose([best, wide, fair])["name"] == "fair"


@pytest.mark.parametrize("order", [1, -1])
def test_tie_goes_to_the_least_energy_in_either_order(order):
    # 300 ps x 30 um2 and 450 ps x 20 um2 give one product, 9000
    hungry = row("hungry", 300, 1600, 30)
    frugal = row("frugal", 450, 1500, 20)
    assert sizing.choose([hungry, frugal][::order])["name"] == "frugal"


def test_least_product_wins():
    assert sizing.choose([row("big", 300, 1500, 40), row("small", 320, 1500, 30)])["name"] == "small"


# ----------------------------------------------------------------------------
# Grid
# ----------------------------------------------------------------------------

def dbuf_at(unit, wp=0.48):
    return sizing.candidate_entry(sizing.Candidate("dbuf_1", "grid", wp, unit / wp, unit / wp, unit, unit))


def test_device_of_exactly_042_is_drawable():
    assert layout.build(dbuf_at(0.42)).width > 0


def test_device_5nm_under_042_is_refused():
    with pytest.raises(ValueError, match="0.415 um is under 0.42 um"):
        dbuf_at(0.415).topology()


def test_device_at_the_band_is_one_finger_and_5nm_over_two():
    at = [device for device in dbuf_at(0.85).topology().devices if device.role == "true"]
    over = [device for device in dbuf_at(0.855).topology().devices if device.role == "true"]
    assert [device.w for device in at] == [0.85]
    assert [device.w for device in over] == [0.43, 0.43]


def test_band_keeping_ratios_of_and2():
    # true tree: a two-high stack, so 2 x r x 0.48 between 0.42 and 0.85 um
    assert sizing.band_ratios(2, 2, 0.48) == [0.5, 0.625, 0.75, 0.875]
    # complement tree: two parallel devices, r x 0.48 between 0.42 and 0.85 um
    assert sizing.band_ratios(1, 1, 0.48) == [0.875, 1.0, 1.125, 1.25, 1.375, 1.5, 1.625, 1.75]
    assert sizing.depths(catalogue.get("and2_1")) == {"true": (2, 2), "complement": (1, 1)}


def test_band_keeping_point_of_ao21_is_its_unit_width_of_042():
    assert sizing.depths(catalogue.get("ao21_1"))["true"] == (1, 2)
    assert sizing.band_ratios(1, 2, 0.48) == [0.875]
    for wp in sizing.WP_GRID[1:]:
        ratios = sizing.band_ratios(1, 2, wp)
        assert len(ratios) == 1 and ratios[0] * wp == pytest.approx(0.42)


# Grid of the plan
PLAN_WP = (0.48, 0.55, 0.65, 0.80, 1.00, 1.20)
PLAN_RATIOS = (0.75, 1.0, 1.25, 1.5, 1.75, 2.0)


def test_grid_is_the_plans_wp_and_ratio_grid():
    grid = {(candidate.wp, candidate.ratio_true, candidate.ratio_complement)
            for candidate in sizing.candidates("and2_1") if candidate.source == "grid"}
    assert grid == set(itertools.product(PLAN_WP, PLAN_RATIOS, PLAN_RATIOS))


def test_band_keeping_points_at_each_end_of_the_band():
    # shallowest device at 0.42 um, then 5 nm under
    assert sizing.band_ratios(1, 1, 0.42) == [1.0 + step * 0.125 for step in range(9)]
    assert sizing.band_ratios(1, 1, 0.415)[0] == 1.125
    # Ratio 0.5 at Wp 0.85 draws the depth-2 device of a tree like ao21_1's at
    # 0.85 um, one finger, so it keeps the cell's width.
    assert sizing.band_ratios(1, 2, 0.85) == [0.5]


def test_band_keeping_ratios_run_up_to_ten():
    # at Wp 0.05 um the band spans ratios 8.4 to 17, so the top of the ratio range is in it
    assert sizing.band_ratios(1, 1, 0.05) == [8.5 + step * 0.125 for step in range(13)]


def test_candidate_names_are_unique_and_the_grid_is_whole():
    found = sizing.candidates("and2_1")
    assert len({candidate.name for candidate in found}) == len(found)
    assert sum(1 for candidate in found if candidate.source == "grid") == 216


def test_a_cell_without_trees_is_not_swept():
    with pytest.raises(SizingError, match="no pull-down trees"):
        sizing.candidates("tie_1")


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def full_row(name="dbuf_1_p048_t150_c150", **changes):
    values = {"name": name, "source": "grid", "wp_um": 0.48, "ratio_true": 1.5, "ratio_complement": 1.5,
              "wn_true_um": 0.72, "wn_complement_um": 0.72, "fingers": "t1 c1 p1", "sites": 12,
              "area_um2": 23.4432, "delay_ps": 381.5, "energy_fj": 1519.0, "flip_pct": 44.3, "nm_pct": 41.0,
              "feasible": True, "over_goal": False, "pareto": True, "chosen": True, "message": ""}
    values.update(changes)
    return values


def test_table_round_trip(tmp_path):
    path = tmp_path / "dbuf_1.csv"
    refused = full_row("dbuf_1_p048_t075_c100", sites=0, area_um2=None, delay_ps=None, energy_fj=None,
                       flip_pct=None, nm_pct=None, pareto=False, chosen=False, feasible=False,
                       message="width 0.36 um is under 0.42 um")
    sizing.write_table([full_row(), refused], path, "make pareto CELL=dbuf_1", "abc1234")
    rows = sizing.read_table(path)
    assert rows[0]["delay_ps"] == pytest.approx(381.5) and rows[0]["chosen"] is True
    assert rows[1]["message"] and rows[1]["delay_ps"] is None
    assert path.read_text().startswith("# Written by uxel_sizer.sizing: make pareto CELL=dbuf_1 at commit abc1234")


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("# Written by uxel_sizer.sizing", "# table"), "first line"),
    (lambda text: text.replace("delay_ps", "delay"), "header"),
    (lambda text: text.replace("381.500", "fast"), "number"),
    (lambda text: text.replace(",yes,no,yes,yes,", ",yes,maybe,yes,yes,"), "not yes or no"),
    (lambda text: text.rsplit(",", 3)[0] + "\n", "fields"),
    (lambda text: text.replace("381.500", ""), "lacks a figure"),
    (lambda text: "\n".join(text.splitlines()[:2]) + "\n", "no candidate rows"),
])
def test_garbled_or_truncated_table_fails(tmp_path, damage, message):
    path = tmp_path / "dbuf_1.csv"
    sizing.write_table([full_row()], path, "make pareto CELL=dbuf_1", "abc1234")
    path.write_text(damage(path.read_text()))
    with pytest.raises(SizingError, match=message):
        sizing.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(SizingError, match="no sizing table"):
        sizing.read_table(tmp_path / "dbuf_1.csv")


def test_table_without_the_skew_column_reads_it_empty(tmp_path):
    path = tmp_path / "dbuf_1.csv"
    sizing.write_table([full_row()], path, "make pareto CELL=dbuf_1", "abc1234")
    lines = path.read_text().splitlines()
    header = lines[1].split(",")
    at = header.index("skew_pct")
    cut = [lines[0]] + [",".join(fields[:at] + fields[at + 3:]) for fields in (line.split(",") for line in lines[1:])]
    path.write_text("\n".join(cut) + "\n")
    (found,) = sizing.read_table(path)
    assert found["skew_pct"] is None and found["delay_ps"] == pytest.approx(381.5)
    assert found["skew_worst_pct"] is None and found["skew_corner"] is None


def test_skew_column_round_trip(tmp_path):
    path = tmp_path / "d2s_1.csv"
    sizing.write_table([full_row("d2s_1_p048_t175_c100", skew_pct=4.25, skew_worst_pct=6.5,
                                 skew_corner="ss_125C_4v50")], path, "make pareto CELL=d2s_1", "abc1234")
    (found,) = sizing.read_table(path)
    assert found["skew_pct"] == pytest.approx(4.25)
    assert (found["skew_worst_pct"], found["skew_corner"]) == (pytest.approx(6.5), "ss_125C_4v50")


def test_table_with_the_tt_skew_alone_reads_the_worst_empty(tmp_path):
    path = tmp_path / "d2s_1.csv"
    sizing.write_csv(path, ["Written by uxel_sizer.sizing: make pareto CELL=d2s_1 at commit abc1234"],
                     sizing.COLUMNS_TT_SKEW, [full_row("d2s_1_p048_t175_c100", skew_pct=7.14)])
    (found,) = sizing.read_table(path)
    assert found["skew_pct"] == pytest.approx(7.14)
    assert found["skew_worst_pct"] is None and found["skew_corner"] is None


@pytest.mark.parametrize("damage, message", [
    (lambda text: text.replace("9.500", "high"), "number"),
    (lambda text: text.replace("sf_025C_4v50", "nokit_025C_5v00"), "not a corner of the skew bench"),
    (lambda text: text.replace("sf_025C_4v50", ""), "together"),
    (lambda text: text.replace("9.500", ""), "together"),
    (lambda text: text.replace("9.500,sf_025C_4v50", ","), "lacks its worst-corner skew"),
])
def test_a_missing_or_garbled_worst_skew_in_a_table_fails(tmp_path, damage, message):
    path = tmp_path / "d2s_1.csv"
    values = {"skew_pct": 7.14, "skew_worst_pct": 9.5, "skew_corner": "sf_025C_4v50"}
    sizing.write_table([full_row("d2s_1_p048_t175_c100", **values)], path, "make pareto CELL=d2s_1", "abc1234")
    path.write_text(damage(path.read_text()))
    with pytest.raises(SizingError, match=message):
        sizing.read_table(path)


# ----------------------------------------------------------------------------
# Re-simulated rows
# ----------------------------------------------------------------------------

def rerun(**figures):
    candidate = sizing.Candidate("dbuf_1", "grid", 0.48, 1.5, 1.5, 0.72, 0.72, sites=12)
    candidate.figures = {"delay_ps": 381.5, "energy_fj": 1519.0, "flip_pct": 44.3, "nm_pct": 41.0, **figures}
    return candidate


def test_rerun_within_two_percent_matches():
    assert sizing.compare(rerun(delay_ps=381.5 * 1.019), full_row()) == []


@pytest.mark.parametrize("key", ["delay_ps", "energy_fj", "flip_pct", "nm_pct"])
@pytest.mark.parametrize("sign", [1, -1])
def test_rerun_just_past_two_percent_misses(key, sign):
    committed = full_row()
    misses = sizing.compare(rerun(**{key: committed[key] * (1 + sign * 0.021)}), committed)
    assert len(misses) == 1 and key in misses[0]


@pytest.mark.parametrize("sign", [1, -1])
def test_rerun_skew_just_past_two_percent_misses(sign):
    committed = full_row(skew_pct=5.0)
    assert sizing.compare(rerun(skew_pct=5.0 * (1 + sign * 0.019)), committed) == []
    misses = sizing.compare(rerun(skew_pct=5.0 * (1 + sign * 0.021)), committed)
    assert len(misses) == 1 and "skew_pct" in misses[0]


def test_rerun_without_the_committed_skew_misses():
    misses = sizing.compare(rerun(), full_row(skew_pct=5.0))
    assert len(misses) == 1 and "no skew_pct" in misses[0]


@pytest.mark.parametrize("sign", [1, -1])
def test_rerun_worst_skew_just_past_two_percent_misses(sign):
    committed = full_row(skew_pct=5.0, skew_worst_pct=8.0, skew_corner="sf_025C_4v50")
    near = rerun(skew_pct=5.0, skew_worst_pct=8.0 * (1 + sign * 0.019), skew_corner="sf_025C_4v50")
    assert sizing.compare(near, committed) == []
    past = rerun(skew_pct=5.0, skew_worst_pct=8.0 * (1 + sign * 0.021), skew_corner="sf_025C_4v50")
    misses = sizing.compare(past, committed)
    assert len(misses) == 1 and "skew_worst_pct" in misses[0]


def test_rerun_with_another_worst_corner_or_none_misses():
    committed = full_row(skew_pct=5.0, skew_worst_pct=8.0, skew_corner="sf_025C_4v50")
    misses = sizing.compare(rerun(skew_pct=5.0, skew_worst_pct=8.0, skew_corner="ss_125C_4v50"), committed)
    assert misses == ["dbuf_1_p048_t150_c150: worst skew at ss_125C_4v50 against sf_025C_4v50"]
    misses = sizing.compare(rerun(skew_pct=5.0), committed)
    assert len(misses) == 2 and "no corner" in misses[0] and "no skew_worst_pct" in misses[1]


@pytest.mark.parametrize("key", ["delay_ps", "energy_fj", "flip_pct", "nm_pct"])
@pytest.mark.parametrize("sign", [1, -1])
def test_rerun_exactly_two_percent_off_matches(key, sign):
    # These figures and their 2 percent are exact in binary, so the re-run lies on the limit itself
    figures = {"delay_ps": 400.0, "energy_fj": 1250.0, "flip_pct": 50.0, "nm_pct": 25.0}
    committed = full_row(**figures)
    figures[key] += sign * figures[key] / 50
    assert sizing.compare(rerun(**figures), committed) == []


@pytest.mark.parametrize("order", [1, -1])
def test_the_largest_difference_is_named_in_either_order(order):
    row = full_row(skew_pct=None)
    candidate = sizing.from_row("dbuf_1", row)
    moves = [("delay_ps", 1.01), ("energy_fj", 0.985)][::order]
    candidate.figures = {key: row[key] for key in ("delay_ps", "energy_fj", "flip_pct", "nm_pct")}
    for key, factor in moves:
        candidate.figures[key] = row[key] * factor
    key, share = sizing.largest_difference(candidate, row)
    assert key == "energy_fj" and share == pytest.approx(1.5)


def test_no_figure_gives_no_largest_difference():
    row = full_row()
    candidate = sizing.from_row("dbuf_1", row)
    assert sizing.largest_difference(candidate, row) is None


def test_refused_rerun_of_a_drawn_row_misses():
    candidate = rerun()
    candidate.message = "net A cannot be routed"
    assert "refused" in sizing.compare(candidate, full_row())[0]


# ----------------------------------------------------------------------------
# Limits
# ----------------------------------------------------------------------------

def test_limits_come_from_the_locked_specification():
    flip, noise, goal = sizing.limits("and2_1")
    assert (flip, noise) == (20, 25)
    assert goal == pytest.approx(16 * 0.48 * 4.07, abs=1e-3)


def test_a_cell_without_limits_fails():
    with pytest.raises(SizingError, match="nokit_1"):
        sizing.limits("nokit_1")


def test_skew_aim_comes_from_the_own_row_of_d2s():
    assert sizing.skew_aim("d2s_1") == 10
    assert sizing.skew_aim("dbuf_1") is None


def test_a_doubled_skew_row_fails(tmp_path):
    path = tmp_path / "uxel5v.toml"
    row = '[[spec]]\nname = "d2s_1_skew"\nfigure = "skew.d2s_1_skew_pct"\nmax = 10\n'
    path.write_text(row + "\n" + row)
    with pytest.raises(SizingError, match="one row"):
        sizing.skew_aim("d2s_1", path)


def d2s_candidate(**figures):
    """A d2s_1 candidate whose worst corner is tt unless figures name another."""
    candidate = sizing.Candidate("d2s_1", "grid", 0.48, 1.75, 1.25, 0.84, 0.6, sites=10)
    candidate.figures = {"delay_ps": 385.0, "energy_fj": 1083.0, "flip_pct": 41.0, "nm_pct": 37.9, **figures}
    if "skew_pct" in figures and "skew_worst_pct" not in figures:
        candidate.figures.update(skew_worst_pct=figures["skew_pct"], skew_corner="tt_025C_5v00")
    return candidate


def test_d2s_at_its_skew_aim_is_feasible_and_just_past_it_is_not():
    at, past = d2s_candidate(skew_pct=10.0), d2s_candidate(skew_pct=10.001)
    past.ratio_true = 1.875
    rows = sizing.flag([at, past], "d2s_1")
    assert [row["feasible"] for row in rows] == [True, False]
    assert rows[0]["chosen"] and not rows[1]["chosen"]


@pytest.mark.parametrize("order", [1, -1])
def test_the_balanced_d2s_is_chosen_over_a_faster_skewed_one_in_either_order(order):
    balanced, skewed = d2s_candidate(skew_pct=4.0), d2s_candidate(skew_pct=50.0, delay_ps=320.0)
    skewed.ratio_true = 1.25
    rows = sizing.flag([balanced, skewed][::order], "d2s_1")
    chosen = [row["name"] for row in rows if row["chosen"]]
    assert chosen == [balanced.name]


def test_d2s_without_a_skew_fails():
    with pytest.raises(SizingError, match="skew_pct"):
        sizing.flag([d2s_candidate()], "d2s_1")


@pytest.mark.parametrize("order", [1, -1])
def test_d2s_just_over_its_aim_at_one_corner_only_is_not_feasible(order):
    over = d2s_candidate(skew_pct=7.14, skew_worst_pct=10.001, skew_corner="sf_025C_4v50")
    at = d2s_candidate(skew_pct=6.0, skew_worst_pct=10.0, skew_corner="ss_125C_4v50", delay_ps=405.0)
    at.ratio_true = 1.5
    rows = sizing.flag([over, at][::order], "d2s_1")
    found = {row["name"]: row for row in rows}
    assert not found[over.name]["feasible"] and not found[over.name]["chosen"]
    assert found[at.name]["feasible"] and found[at.name]["chosen"]


@pytest.mark.parametrize("figures", [
    {"skew_pct": 7.14},
    {"skew_pct": 7.14, "skew_worst_pct": 8.0},
    {"skew_pct": 7.14, "skew_worst_pct": 8.0, "skew_corner": "nokit_025C_5v00"},
])
def test_d2s_feasible_at_tt_without_its_worst_corner_fails(figures):
    candidate = d2s_candidate(**figures)
    for key in ("skew_worst_pct", "skew_corner"):
        if key not in figures:
            candidate.figures.pop(key, None)
    with pytest.raises(SizingError, match="no worst-corner skew"):
        sizing.flag([candidate], "d2s_1")


def test_d2s_refused_at_tt_needs_no_other_corner():
    candidate = d2s_candidate(skew_pct=10.001)
    del candidate.figures["skew_worst_pct"], candidate.figures["skew_corner"]
    (found,) = sizing.flag([candidate], "d2s_1")
    assert not found["feasible"] and found.get("skew_worst_pct") is None


def test_the_screen_passes_only_a_d2s_feasible_at_tt():
    figures = {"flip_pct": 41.0, "nm_pct": 37.9, "skew_pct": 10.0}
    assert sizing.screen("d2s_1", figures)
    assert not sizing.screen("d2s_1", {**figures, "skew_pct": 10.001})
    assert not sizing.screen("d2s_1", {**figures, "nm_pct": 24.999})
    assert not sizing.screen("d2s_1", {**figures, "flip_pct": 19.999})
    assert not sizing.screen("dbuf_1", figures)


# ----------------------------------------------------------------------------
# Liberty figures
# ----------------------------------------------------------------------------
# dbuf_1 at 0.5 ns and 10 fF: the worst of its four delays, and for its one
# input the internal energy of both edges on both rails plus the charge of the
# two 10 fF loads, 2 x 10 fF x (5 V)^2 = 0.5 pJ.

def test_liberty_figures_of_dbuf_by_hand():
    from conftest import ROOT
    from uxel_sizer import liberty, measure

    top = liberty.read(ROOT / "lib" / "uxel5v__tt_025C_5v00.lib")
    entry = catalogue.get("dbuf_1")
    delays, internal = [], 0.0
    for output in ("Y", "Y_N"):
        slews, loads, tables = liberty.timing_tables(top, entry.name, output, "A")
        delays += [measure.interpolate(slews, loads, tables[kind], 0.5, 0.01) for kind in ("cell_rise", "cell_fall")]
        power = [group for group in top.one("cell", entry.name).one("pin", output).all("internal_power")
                 if group.attributes.get("related_pin") == "A"][0]
        for kind in ("rise_power", "fall_power"):
            rows = [[float(value) for value in row.split(",")] for row in power.one(kind).attributes["values"]]
            internal += measure.interpolate(slews, loads, rows, 0.5, 0.01)
    delay_ps, energy_fj = sizing.liberty_figures(top, entry)
    assert delay_ps == pytest.approx(1000 * max(delays))
    assert energy_fj == pytest.approx(1000 * internal + 500.0)


def test_liberty_energy_is_read_from_the_arc_of_its_own_pin():
    from uxel_sizer import liberty

    top = liberty.read(ROOT / "lib" / "uxel5v__tt_025C_5v00.lib")
    entry = catalogue.get("dbuf_1")
    before = sizing.liberty_figures(top, entry)
    # A and A_N of dbuf_1 carry equal tables, so those of A_N are made ten times larger
    for output in ("Y", "Y_N"):
        for group in top.one("cell", entry.name).one("pin", output).all("internal_power"):
            if group.attributes.get("related_pin") == "A_N":
                for kind in ("rise_power", "fall_power"):
                    table = group.one(kind)
                    table.attributes["values"] = [", ".join(f"{10 * float(value):g}" for value in row.split(","))
                                                  for row in table.attributes["values"]]
    assert sizing.liberty_figures(top, entry) == pytest.approx(before)


def test_liberty_without_an_energy_group_fails():
    from conftest import ROOT
    from uxel_sizer import liberty

    top = liberty.read(ROOT / "lib" / "uxel5v__tt_025C_5v00.lib")
    pin = top.one("cell", "uxel5v__dbuf_1").one("pin", "Y")
    pin.groups = [group for group in pin.groups if group.kind != "internal_power"]
    with pytest.raises(SizingError, match="0 internal_power groups from A"):
        sizing.liberty_figures(top, catalogue.get("dbuf_1"))


# ----------------------------------------------------------------------------
# Catalogue against the chosen rows
# ----------------------------------------------------------------------------

def dbuf_tables(monkeypatch):
    from conftest import ROOT

    monkeypatch.setattr(sizing, "CELLS", ("dbuf_1",))
    return {"dbuf_1": {row["name"]: row for row in sizing.read_table(ROOT / "sizing" / "dbuf_1.csv")}}


def resized(monkeypatch, **changes):
    entry = dataclasses.replace(catalogue.get("dbuf_1"), **changes)
    monkeypatch.setitem(catalogue.BY_NAME, entry.name, entry)
    return entry


def test_catalogue_carries_the_chosen_row_of_dbuf(monkeypatch):
    chosen = sizing.chosen_rows(dbuf_tables(monkeypatch))
    assert catalogue.get("dbuf_1").sized_from == f"sizing/dbuf_1.csv {chosen['dbuf_1']['name']}"


def test_catalogue_sized_from_another_row_fails(monkeypatch):
    tables = dbuf_tables(monkeypatch)
    resized(monkeypatch, sized_from="sizing/dbuf_1.csv dbuf_1_p048_t150_c150")
    with pytest.raises(SizingError, match="not the chosen row"):
        sizing.chosen_rows(tables)


@pytest.mark.parametrize("field", ["wp", "true", "complement"])
def test_catalogue_sizes_5nm_off_the_chosen_row_fail(monkeypatch, field):
    tables = dbuf_tables(monkeypatch)
    sizes = catalogue.get("dbuf_1").sizes
    value = getattr(sizes, field)
    value = value + 0.005 if field == "wp" else topology.Tree(round(value.w + 0.005, 3), value.l)
    resized(monkeypatch, sizes=dataclasses.replace(sizes, **{field: value}))
    with pytest.raises(SizingError, match="but its row"):
        sizing.chosen_rows(tables)


@pytest.mark.parametrize("count", [0, 2])
def test_a_table_without_exactly_one_chosen_row_fails(monkeypatch, count):
    tables = dbuf_tables(monkeypatch)
    rows = tables["dbuf_1"]
    for row in rows.values():
        row["chosen"] = False
    for row in [row for row in rows.values() if row["pareto"]][:count]:
        row["chosen"] = True
    with pytest.raises(SizingError, match=f"marks {count} chosen rows"):
        sizing.chosen_rows(tables)


# ----------------------------------------------------------------------------
# CI check
# ----------------------------------------------------------------------------
# The sweep is stood in for by the committed rows, one figure moved, and the
# Liberty comparison reads the committed tt Liberty from a build/lib of its own.

def stand_in_sweep(tmp_path, monkeypatch, change=None):
    rows = {}
    for cell in sizing.CELLS:
        rows.update((row["name"], row) for row in sizing.read_table(ROOT / "sizing" / f"{cell}.csv"))

    def sweep(found, out, workers, progress, screen):
        for candidate in found:
            row = rows[candidate.name]
            candidate.message, candidate.sites = row["message"], row["sites"]
            candidate.figures = {key: row[key] for key in sizing.FIGURES + sizing.SKEW_KEYS
                                 if key != "area_um2" and row[key] is not None}
        if change:
            change(found)

    monkeypatch.setattr(sizing.engine, "sweep", sweep)
    (tmp_path / "build" / "lib").mkdir(parents=True)
    (tmp_path / "build" / "lib" / "uxel5v__tt_025C_5v00.lib").write_bytes(
        (ROOT / "lib" / "uxel5v__tt_025C_5v00.lib").read_bytes())
    (tmp_path / "signoff").symlink_to(ROOT / "signoff")
    monkeypatch.chdir(tmp_path)
    return rows


def test_sizing_check_lists_every_miss(tmp_path, monkeypatch):
    late = "dbuf_1_p065_t100_c100"

    def slow_down(found):
        next(candidate for candidate in found if candidate.name == late).figures["delay_ps"] *= 1.1

    stand_in_sweep(tmp_path, monkeypatch, slow_down)
    lines, count = sizing.ci_check(tmp_path / "out", ROOT / "sizing", workers=1, progress=lambda line: None)
    misses = [line for line in lines if line.startswith("miss: ")]
    assert count == len(misses) and lines[len(lines) - count:] == misses
    assert [line for line in misses if late in line][0].startswith(f"miss: {late}: delay_ps")
    assert f"{late:<24} MISSES its row, largest difference 10.000 percent in delay_ps" in lines


# The Liberty energy of dbuf_1 is stood in for, set so that the chosen row's
# energy lies the given share of it above or below.
@pytest.mark.parametrize("share, misses", [(0.09, 0), (-0.09, 0), (0.11, 1), (-0.11, 1)])
def test_chosen_energy_against_its_liberty_either_way(tmp_path, monkeypatch, share, misses):
    rows = stand_in_sweep(tmp_path, monkeypatch)
    swept = next(row for name, row in rows.items() if name.startswith("dbuf_1_") and row["chosen"])["energy_fj"]
    real = sizing.liberty_figures

    def figures(top, entry, **options):
        delay, energy = real(top, entry, **options)
        return delay, swept / (1 + share) if entry.short == "dbuf_1" else energy

    monkeypatch.setattr(sizing, "liberty_figures", figures)
    lines, count = sizing.ci_check(tmp_path / "out", ROOT / "sizing", workers=1, progress=lambda line: None)
    assert count == misses
    assert sum(line.startswith("miss: uxel5v__dbuf_1: swept energy") for line in lines) == misses


# ----------------------------------------------------------------------------
# One stated point
# ----------------------------------------------------------------------------

def test_point_is_named_by_its_ratios():
    candidate = sizing.point("dbuf_1", 0.48, 0.68, 0.68)
    assert candidate.name == "dbuf_1_p048_t142_c142"
    assert (candidate.wn_true, candidate.wn_complement) == (0.68, 0.68)


@pytest.mark.parametrize("widths", [(0.0, 0.68, 0.68), (0.48, -0.42, 0.68), (0.48, 0.68, 0.0)])
def test_point_with_a_width_not_above_zero_fails(widths):
    with pytest.raises(SizingError, match="must be positive"):
        sizing.point("dbuf_1", *widths)


def test_point_of_a_cell_without_trees_fails():
    with pytest.raises(SizingError, match="no pull-down trees"):
        sizing.point("tie_1", 0.48, 0.42, 0.42)


def test_point_command_refuses_a_garbled_width(capsys):
    from uxel_sizer.__main__ import main

    with pytest.raises(SystemExit):
        main(["measure", "dbuf_1", "--wp", "0.4x8", "--true", "0.68", "--complement", "0.68"])
    assert "invalid float value" in capsys.readouterr().err


# ----------------------------------------------------------------------------
# Cost table
# ----------------------------------------------------------------------------
# The candidate's cost is stood in for; the chosen rows come from copies of
# the committed tables.

def cost_rows(candidate, folder, screen):
    return [{"cell": candidate.cell, "candidate": candidate.name, "corner": "-", "part": "draw", "count": 1,
             "core_s": 0.125},
            {"cell": candidate.cell, "candidate": candidate.name, "corner": "tt_025C_5v00", "part": "load",
             "count": 1, "core_s": 6.5}]


def test_cost_table_names_its_run_and_times_each_chosen_point(tmp_path, monkeypatch):
    for cell in ("dbuf_1", "and2_1"):
        (tmp_path / f"{cell}.csv").write_text((ROOT / "sizing" / f"{cell}.csv").read_text())
    monkeypatch.setattr(sizing.engine, "candidate_cost", cost_rows)
    monkeypatch.setattr(sizing, "commit_of", lambda: "abc1234")
    rows, path = sizing.cost_table(["dbuf_1", "uxel5v__and2_1"], tmp_path / "out", tmp_path, "make sizing-cost")
    lines = path.read_text().splitlines()
    assert lines[0] == "# Written by uxel_sizer.sizing: make sizing-cost at commit abc1234"
    assert lines[1] == ",".join(sizing.engine.COST_COLUMNS)
    assert lines[2] == "dbuf_1,dbuf_1_p055_t150_c150,-,draw,1,0.12"
    assert [row["candidate"] for row in rows[::2]] == ["dbuf_1_p055_t150_c150", "and2_1_p048_t088_c150"]
    totals = [line for line in sizing.cost_lines(rows) if " total " in line]
    assert [line.split()[-1] for line in totals] == ["6.62", "6.62"]


def test_cost_table_of_a_table_with_two_chosen_rows_fails(tmp_path, monkeypatch):
    text = (ROOT / "sizing" / "dbuf_1.csv").read_text().splitlines()
    chosen = text[1].split(",").index("chosen")
    first = next(number for number, line in enumerate(text[2:], start=2) if line.split(",")[chosen] == "no")
    fields = text[first].split(",")
    fields[chosen] = "yes"
    text[first] = ",".join(fields)
    (tmp_path / "dbuf_1.csv").write_text("\n".join(text) + "\n")
    monkeypatch.setattr(sizing.engine, "candidate_cost", cost_rows)
    with pytest.raises(SizingError, match="marks 2 chosen rows"):
        sizing.cost_table(["dbuf_1"], tmp_path / "out", tmp_path, "make sizing-cost")
    assert not (tmp_path / "cost.csv").exists()


def test_cost_table_without_a_table_fails(tmp_path):
    with pytest.raises(SizingError, match="no sizing table"):
        sizing.cost_table(["dbuf_1"], tmp_path / "out", tmp_path, "make sizing-cost")
