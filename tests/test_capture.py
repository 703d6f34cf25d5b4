# ----------------------------------------------------------------------------
# test_capture.py    Capture bench of the flip-flop
# ----------------------------------------------------------------------------

import os
import subprocess
import sys
import tomllib

import numpy
import pytest

from conftest import ROOT
from uxel_sizer import benches, catalogue, characterise, margins, sequential, spice
from uxel_sizer.margins import BenchError

VDD = 5.0
PREFIX = "dff_1"
NETLIST = ROOT / "build" / "extracted" / "uxel5v__dff_1.spice"


def limit(figure, bound):
    """A bound of one specification row, from the locked limits or the own rows."""
    for name in ("uxel5v.limits.toml", "uxel5v.toml"):
        for row in tomllib.loads((ROOT / "signoff" / name).read_text()).get("spec", []):
            if row["figure"] in (f"capture.{figure}", f"late.{figure}"):
                return row[bound]
    raise KeyError(figure)


def value_of(figures, name):
    return benches.figure_values(figures)[name]


# ----------------------------------------------------------------------------
# Files as the deck writes them
# ----------------------------------------------------------------------------

def write_swing(folder, voh=VDD, vol=0.0):
    """Swing waves whose rails sit at voh and vol at every reading."""
    names = [f"v({benches.capture_node(PREFIX, 'swing', port)})" for port in ("Q", "Q_N")]
    rows = [(0.0, vol, voh)]
    for at, stored, _ in benches.swing_times().reads:
        rows.append((at * 1e-9, *((voh, vol) if stored else (vol, voh))))
    write_waves(folder / benches.capture_files(PREFIX)["swing"], names, rows)


def write_droop(folder, dip=0.0, vdd=VDD):
    """Droop waves with a dip of the high rail in the middle of the first window."""
    names = [f"v({benches.capture_node(PREFIX, 'droop', port)})" for port in ("CLK", "Q", "Q_N")]
    rows = [(0.0, 0.0, vdd, 0.0)]
    for start, stop, stored in benches.droop_times().windows:
        high = (vdd, 0.0) if stored else (0.0, vdd)
        middle = [*high]
        if stored:
            middle[0] -= dip
        rows += [(start * 1e-9, vdd, *high), ((start + stop) / 2 * 1e-9, 0.0, *middle), (stop * 1e-9, 0.0, *high)]
    write_waves(folder / benches.capture_files(PREFIX)["droop"], names, rows)


