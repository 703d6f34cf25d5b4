# ----------------------------------------------------------------------------
# test_candidate.py    Drawing, extraction, sessions and cost of candidates
# ----------------------------------------------------------------------------

import subprocess

import numpy as np
import pytest

from conftest import ROOT
from uxel_sizer import benches, catalogue, characterise, lef, sizing, spice, template
from uxel_sizer import margins as margins_module
from uxel_sizer import candidate as engine
from uxel_sizer.characterise import CellView


def drawn(name="dbuf_1", wp=0.48, unit=0.72):
    candidate = sizing.Candidate(name, "grid", wp, unit / wp, unit / wp, unit, unit)
    candidate.entry = candidate.sized()
    return candidate


def corner(name):
    return spice.Corner(name, name[:2], 5.0 if name.startswith("tt") else 4.5, 25.0)


def control(deck):
    return deck[deck.index(".control"):].splitlines()


@pytest.fixture
def no_models(monkeypatch):
    monkeypatch.setattr(engine.spice, "model_lines", lambda corner: [f"* models of {corner.name}"])


# ----------------------------------------------------------------------------
# Candidate folders
# ----------------------------------------------------------------------------
# signoff extract and ngspice are stood in for, so only the files and session
# folders that the sweep lays out are checked.

def test_candidate_folder_is_laid_out_for_extraction(tmp_path, monkeypatch):
    monkeypatch.setenv("JOBS", "3")
    good, refused = drawn(), drawn(unit=0.36)
    engine.draw([good, refused], tmp_path, 1)
    assert "under 0.42 um" in refused.message and good.drawable

    calls = []

    def extract(command, cwd, **options):
        calls.append((command, cwd))
        engine.netlist(cwd, good.entry.name).parent.mkdir(parents=True, exist_ok=True)
        engine.netlist(cwd, good.entry.name).write_text(f"* stand-in for {good.entry.name}\n")
        return subprocess.CompletedProcess(command, 0, stdout="")

    monkeypatch.setattr(engine.subprocess, "run", extract)
    engine.extract([good, refused], tmp_path)
    assert calls == [(["signoff", "extract", engine.CONFIG, "-j", "3"], tmp_path)]
    site = tmp_path / "lef" / f"{template.TEMPLATE.site_name}_site.lef"
    assert site.read_text() == lef.site()
    config = (tmp_path / engine.CONFIG).read_text()
    assert f'"{good.entry.name}"' in config and refused.name not in config
    for view in (f"gds/{good.entry.name}.gds", f"cells/{good.entry.name}.cdl", f"lef/{good.entry.name}.lef"):
        assert (tmp_path / view).is_file(), view
    assert not list(tmp_path.glob(f"*/*{refused.name}*"))


def test_a_failed_extraction_is_named(tmp_path, monkeypatch):
    good = drawn()
    engine.draw([good], tmp_path, 1)
    monkeypatch.setattr(engine.subprocess, "run",
                        lambda command, cwd, **options: subprocess.CompletedProcess(command, 0, stdout=""))
    with pytest.raises(engine.CandidateError, match="1 netlists missing"):
        engine.extract([good], tmp_path)


def test_one_session_a_corner_in_the_candidates_folder(tmp_path, monkeypatch, no_models):
    folders = stand_in_sessions(monkeypatch, {}, (380e-12, 1.5e-12), [(41.0, 44.0), (39.5, 45.0)])
    candidate = drawn()
    figures = engine.measure_one(candidate, tmp_path / "m", tmp_path)
    assert folders == [tmp_path / "m" / name for name in ("tt_025C_5v00", "fs_025C_4v50", "sf_025C_4v50")]
    assert figures == {"delay_ps": pytest.approx(380.0), "energy_fj": pytest.approx(1500.0),
                       "nm_pct": 39.5, "flip_pct": 44.0}


# ----------------------------------------------------------------------------
# tt session
# ----------------------------------------------------------------------------

def test_the_skew_runs_first_with_the_simulators_defaults(tmp_path, no_models):
    entry = drawn("d2s_1").entry
    deck, watched, outputs, parts = engine.delay_deck(entry, corner("tt_025C_5v00"), tmp_path / "d2s.spice")
    lines = control(deck)
    first_tran = next(number for number, line in enumerate(lines) if line.startswith("tran"))
    assert lines[first_tran - 1].startswith("alter @vskew_a[pwl] = [ 0 0 1n 0 1.1n $&supply 11n $&supply")
    assert not any(line.startswith("option") for line in lines[:first_tran])
    assert ".option" not in deck
    assert outputs[0] == engine.SKEW_FILE and parts[:2] == ["load", "skew transient"]
    assert "vskew_a skew_a 0 pwl(0 0 1n 0 1.1n 0 11n 0 11.1n 0)" in deck


