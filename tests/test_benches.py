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

def test_dc_deck_holds_one_copy_of_each_logic_cell_and_every_case():
    deck = benches.dc_deck()
    instances = [line for line in deck.splitlines() if line.startswith("x")]
    assert [line.split()[0] for line in instances] == [f"x{entry.short}" for entry in benches.logic_entries()]
    for entry in benches.logic_entries():
        assert f" {entry.name}\n" in deck
        for case in benches.dc_cases(entry):
            assert f"* {case.describe()}\n" in deck
            for name in benches.sweep_files(case).values():
                assert f"wrdata {name} " in deck


def test_flip_cases_write_both_trees():
    for entry in benches.flip_entries():
        view = benches.CellView.of(entry)
        written = {view.value(case.after()) for case in benches.flip_cases(entry)}
        assert written == {0, 1}, entry.name


def test_dc_side_inputs_sit_at_controlling_levels():
    entry = catalogue.get("and2_1")
    lines = benches.dc_deck([entry]).splitlines()
    instance = next(line for line in lines if line.startswith("xand2_1 ")).split()
    assert instance[1:5] == ["and2_1_a", "and2_1_a_n", "and2_1_b", "and2_1_b_n"]
    for case, side in zip(benches.dc_cases(entry), ("b", "a")):
        start = lines.index(f"* {case.describe()}")
        assert lines[start + 1:start + 3] == [f"alter vand2_1_{side} dc = $&supply",
                                              f"dc vand2_1_{case.pin.lower()} 0 $&supply 0.01"]


# ----------------------------------------------------------------------------
# Tie, single-ended and single-output decks
# ----------------------------------------------------------------------------

def deck_block(deck, case):
    """Lines of one case, from its comment to the next blank line."""
    lines = deck.splitlines()
    start = lines.index(f"* {case.describe()}") + 1
    end = lines.index("", start)
    return lines[start:end]


def test_dc_deck_writes_the_tie_operating_point():
    tie = catalogue.get("tie_1")
    control = benches.dc_deck([tie]).split(".control")[1].splitlines()
    echoes = [line for line in control if line.startswith("echo ")]
    assert control.count("op") == 1
    assert len(echoes) == 1 and echoes[0].endswith(f"> {benches.tie_file(tie)}")


def test_flip_deck_has_no_tie_case():
    assert "tie_1" not in benches.flip_deck()
    assert catalogue.get("tie_1") not in benches.flip_entries()


def test_s2d_falling_case_drives_pin_a_alone():
    entry = catalogue.get("s2d_1")
    case = next(case for case in benches.flip_cases(entry) if not case.rising)
    block = deck_block(benches.flip_deck([entry]), case)
    sources = [line for line in block if line.startswith("v")]
    fall = f"{case.key}_fall"
    assert sources == [f"v{fall} {fall} 0 pwl(0 {{vdd}} 1n {{vdd}} 1.1n {{vdd-level_{case.key}}})"]
    instance = next(line for line in block if line.startswith("x")).split()
    assert instance[1] == fall and len(instance) == 2 + len(entry.topology().ports)


def test_the_pull_up_is_one_value_in_both_spellings():
    assert benches.PULL_UP == "1meg" and benches.PULL_UP_OHM == 1e6


def test_s2d_dc_deck_has_no_complement_source():
    entry = catalogue.get("s2d_1")
    lines = benches.dc_deck([entry]).splitlines()
    assert "vs2d_1_a s2d_1_a 0 0" in lines
    assert not [line for line in lines if line.startswith("e")]


def test_d2s_flip_test_checks_y_alone():
    entry = catalogue.get("d2s_1")
    view = benches.CellView.of(entry)
    for case in benches.flip_cases(entry):
        test = benches._flipped_test(view, case, "flag")[1]
        assert benches.output_net(case, "Y") in test
        assert " and " not in test and "_yn" not in test


def test_dc_figures_of_the_tie(tmp_path):
    tie = catalogue.get("tie_1")
    (tmp_path / benches.tie_file(tie)).write_text("4.9 0.1\n")
    figures, _ = benches.dc_figures(tmp_path, 5.0, [tie])
    assert figures == ["tie_1_swing_pct = 96.000"]


@pytest.mark.parametrize("text", [None, "4.9 high\n"])
def test_dc_figures_of_the_tie_need_a_good_file(tmp_path, text):
    tie = catalogue.get("tie_1")
    if text is not None:
        (tmp_path / benches.tie_file(tie)).write_text(text)
    with pytest.raises(margins.BenchError):
        benches.dc_figures(tmp_path, 5.0, [tie])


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
    names = [f"{entry.short}_{figure}_pct" for entry in benches.logic_entries()
             for figure in (("swing", "nm") if entry.inputs else ("swing",))]
    assert sorted(reference) == sorted(names)
    for name in names:
        assert abs(reference[name] - bench[name]) <= AGREE_PCT, (name, reference[name], bench[name])