def write_waves(path, names, rows):
    lines = [" ".join(["time", *names])] + [" ".join(f"{value:.9e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


def write_late(folder, delays=None, vdd=VDD, captured=True, old_state=True):
    """Late waves: every copy's Q and Q_N cross halfway delays[(value, offset, port)] s after CLK does.

    Copies not named in delays take 500 ps. Each output ramps over 100 ps.
    """
    delays = delays or {}
    times = benches.late_times()
    ramp = characterise.ramp_ns(benches.LATE_SLEW_NS) * 1e-9
    grid = numpy.arange(0.0, (times.stop + benches.CAPTURE_STEP_NS) * 1e-9, 5e-12)
    middle = times.middle * 1e-9
    names, columns = [], []
    for copy in times.copies:
        names += benches.late_probes(PREFIX, copy)
        columns.append(numpy.interp(grid, [0, middle - ramp / 2, middle + ramp / 2], [0, 0, vdd]))
        for port in ("Q", "Q_N"):
            new = copy.value if port == "Q" else 1 - copy.value
            old = 1 - new if old_state else new
            if not captured:
                new = old
            crossing = middle + delays.get((copy.value, copy.offset, port), 500e-12)
            columns.append(numpy.interp(grid, [0, crossing - 50e-12, crossing + 50e-12],
                                        [old * vdd, old * vdd, new * vdd]))
    write_waves(folder / benches.capture_files(PREFIX)["late"], names, zip(grid, *columns))


def write_levels(folder, rows):
    """rows: (key, held, captured, level, below)."""
    path = folder / benches.capture_files(PREFIX)["margin"]
    path.write_text("".join(" ".join(str(word) for word in row) + "\n" for row in rows))


def write_all(folder, vdd=VDD):
    write_swing(folder, voh=vdd)
    write_droop(folder, vdd=vdd)
    q1, q0 = benches.capture_keys(PREFIX)
    write_levels(folder, [(q1, 1, 1, 2.8, 2.795), (q0, 1, 1, 2.8, 2.795)])
    write_late(folder, vdd=vdd)


# ----------------------------------------------------------------------------
# Limits just met and just missed
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("vol, met", [(0.249, True), (0.251, False)])
def test_swing_at_its_limit(tmp_path, vol, met):
    # (5.0 - 0.249) / 5.0 is 95.02 percent, (5.0 - 0.251) / 5.0 is 94.98
    write_swing(tmp_path, VDD, vol)
    figures, _ = benches.capture_figures(tmp_path, VDD, cases=("swing",))
    swing = value_of(figures, "dff_1_swing_pct")
    assert swing == pytest.approx(100 * (VDD - vol) / VDD, abs=1e-3)
    assert (swing >= limit("dff_1_swing_pct", "min")) == met


@pytest.mark.parametrize("level, met", [(3.599, True), (3.601, False)])
def test_margin_at_its_limit(tmp_path, level, met):
    # (4.5 - 3.599) / 4.5 is 20.02 percent, (4.5 - 3.601) / 4.5 is 19.98
    q1, q0 = benches.capture_keys(PREFIX)
    write_levels(tmp_path, [(q1, 1, 1, level, level - 0.004), (q0, 1, 1, 2.0, 1.996)])
    figures, _ = benches.capture_figures(tmp_path, 4.5, cases=("margin",))
    margin = value_of(figures, "dff_1_margin_pct")
    assert margin == pytest.approx(100 * (4.5 - level) / 4.5, abs=1e-3)
    assert (margin >= limit("dff_1_margin_pct", "min")) == met


@pytest.mark.parametrize("dip, met", [(0.499, True), (0.501, False)])
def test_droop_at_its_limit(tmp_path, dip, met):
    # 0.499 V of 5.0 V is 9.98 percent, 0.501 V is 10.02
    write_droop(tmp_path, dip)
    figures, details = benches.capture_figures(tmp_path, VDD, cases=("droop",))
    droop = value_of(figures, "dff_1_droop_pct")
    assert droop == pytest.approx(100 * dip / VDD, abs=1e-3)
    assert (droop <= limit("dff_1_droop_pct", "max")) == met
    assert details[-1].endswith("1 stored, Q")


@pytest.mark.parametrize("delay, met", [(549.9e-12, True), (550.1e-12, False)])
def test_late_push_at_its_limit(tmp_path, delay, met):
    # 549.9 ps over a settled 500 ps is 9.98 percent, 550.1 ps is 10.02
    write_late(tmp_path, {(0, 0.3, "Q_N"): delay})
    figures, details = benches.capture_figures(tmp_path, VDD, cases=("late",))
    push = value_of(figures, "dff_1_late_push_pct")
    assert push == pytest.approx(100 * (delay - 500e-12) / 500e-12, abs=1e-2)
    assert (push <= limit("dff_1_late_push_pct", "max")) == met
    assert details[-1].endswith("holds 0, D leaves at +0.3 ns, Q_N")


def test_droop_counts_a_rise_above_the_rail():
    times = [0.0, 1.0, 2.0, 3.0]
    assert benches._departure(times, [VDD, VDD + 0.2, VDD - 0.1, VDD], VDD, 0.5, 2.5) == pytest.approx(0.2)


# ----------------------------------------------------------------------------
# Worst direction and no capture
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("worse", [0, 1])
def test_margin_takes_the_worse_direction_in_either_order(tmp_path, worse):
    keys = benches.capture_keys(PREFIX)
    levels = [2.0, 2.0]
    levels[worse] = 3.0
    write_levels(tmp_path, [(key, 1, 1, level, level - 0.004) for key, level in zip(keys, levels)])
    figures, details = benches.capture_figures(tmp_path, 4.5, cases=("margin",))
    assert figures == [f"dff_1_margin_pct = {100 * 1.5 / 4.5:.3f}"]
    assert details[-1].endswith(benches.describe_capture(keys[worse]))


@pytest.mark.parametrize("never", [0, 1])
def test_a_direction_that_never_captures_gives_minus_100(tmp_path, never):
    keys = benches.capture_keys(PREFIX)
    write_levels(tmp_path, [(key, 1, 0 if index == never else 1, 2.0, 1.996) for index, key in enumerate(keys)])
    figures, details = benches.capture_figures(tmp_path, 4.5, cases=("margin",))
    assert figures == ["dff_1_margin_pct = -100.000"]
    assert any("no capture" in line for line in details)


@pytest.mark.parametrize("captured", [0, 1])
def test_a_state_that_did_not_hold_gives_minus_100(tmp_path, captured):
    q1, q0 = benches.capture_keys(PREFIX)
    write_levels(tmp_path, [(q1, 0, captured, 2.8, 2.795), (q0, 1, 1, 2.8, 2.795)])
    figures, details = benches.capture_figures(tmp_path, VDD, cases=("margin",))
    assert figures == ["dff_1_margin_pct = -100.000"]
    assert any("did not keep the state of the first edge" in line for line in details)


@pytest.mark.parametrize("worse", [0, 1])
def test_late_push_takes_the_worse_copy_in_either_order(tmp_path, worse):
    pushed = [(0, 0.2, "Q"), (1, 0.5, "Q_N")]
    delays = {key: 520e-12 for key in pushed}
    delays[pushed[worse]] = 560e-12
    write_late(tmp_path, delays)
    figures, details = benches.capture_figures(tmp_path, VDD, cases=("late",))
    assert figures == ["dff_1_late_push_pct = 12.000"]
    value, offset, port = pushed[worse]
    assert details[-1].endswith(f"holds {value}, D leaves at +{offset:g} ns, {port}")


def test_late_push_is_a_share_of_each_value_own_settled_delay(tmp_path):
    delays = {(1, offset, "Q"): 400e-12 for offset in (*benches.LATE_OFFSETS_NS, benches.LATE_SETTLED_NS)}
    delays.update({(1, 0.1, "Q"): 440e-12, (0, 0.1, "Q"): 540e-12})
    write_late(tmp_path, delays)
    figures, _ = benches.capture_figures(tmp_path, VDD, cases=("late",))
    assert figures == ["dff_1_late_push_pct = 10.000"]


def test_a_late_copy_that_does_not_capture_counts_as_100(tmp_path):
    write_late(tmp_path)
    path = tmp_path / benches.capture_files(PREFIX)["late"]
    lines = path.read_text().splitlines()
    names = lines[0].split()
    column = names.index(benches.late_probes(PREFIX, benches.late_times().copies[2])[1])
    rows = [line.split() for line in lines[1:]]
    for row in rows:
        row[column] = f"{VDD:.9e}"
    path.write_text("\n".join([lines[0]] + [" ".join(row) for row in rows]) + "\n")
    figures, details = benches.capture_figures(tmp_path, VDD, cases=("late",))
    assert figures == ["dff_1_late_push_pct = 100.000"]
    assert any("does not capture" in line for line in details)


def test_a_late_settled_copy_that_does_not_capture_fails(tmp_path):
    write_late(tmp_path, captured=False)
    with pytest.raises(BenchError, match="settled copy"):
        benches.capture_figures(tmp_path, VDD, cases=("late",))


def test_a_late_copy_in_the_wrong_state_before_the_edge_fails(tmp_path):
    write_late(tmp_path, old_state=False)
    with pytest.raises(BenchError, match="before the edge"):
        benches.capture_figures(tmp_path, VDD, cases=("late",))


def test_late_data_leaves_at_each_offset_after_the_clock_edge():
    times = benches.late_times()
    ramp = characterise.ramp_ns(benches.LATE_SLEW_NS)
    at, level = zip(*times.clock)
    assert numpy.interp(times.middle, at, level) == pytest.approx(0.5, abs=1e-3)
    assert times.middle - times.edge == pytest.approx(ramp / 2, abs=1e-4)
    assert len(times.copies) == 2 * (len(benches.LATE_OFFSETS_NS) + 1)
    for copy in times.copies:
        moments, levels = zip(*copy.data)
        assert numpy.interp(times.edge, moments, levels) == copy.value
        assert numpy.interp(times.middle + copy.offset, moments, levels) == pytest.approx(0.5, abs=1e-3)
        assert levels[-1] == 1 - copy.value
    assert times.stop > times.middle + benches.LATE_SETTLED_NS + ramp


def test_swing_reads_the_worst_high_and_low_rails(tmp_path):
    write_swing(tmp_path, 4.9, 0.05)
    figures, details = benches.capture_figures(tmp_path, VDD, cases=("swing",))
    assert figures == [f"dff_1_swing_pct = {100 * 4.85 / VDD:.3f}"]
    assert sum("swing, " in line for line in details) == len(benches.swing_times().reads)


# ----------------------------------------------------------------------------
# Broken files
# ----------------------------------------------------------------------------

GARBLED = {"swing": "1.0e-9 4.9 abc", "droop": "1.0e-9 0.0 4.9", "margin": "dff_1_q1 1 1 2,8 2.79",
           "late": "1.0e-9 0.0 4.9"}


@pytest.mark.parametrize("case", benches.CAPTURE_CASES)
@pytest.mark.parametrize("fault", ["missing", "empty", "garbled"])
def test_a_broken_file_fails_with_its_name(tmp_path, case, fault):
    write_all(tmp_path)
    path = tmp_path / benches.capture_files(PREFIX)[case]
    if fault == "missing":
        path.unlink()
    elif fault == "empty":
        path.write_text("")
    else:
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:2] + [GARBLED[case]] + lines[2:]) + "\n")
    with pytest.raises(BenchError, match=path.name):
        benches.capture_figures(tmp_path, VDD)


