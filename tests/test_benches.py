# ----------------------------------------------------------------------------
# test_benches.py    Bench decks run on the extracted cells
# ----------------------------------------------------------------------------

import subprocess

import pytest

from conftest import ROOT
from uxel_sizer import benches, catalogue, margins, spice

EXTRACTED = ROOT / "build" / "extracted"
TRIAL_STEP_V = 0.01


def extracted_netlists(entries):
    paths = [EXTRACTED / f"{entry.name}.spice" for entry in entries]
    missing = [str(path) for path in paths if not path.is_file()]
    assert not missing, f"no extracted netlist {missing}: run make library first"
    return paths


def read_trial(path, keys):
    flags = {}
    for line in path.read_text().splitlines():
        key, flag = line.split()
        flags[key] = flag
    assert sorted(flags) == sorted(keys), path
    return flags


# ----------------------------------------------------------------------------
# Flip level
# ----------------------------------------------------------------------------
# The search at fs is repeated as two plain transients, every path 10 mV
# above and 10 mV below the level that the search reports.

@pytest.fixture(scope="module")
def fs_search(tmp_path_factory):
    folder = tmp_path_factory.mktemp("flip")
    corner = spice.corner("fs_025C_4v50")
    entries = benches.logic_entries()
    netlists = extracted_netlists(entries)
    search = spice.Job("flip search", folder / "search",
                       benches.with_models(benches.flip_deck(entries), corner, netlists), (benches.FLIP_FILE,))
    spice.run(search)
    keys = [case.key for entry in entries for case in benches.flip_cases(entry)]
    levels = margins.read_flip_levels(search.folder / benches.FLIP_FILE, keys)
    return folder, corner, entries, netlists, levels


def test_search_closes_within_10mv(fs_search):
    *_, levels = fs_search
    for level in levels:
        assert level.flipped, level.key
        assert 0 < level.level - level.below < TRIAL_STEP_V, level


def test_flip_level_is_confirmed_by_two_transients(fs_search):
    folder, corner, entries, netlists, levels = fs_search
    above = {level.key: level.level + TRIAL_STEP_V for level in levels}
    below = {level.key: level.level - TRIAL_STEP_V for level in levels}
    trials = (benches.trial_file(0), benches.trial_file(1))
    trial = spice.Job("flip trial", folder / "trial",
                      benches.with_models(benches.flip_trial_deck(entries, [above, below]), corner, netlists),
                      trials)
    spice.run(trial)
    keys = list(above)
    assert set(read_trial(trial.folder / trials[0], keys).values()) == {"1"}
    assert set(read_trial(trial.folder / trials[1], keys).values()) == {"0"}


# ----------------------------------------------------------------------------
# Deck contents
# ----------------------------------------------------------------------------

def test_dc_deck_holds_every_case_of_every_logic_cell():
    deck = benches.dc_deck()
    for entry in benches.logic_entries():
        for case in benches.dc_cases(entry):
            assert f"x{case.key} " in deck and f"{entry.name}\n" in deck
            for name in benches.sweep_files(case).values():
                assert f"wrdata {name} " in deck


def test_flip_cases_write_both_trees():
    for entry in benches.logic_entries():
        view = benches.CellView.of(entry)
        written = {view.value(case.after()) for case in benches.flip_cases(entry)}
        assert written == {0, 1}, entry.name


def test_dc_side_inputs_sit_at_controlling_levels():
    case = benches.dc_cases(catalogue.get("and2_1"))[0]
    line = next(line for line in benches.dc_deck().splitlines() if line.startswith(f"x{case.key} "))
    assert line.split()[1:5] == [f"{case.key}_in", f"{case.key}_in_n", "vdd", "vss"]


# ----------------------------------------------------------------------------
# Reference sweep
# ----------------------------------------------------------------------------
# The dc bench on Magic's reference netlists, run by the own runner, is the
# second simulation of the figures that signoff's dc bench prints at tt.

AGREE_PCT = 1.0


def signoff_dc(corner):
    run = subprocess.run(["signoff", "sim", "signoff/uxel5v.toml", "dc", "--corner", corner],
                         cwd=ROOT, stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=1200)
    prefix = f"dc {corner}:"
    line = next((line for line in run.stdout.splitlines() if line.startswith(prefix)), None)
    assert line, run.stdout[-2000:] + run.stderr[-2000:]
    pairs = line[len(prefix):].replace(",", " ").split()
    return {name: float(value) for name, value in (pair.split("=") for pair in pairs)}


def test_reference_sweep_agrees_with_the_signoff_bench(tmp_path):
    corner = spice.corner("tt_025C_5v00")
    reference = benches.reference_dc(None, ROOT / "build" / "magic", tmp_path / "reference", corner)
    bench = signoff_dc(corner.name)
    names = [f"{entry.short}_{figure}_pct" for entry in benches.logic_entries() for figure in ("swing", "nm")]
    assert sorted(reference) == sorted(names)
    for name in names:
        assert abs(reference[name] - bench[name]) <= AGREE_PCT, (name, reference[name], bench[name])


def test_reference_sweep_needs_the_magic_netlists(tmp_path):
    with pytest.raises(margins.BenchError, match="make reference"):
        benches.reference_dc(None, tmp_path, tmp_path / "reference", spice.corner("tt_025C_5v00"))