def test_every_delay_run_sets_the_characterisers_options_after_its_reset(tmp_path, no_models):
    entry = drawn("ao21_1", unit=0.42).entry
    deck, _, outputs, parts = engine.delay_deck(entry, corner("tt_025C_5v00"), tmp_path / "ao21.spice")
    lines = control(deck)
    resets = [number for number, line in enumerate(lines) if line == "reset"]
    assert len(resets) == len(engine._runs(CellView.of(entry))) == 5
    assert all(lines[number + 1] == f"option {characterise.OPTIONS}" for number in resets)
    assert "xskew" not in deck and engine.SKEW_FILE not in outputs
    assert parts == ["load"] + ["delay transient"] * 5


def test_energy_window_ends_with_the_cycle():
    view = CellView.of(catalogue.get("dbuf_1"))
    run = engine._runs(view)[0]
    vdd, start, half = 5.0, characterise.START_NS * 1e-9, run.half_ns * 1e-9
    ramp = characterise.ramp_ns(run.slew_ns) * 1e-9
    times = np.linspace(0, start + 4 * half, 8001)

    def wave(*points):
        return np.interp(times, *zip(*points))

    a = wave((start, 0), (start + ramp, vdd), (start + half, vdd), (start + half + ramp, 0))
    y = wave((start + ramp, 0), (start + ramp + 1e-9, vdd), (start + half + ramp, vdd), (start + half + ramp + 1e-9, 0))
    columns = {"time": times, "v(a)": a, "v(a_n)": vdd - a, "v(y)": y, "v(y_n)": vdd - y,
               "i(vdut)": np.full_like(times, -1e-3)}
    delay, energy = engine.delay_energy(view, run, columns, vdd)
    assert delay == pytest.approx(ramp / 2 + 0.5e-9, rel=1e-3)
    assert energy == pytest.approx(vdd * 1e-3 * 2 * half, rel=1e-6)


# Hand calculation of the skew transient: the input crosses 2.5 V at 1.05 ns and at
# 11.05 ns, X_N falls through 2.5 V 200 ps after the first crossing and X
# 250 ps after the second, so the skew is 50 ps over 250 ps, 20 percent.

def write_skew(path, x_n_ps=200, x_ps=250):
    times = np.arange(0, 21.0001, 0.001) * 1e-9
    half = 2.5

    def fall(at):
        return np.clip(half - (times - at) / 1e-10 * half, 0, 5.0)

    a = np.interp(times, [0, 1e-9, 1.1e-9, 11e-9, 11.1e-9, 21e-9], [0, 0, 5, 5, 0, 0])
    x_n = np.where(times < 5e-9, fall(1.05e-9 + x_n_ps * 1e-12), 0.0)
    x = np.where(times < 11e-9, 5.0, fall(11.05e-9 + x_ps * 1e-12))
    lines = ["time v(skew_a) v(xskew.x_n) v(xskew.x)"]
    lines += [f"{t:.6e} {u:.6e} {v:.6e} {w:.6e}" for t, u, v, w in zip(times, a, x_n, x)]
    path.write_text("\n".join(lines) + "\n")


def test_skew_by_hand_in_either_order(tmp_path):
    write_skew(tmp_path / engine.SKEW_FILE)
    assert engine.skew(tmp_path, 5.0) == pytest.approx(20.0, abs=0.1)
    write_skew(tmp_path / engine.SKEW_FILE, x_n_ps=250, x_ps=200)
    assert engine.skew(tmp_path, 5.0) == pytest.approx(20.0, abs=0.1)


def test_a_missing_or_cut_skew_file_fails(tmp_path):
    with pytest.raises(margins_module.BenchError, match="no ngspice output"):
        engine.skew(tmp_path, 5.0)
    write_skew(tmp_path / engine.SKEW_FILE)
    text = (tmp_path / engine.SKEW_FILE).read_text().splitlines()
    (tmp_path / engine.SKEW_FILE).write_text("\n".join(text[:5000]) + "\n")
    with pytest.raises(margins_module.BenchError):
        engine.skew(tmp_path, 5.0)


# ----------------------------------------------------------------------------
# Skew at every corner
# ----------------------------------------------------------------------------