def test_the_levels_need_both_directions(tmp_path):
    q1, _ = benches.capture_keys(PREFIX)
    write_levels(tmp_path, [(q1, 1, 1, 2.8, 2.795)])
    with pytest.raises(BenchError, match="missing"):
        benches.capture_figures(tmp_path, VDD, cases=("margin",))


def post(folder, vdd, bench="capture"):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "post.py"), bench], env=environment,
                          capture_output=True, text=True)


@pytest.mark.parametrize("bench, figures", [
    ("capture", ["dff_1_swing_pct", "dff_1_margin_pct", "dff_1_droop_pct"]),
    ("late", ["dff_1_late_push_pct"]),
])
def test_post_script_prints_the_figures_of_each_deck(tmp_path, bench, figures):
    write_all(tmp_path)
    done = post(tmp_path, VDD, bench)
    assert done.returncode == 0, done.stderr
    names = [line.split("=")[0].strip() for line in done.stdout.splitlines() if not line.startswith("#")]
    assert names == figures


@pytest.mark.parametrize("bench", ["capture", "late"])
def test_post_script_fails_on_an_empty_run_folder(tmp_path, bench):
    done = post(tmp_path, VDD, bench)
    assert done.returncode == 2 and "error: no ngspice output" in done.stderr
    assert "_pct" not in done.stdout


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_body_names_everything_from_its_prefix():
    netlist, control = benches.capture_body("uxel5v__dff_1_p048", "cand")
    for line in netlist:
        if not line.startswith("*"):
            assert line.split()[0][1:].startswith("cand_"), line
            assert line.split()[1].startswith("cand_") or line.split()[1] == "vdd", line
    instances = [line for line in netlist if line.startswith("x")]
    assert len(instances) == 4 + len(benches.late_times().copies)
    assert all(line.endswith(" uxel5v__dff_1_p048") for line in instances)
    assert "dff_1" not in "\n".join(netlist + control).replace("uxel5v__dff_1_p048", "")
    for name in benches.capture_files("cand").values():
        assert name.startswith("capture_cand_") and any(f" {name}" in line for line in control)