def test_reference_sweep_needs_the_magic_netlists(tmp_path):
    with pytest.raises(margins.BenchError, match="make reference"):
        benches.reference_dc(None, tmp_path, tmp_path / "reference", spice.corner("tt_025C_5v00"))


# ----------------------------------------------------------------------------
# Skew bench
# ----------------------------------------------------------------------------

def skew_waves(x_n_at, x_at, vdd=5.0):
    """Straight-line waves: the input and both internal nodes, times in ns."""
    def ramp(points):
        return [next(v0 + (v1 - v0) * (t - t0) / (t1 - t0) for (t0, v0), (t1, v1) in zip(points, points[1:])
                     if t0 <= t <= t1) for t in times]
    times = [k * 0.01 for k in range(2101)]
    pin = ramp([(0, 0), (1.0, 0), (1.1, vdd), (11.0, vdd), (11.1, 0), (21.0, 0)])
    node_n = ramp([(0, vdd), (x_n_at - 0.05, vdd), (x_n_at + 0.05, 0), (21.0, 0)])
    node = ramp([(0, 0), (1.5, 0), (2.0, vdd), (x_at - 0.05, vdd), (x_at + 0.05, 0), (21.0, 0)])
    return [t * 1e-9 for t in times], pin, node_n, node


@pytest.mark.parametrize("x_n_at, x_at", [(1.30, 11.10), (1.10, 11.30)])
def test_skew_edges_time_each_node_from_its_input_edge(x_n_at, x_at):
    times, pin, node_n, node = skew_waves(x_n_at, x_at)
    probes = ["in", "xn", "x"]
    x_n, x = benches.skew_edges(times, dict(zip(probes, (pin, node_n, node))), 5.0, probes)
    assert x_n == pytest.approx((x_n_at - 1.05) * 1e-9, abs=1e-13)
    assert x == pytest.approx((x_at - 11.05) * 1e-9, abs=1e-13)


def test_skew_pct_is_the_same_in_either_order():
    assert benches.skew_pct(50e-12, 40e-12) == pytest.approx(20.0)
    assert benches.skew_pct(40e-12, 50e-12) == pytest.approx(20.0)
    for first, second in ((-1e-12, 0.0), (5e-12, -1e-12), (-1e-12, 5e-12)):
        with pytest.raises(margins.BenchError):
            benches.skew_pct(first, second)


def test_skew_edges_refuse_a_node_that_never_falls():
    times, pin, node_n, _ = skew_waves(1.3, 11.1)
    probes = ["in", "xn", "x"]
    with pytest.raises(margins.BenchError, match="never crosses"):
        benches.skew_edges(times, dict(zip(probes, (pin, node_n, [5.0] * len(times)))), 5.0, probes)


@pytest.mark.parametrize("text", [None, "time v(a)\n0 0\n"])
def test_skew_figures_need_the_wave_file(tmp_path, text):
    d2s = catalogue.get("d2s_1")
    if text is not None:
        (tmp_path / benches.skew_file(d2s)).write_text(text)
    with pytest.raises(margins.BenchError):
        benches.skew_figures(tmp_path, 5.0, [d2s])


def test_skew_figures_agree_with_ngspice_measures(tmp_path):
    # second measurement: ngspice's own meas on the same transient
    corner = spice.corner("tt_025C_5v00")
    d2s = catalogue.get("d2s_1")
    deck = benches.with_models(benches.skew_deck([d2s]), corner, extracted_netlists([d2s]))
    a, x_n, x = benches.skew_probes(d2s)
    measures = [f"meas tran up when {a}=2.5 rise=1", f"meas tran down when {a}=2.5 fall=1",
                f"meas tran xnf when {x_n}=2.5 fall=1", f"meas tran xf when {x}=2.5 fall=1",
                'echo "$&up $&down $&xnf $&xf" > meas.txt']
    deck = deck.replace("destroy all", "\n".join(measures + ["destroy all"]))
    job = spice.Job("skew", tmp_path, deck, (benches.skew_file(d2s), "meas.txt"))
    spice.run(job)
    up, down, xnf, xf = (float(word) for word in (tmp_path / "meas.txt").read_text().split())
    figures, _ = benches.skew_figures(tmp_path, corner.vdd, [d2s])
    found = {name.strip(): float(value) for name, value in (line.split("=") for line in figures)}
    assert found["d2s_1_xn_fall_ps"] == pytest.approx((xnf - up) * 1e12, abs=0.5)
    assert found["d2s_1_x_fall_ps"] == pytest.approx((xf - down) * 1e12, abs=0.5)