def test_skew_corners_are_the_corners_of_the_skew_bench():
    assert engine.SKEW_CORNERS == tuple(each.name for each in spice.corners(ROOT / spice.LIMITS))
    assert engine.SKEW_CORNERS[0] == engine.DELAY_CORNER


def test_a_corner_session_runs_the_skew_benchs_own_deck(tmp_path, no_models):
    entry = drawn("d2s_1").entry
    deck = engine.skew_deck(entry, corner("sf_025C_4v50"), tmp_path / "d2s.spice")
    bench = benches.skew_deck([entry]).splitlines()
    lines = deck.splitlines()
    assert lines[:3] == [bench[0], "* models of sf_025C_4v50", f".include {(tmp_path / 'd2s.spice').resolve()}"]
    assert lines[3:] == bench[1:]
    assert "tran 0.001n 21n" in lines and f"c{entry.short}_y {entry.short}_y 0 10f" in lines


@pytest.mark.parametrize("order", [1, -1])
def test_the_worst_corner_is_picked_in_either_order(order):
    values = [("tt_025C_5v00", 7.14), ("ss_125C_4v50", 7.9), ("ff_n40C_5v50", 5.8), ("sf_025C_4v50", 10.06),
              ("fs_025C_4v50", 6.2)][::order]
    assert engine.worst_skew(dict(values)) == (10.06, "sf_025C_4v50")
    values = [("tt_025C_5v00", 9.0), ("ss_125C_4v50", 9.5), ("ff_n40C_5v50", 1.0), ("sf_025C_4v50", 9.4),
              ("fs_025C_4v50", 2.0)][::order]
    assert engine.worst_skew(dict(values)) == (9.5, "ss_125C_4v50")


def test_equal_corners_give_the_first_in_corner_order():
    skews = {name: 4.0 for name in engine.SKEW_CORNERS}
    skews["fs_025C_4v50"] = skews["sf_025C_4v50"] = 6.0
    assert engine.worst_skew(skews) == (6.0, "sf_025C_4v50")


@pytest.mark.parametrize("change, words", [
    (lambda skews: skews.pop("ff_n40C_5v50"), "lack ff_n40C_5v50"),
    (lambda skews: skews.update(nokit_025C_5v00=1.0), "have nokit_025C_5v00 besides"),
    (lambda skews: skews.update(sf_025C_4v50="10.06"), "not a number"),
    (lambda skews: skews.update(sf_025C_4v50=float("nan")), "not a number"),
    (lambda skews: skews.update(sf_025C_4v50=None), "not a number"),
])
def test_a_missing_or_garbled_corner_fails(change, words):
    skews = {name: 5.0 for name in engine.SKEW_CORNERS}
    change(skews)
    with pytest.raises(engine.CandidateError, match=words):
        engine.worst_skew(skews)


def write_corner_skew(folder, entry, x_n_ps=200, x_ps=250):
    write_skew(folder / benches.skew_file(entry), x_n_ps, x_ps)
    path = folder / benches.skew_file(entry)
    probes = " ".join(benches.skew_probes(entry))
    lines = path.read_text().splitlines()
    path.write_text("\n".join([f"time {probes}"] + lines[1:]) + "\n")


def test_corner_skew_by_hand_and_a_garbled_file_fails(tmp_path):
    entry = drawn("d2s_1").entry
    write_corner_skew(tmp_path, entry, x_n_ps=250, x_ps=200)
    assert engine.corner_skew(tmp_path, entry, 5.0) == pytest.approx(20.0, abs=0.1)
    path = tmp_path / benches.skew_file(entry)
    path.write_text(path.read_text().replace("e-09 ", "e-09 x", 1))
    with pytest.raises(margins_module.BenchError, match="not a number"):
        engine.corner_skew(tmp_path, entry, 5.0)
    path.unlink()
    with pytest.raises(margins_module.BenchError, match="no ngspice output"):
        engine.corner_skew(tmp_path, entry, 5.0)


def stand_in_sessions(monkeypatch, skews, delay_energy=(400e-12, 1.1e-12), margins=((38.0, 41.0), (38.0, 41.0))):
    """Sessions that record their folders and give the stated figures; margins are fs's, then sf's."""
    folders = []
    margins = iter(margins)

    def run(job):
        folders.append(job.folder)
        return job

    monkeypatch.setattr(engine.spice, "run", run)
    monkeypatch.setattr(engine.spice, "read_columns", lambda path, names: {name: [0.0] for name in names})
    monkeypatch.setattr(engine, "delay_energy", lambda *arguments: delay_energy)
    monkeypatch.setattr(engine, "skew", lambda folder, vdd: skews["tt_025C_5v00"])
    monkeypatch.setattr(engine, "margin_figures", lambda folder, entry, vdd: next(margins))
    monkeypatch.setattr(engine, "corner_skew", lambda folder, entry, vdd: skews[folder.name.split("_", 1)[1]])
    return folders