def test_each_deck_holds_its_own_cases():
    late = benches.late_deck()
    capture = benches.capture_deck()
    assert sum(line.startswith("x") for line in late.splitlines()) == len(benches.late_times().copies)
    assert sum(line.startswith("x") for line in capture.splitlines()) == 4
    assert benches.capture_files(PREFIX)["late"] in late and benches.capture_files(PREFIX)["late"] not in capture
    assert sorted(benches.CAPTURE_DECK + benches.LATE_DECK) == sorted(benches.CAPTURE_CASES)


def test_body_holds_only_the_cases_asked_for():
    netlist, control = benches.capture_body("uxel5v__dff_1", PREFIX, ("margin",))
    assert [line.split()[0] for line in netlist if line.startswith("x")] == ["xdff_1_q1", "xdff_1_q0"]
    assert not [line for line in control if line.startswith("wrdata")]
    with pytest.raises(ValueError, match="capture cases"):
        benches.capture_body("uxel5v__dff_1", PREFIX, ("hold",))


def test_droop_fall_takes_the_slowest_grid_slew():
    ramp = characterise.ramp_ns(characterise.SLEWS_NS[-1])
    clock = benches.droop_times().clock
    for start, _, _ in benches.droop_times().windows:
        index = clock.index((start, 1))
        assert clock[index + 1][1] == 0
        assert clock[index + 1][0] - start == pytest.approx(ramp, abs=1e-3)