def test_a_screened_candidate_has_a_session_at_every_other_corner(tmp_path, monkeypatch, no_models):
    skews = {"tt_025C_5v00": 7.14, "ss_125C_4v50": 7.9, "ff_n40C_5v50": 5.8, "sf_025C_4v50": 10.06,
             "fs_025C_4v50": 6.2}
    folders = stand_in_sessions(monkeypatch, skews)
    seen = []

    def screen(cell, figures):
        seen.append((cell, dict(figures)))
        return True

    jobs = []
    figures = engine.measure_one(drawn("d2s_1"), tmp_path / "m", tmp_path, jobs, screen)
    assert [folder.name for folder in folders] == [
        "tt_025C_5v00", "fs_025C_4v50", "sf_025C_4v50",
        "skew_ss_125C_4v50", "skew_ff_n40C_5v50", "skew_sf_025C_4v50", "skew_fs_025C_4v50"]
    assert seen == [("d2s_1", {"delay_ps": pytest.approx(400.0), "energy_fj": pytest.approx(1100.0),
                               "skew_pct": 7.14, "nm_pct": 38.0, "flip_pct": 41.0})]
    assert figures["skew_pct"] == 7.14
    assert (figures["skew_worst_pct"], figures["skew_corner"]) == (10.06, "sf_025C_4v50")
    assert [(name, labels) for name, _, labels in jobs[3:]] == [
        (name, ["load", "skew transient"]) for name in engine.SKEW_CORNERS[1:]]


def test_a_refused_candidate_has_no_more_sessions(tmp_path, monkeypatch, no_models):
    folders = stand_in_sessions(monkeypatch, {"tt_025C_5v00": 10.5})
    figures = engine.measure_one(drawn("d2s_1"), tmp_path / "m", tmp_path, screen=lambda cell, figures: False)
    assert len(folders) == 3 and "skew_worst_pct" not in figures and figures["skew_pct"] == 10.5


# ----------------------------------------------------------------------------
# fs and sf sessions
# ----------------------------------------------------------------------------

def test_one_copy_serves_every_dc_case_and_flip_path(tmp_path, no_models):
    entry = drawn("ao21_1", unit=0.42).entry
    deck, outputs, parts = engine.margin_deck(entry, corner("fs_025C_4v50"), tmp_path / "ao21.spice")
    cases, flips = benches.dc_cases(entry), benches.flip_cases(entry)
    instances = [line for line in deck.splitlines() if line.startswith("x")]
    c = entry.short
    assert len(instances) == 1 and instances[0].startswith(
        f"x{c} {c}_a1 {c}_a1_n {c}_a2 {c}_a2_n {c}_b1 {c}_b1_n {c}_y {c}_yn vdd vss")
    lines = control(deck)
    assert "reset" not in lines
    assert sum(line.startswith("dc ") for line in lines) == 2 * len(cases) == 10
    assert sum(line.strip().startswith("tran ") for line in lines) == 2 * len(flips) == 20
    assert parts == (["load"] + ["dc sweep"] * 10 + ["flip full level"] * 10
                     + ["flip search step"] * (10 * benches.SEARCH_STEPS))
    assert outputs[-1] == benches.FLIP_FILE and len(outputs) == 11
    assert outputs[:2] == tuple(benches.sweep_files(cases[0]).values())


def test_the_pull_ups_are_off_for_every_flip_run(tmp_path, no_models):
    entry = drawn().entry
    deck, _, _ = engine.margin_deck(entry, corner("sf_025C_4v50"), tmp_path / "dbuf.spice")
    c = entry.short
    assert f"g{c}_y vdd {c}_y vdd {c}_y 1e-06" in deck and f"g{c}_yn vdd {c}_yn vdd {c}_yn 1e-06" in deck
    lines = control(deck)
    off = lines.index(f"alter g{c}_y gain = 0")
    assert lines[off + 1] == f"alter g{c}_yn gain = 0"
    assert max(number for number, line in enumerate(lines) if line.startswith("dc ")) < off
    assert min(number for number, line in enumerate(lines) if line.strip().startswith("tran ")) > off


def test_a_dc_case_sets_its_side_inputs_before_its_sweeps(tmp_path, no_models):
    entry = drawn("ao21_1", unit=0.42).entry
    deck, _, _ = engine.margin_deck(entry, corner("fs_025C_4v50"), tmp_path / "ao21.spice")
    lines = control(deck)
    first = lines.index("* " + benches.dc_cases(entry)[0].describe())
    c = entry.short
    assert lines[first + 1:first + 4] == [f"alter @v{c}_a2[pwl] = [ 0 $&supply 1n $&supply 1.1n $&supply ]",
                                          f"alter @v{c}_b1[pwl] = [ 0 0 1n 0 1.1n 0 ]",
                                          f"dc v{c}_a1 0 $&supply 0.01"]


@pytest.mark.parametrize("order", [1, -1])
def test_the_least_noise_margin_and_flip_margin_are_kept_in_either_order(tmp_path, monkeypatch, order):
    entry = catalogue.get("and2_1")
    values = [41.0, 38.5, 44.0, 39.0, 40.0, 42.0, 43.0, 45.0][::order]
    margins = iter(values)

    class Curve:
        vol, voh, vil, vih, swing_pct = 0.0, 4.5, 2.0, 2.5, 99.7

        def __init__(self):
            self.nm_pct = next(margins)

    monkeypatch.setattr(margins_module, "read_sweep",
                        lambda path, nets, vdd, step, up: ([0.0], {net: [0.0] for net in nets}))
    monkeypatch.setattr(margins_module, "transfer", lambda inputs, outputs, vdd, top: Curve())
    flips = {"and2_1_margin_pct": 30.0 if order == 1 else 35.0}
    monkeypatch.setattr(engine.benches, "flip_figures", lambda folder, vdd, entries: (
        [f"{key} = {value}" for key, value in flips.items()], []))
    assert len(benches.dc_cases(entry)) * 2 * 2 == len(values)
    assert engine.margin_figures(tmp_path, entry, 4.5) == (38.5, flips["and2_1_margin_pct"])


@pytest.mark.parametrize("rising, pin_line, tests", [
    (True, "alter @vc_a[pwl] = [ 0 0 1n 0 1.1n $&mid_x ]",
     "if (v(c_y)[length(v(c_y)) - 1] gt half) and (v(c_yn)[length(v(c_yn)) - 1] lt half)"),
    (False, "alter @vc_a[pwl] = [ 0 $&supply 1n $&supply 1.1n $&fall_dbuf_1_0 ]",
     "if (v(c_y)[length(v(c_y)) - 1] lt half) and (v(c_yn)[length(v(c_yn)) - 1] gt half)"),
])
def test_a_flip_run_steps_its_pin_and_tests_the_new_side(rising, pin_line, tests):
    entry = catalogue.get("dbuf_1")
    case = benches.Case("dbuf_1", 0, "A", (), rising)
    lines = engine._flip_run(CellView.of(entry), "c", case, "mid_x", "ok_x", "tran 0.01n 11n")
    assert pin_line in lines
    assert tests in lines
    assert lines.index("tran 0.01n 11n") < lines.index(tests)


# ----------------------------------------------------------------------------
# Cost
# ----------------------------------------------------------------------------

def job(costs, core):
    found = spice.Job("session", None, "")
    found.costs, found.core_seconds = costs, core
    return found


def test_core_time_is_shared_by_wall_time_in_the_order_of_the_parts():
    rows = engine.deck_costs("fs_025C_4v50", job([("load", 6.0), ("dc", 1.0), ("dc", 1.0), ("tran", 2.0)], 20.0),
                             ["load", "dc sweep", "dc sweep", "flip full level"])
    assert rows == [("fs_025C_4v50", "load", 1, pytest.approx(12.0)),
                    ("fs_025C_4v50", "dc sweep", 2, pytest.approx(4.0)),
                    ("fs_025C_4v50", "flip full level", 1, pytest.approx(4.0))]


@pytest.mark.parametrize("costs, labels, words", [
    ([("load", 6.0), ("dc", 1.0)], ["load"], "2 timing marks where the deck has 1"),
    ([("load", 6.0)], ["load", "dc sweep"], "1 timing marks where the deck has 2"),
    ([("load", 0.0), ("dc", 0.0)], ["load", "dc sweep"], "no time"),
])
def test_marks_that_do_not_fit_the_deck_fail(costs, labels, words):
    with pytest.raises(engine.CandidateError, match=words):
        engine.deck_costs("tt_025C_5v00", job(costs, 1.0), labels)