def test_margin_data_moves_while_clock_is_low():
    times = benches.margin_times()
    at, level = zip(*times.clock)
    assert any(high and moment < times.move for moment, high in times.clock)
    for moment in (times.move, times.move + benches.EDGE_NS, times.edge):
        assert numpy.interp(moment, at, level) == 0, moment
    assert times.edge - times.move >= benches.CAPTURE_PHASE_NS
    assert times.stop - times.edge == pytest.approx(benches.FLIP_WINDOW_NS)


# ----------------------------------------------------------------------------
# Second simulation
# ----------------------------------------------------------------------------
# The search at fs, where the margin is least on the schematic, is repeated as
# two plain transients: at the level that it reports, both directions capture,
# and one search step below it neither does.

def read_trial(path, keys):
    found = {}
    for line in path.read_text().splitlines():
        key, held, captured = line.split()
        found[key] = (held, captured)
    assert sorted(found) == sorted(keys), path
    return found


def test_reported_level_is_confirmed_by_two_transients(tmp_path):
    assert NETLIST.is_file(), f"no extracted netlist {NETLIST}: run make library first"
    corner = spice.corner("fs_025C_4v50")
    entry = catalogue.get("dff_1")
    keys = benches.capture_keys(PREFIX)
    margin_file = benches.capture_files(PREFIX, ("margin",))["margin"]
    search = spice.Job("capture search", tmp_path / "search",
                       benches.with_models(benches.capture_deck(entry), corner, [NETLIST]),
                       tuple(benches.capture_files(PREFIX, benches.CAPTURE_DECK).values()))
    spice.run(search)
    levels = margins.read_capture_levels(search.folder / margin_file, keys)
    step = corner.vdd / 2 ** benches.SEARCH_STEPS
    for level in levels:
        assert level.held and level.captured, level
        assert level.level - level.below == pytest.approx(step, abs=1e-5), level

    trials = ({level.key: level.level for level in levels}, {level.key: level.level - step for level in levels})
    files = (benches.capture_trial_file(0), benches.capture_trial_file(1))
    trial = spice.Job("capture trial", tmp_path / "trial",
                      benches.with_models(benches.capture_trial_deck(entry, trials), corner, [NETLIST]), files)
    spice.run(trial)
    assert read_trial(trial.folder / files[0], keys) == {key: ("1", "1") for key in keys}
    assert read_trial(trial.folder / files[1], keys) == {key: ("1", "0") for key in keys}


# The late case at tt is repeated by the characteriser's own hold trials,
# which start from nodesets instead of a first capture: D leaving 0 and 1 at
# +0.3 ns and at the settled 3 ns after the edge.

def test_late_delays_are_confirmed_by_the_characteriser(tmp_path):
    assert NETLIST.is_file(), f"no extracted netlist {NETLIST}: run make library first"
    corner = spice.corner("tt_025C_5v00")
    entry = catalogue.get("dff_1")
    deck = benches.with_models(benches.late_deck(entry), corner, [NETLIST])
    bench = spice.Job("late bench", tmp_path / "bench", deck,
                      tuple(benches.capture_files(PREFIX, benches.LATE_DECK).values()))
    spice.run(bench)
    times = benches.late_times()
    waves = benches.read_waves(bench.folder / benches.capture_files(PREFIX)["late"],
                               [probe for copy in times.copies for probe in benches.late_probes(PREFIX, copy)])
    copies = {(copy.value, copy.offset): copy for copy in times.copies}

    found = {}
    driver = sequential.Driver(corner, tmp_path / "trials")
    slew = benches.LATE_SLEW_NS

    def trials(session):
        session.command("set wr_singlescale", "set wr_vecnames")
        for value in (0, 1):
            for offset in (0.3, benches.LATE_SETTLED_NS):
                case = sequential.hold_case(value, slew, slew, offset, -1.0, benches.LATE_SETTLED_NS)
                found[(value, offset)] = driver.outcome(session, case)

    spice.run(spice.Job("late trials", tmp_path / "trials", sequential.deck(entry.name, corner, NETLIST),
                        drive=trials))
    for key, outcome in found.items():
        copy = copies[key]
        delays = benches.late_delays(waves, benches.late_probes(PREFIX, copy), copy, times, corner.vdd)
        for port in sequential.OUTPUTS:
            assert delays[port] == pytest.approx(outcome[port]["delay"], abs=3e-12), (key, port)
