# ----------------------------------------------------------------------------
# candidate.py    Drawing, extraction and measurement of sizing candidates
# ----------------------------------------------------------------------------
"""Every sizing candidate is a cell of its own name, drawn by the generator,
extracted by `signoff extract` and measured in one ngspice session a corner:

| Corner        | Benches in the session                                   |
|---------------|----------------------------------------------------------|
| tt_025C_5v00  | skew transient (single-output cells), delay transients   |
| fs_025C_4v50  | dc sweeps, flip searches                                 |
| sf_025C_4v50  | dc sweeps, flip searches                                 |

A single-output cell that is feasible on these figures then gets one more
session at each corner of the skew bench but tt, which runs the skew bench's
own deck. A session loads the models once. Its dc sweeps and its flip
searches each use one copy of the cell whose logical inputs are driven by one
source a pin (the complement rail follows as vdd minus the true rail), so the
sources are set anew for each case instead of holding one copy of the cell a
case in the circuit. The flip search of every path halves its interval
SEARCH_STEPS times from a full-level run, as the flip bench does, each path
in transients of its own.
"""

import itertools
import os
import shutil
import subprocess
import time
from collections import defaultdict
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from . import benches, characterise, layout, lef, measure, spice, template, variants
from .characterise import CellView, Run, side_states

DELAY_CORNER = "tt_025C_5v00"
MARGIN_CORNERS = ("fs_025C_4v50", "sf_025C_4v50")
SKEW_CORNERS = ("tt_025C_5v00", "ss_125C_4v50", "ff_n40C_5v50", "sf_025C_4v50", "fs_025C_4v50")
SLEW_NS = 0.5
LOAD_FF = 10.0
CONFIG = "uxel5v_sizing.toml"


class CandidateError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Drawing and extraction
# ----------------------------------------------------------------------------

def _draw(candidate, folder):
    """(message, fingers, sites) of one candidate; views written where it draws."""
    entry = candidate.sized()
    try:
        devices = entry.topology().devices
        built = layout.build(entry)
        layout.write_views(entry, built, folder)
    except (ValueError, RuntimeError) as error:
        return str(error).splitlines()[0], "", 0
    counts = defaultdict(int)
    for device in devices:
        counts[device.role] += 1
    fingers = f"t{counts['true']} c{counts['complement']} p{counts['load'] // 2}"
    return "", fingers, round(built.width / template.TEMPLATE.site_width)


def _folders(folder):
    folder = Path(folder)
    for sub in ("gds", "cells", "lef"):
        (folder / sub).mkdir(parents=True, exist_ok=True)
    return folder


def draw(found, folder, workers):
    folder = _folders(folder)
    with ProcessPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(_draw, found, itertools.repeat(folder)))
    for candidate, (message, fingers, sites) in zip(found, results):
        candidate.message, candidate.fingers, candidate.sites = message, fingers, sites
        candidate.entry = None if message else candidate.sized()


def extract(found, folder):
    """signoff extract on the drawable candidates, from the sweep's own folder."""
    folder = Path(folder)
    drawable = [candidate for candidate in found if candidate.drawable]
    if not drawable:
        return
    (folder / "lef" / f"{template.TEMPLATE.site_name}_site.lef").write_text(lef.site())
    cells = [candidate.entry.name for candidate in drawable]
    (folder / CONFIG).write_text(variants.config("", cells, writer="uxel_sizer.candidate",
                                                 source="the candidate grid"))
    done = subprocess.run(["signoff", "extract", CONFIG, "-j", str(spice.workers())], cwd=folder,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / "extract.log").write_text(done.stdout)
    missing = [cell for cell in cells if not netlist(folder, cell).is_file()]
    if done.returncode != 0 or missing:
        raise CandidateError(f"signoff extract failed in {folder} (exit {done.returncode}, "
                             f"{len(missing)} netlists missing; log {folder / 'extract.log'})")


def netlist(folder, cell):
    return Path(folder) / "build" / "extracted" / f"{cell}.spice"


# ----------------------------------------------------------------------------
# tt session: skew and delay
# ----------------------------------------------------------------------------

def _runs(view):
    runs = []
    for pin in view.inputs:
        for state in side_states(view, pin):
            runs.append(Run(len(runs), pin, tuple(sorted(state.items())), SLEW_NS, LOAD_FF))
    return runs


def delay_deck(entry, corner, path):
    """Delay and energy transients of one candidate, after the skew transient of a single-output cell.

    The skew copy's input stays at 0 until its own run. The skew transient
    runs with the simulator's defaults, as the skew bench does; each delay
    transient sets the characteriser's options after its reset, which gives
    the same waves as a deck that holds them as .option.
    Returns (deck, watched vectors, output files, part labels).
    """
    view = CellView.of(entry)
    lines = [f"* sizing benches of {entry.name} at {corner.name}", *spice.model_lines(corner),
             f".include {Path(path).resolve()}", ".csparam supply={vdd}",
             f".param t1={characterise.START_NS}n ramp=1n half=10n cl={LOAD_FF:g}f",
             *[f".param s_{name.lower()}=0 e_{name.lower()}=0" for name in view.inputs],
             "vvss vss 0 0", "vvdd vdd 0 {vdd}", "vdut dut_vdd 0 {vdd}"]
    lines += characterise.input_sources(view)
    nets = [{"VDD": "dut_vdd", "VSS": "vss"}.get(port, characterise._node(port)) for port in view.ports]
    lines.append(f"xdut {' '.join(nets)} {view.name}")
    lines += [f"c{characterise._node(port)} {characterise._node(port)} 0 {{cl}}" for port in view.outputs]
    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    outputs, parts = [], ["load"]
    if "Y_N" not in view.outputs:
        lines += _skew_copy(view)
        control += [f"alter @vskew_a[pwl] = [ {_skew_wave('$&supply')} ]",
                    f"tran {benches.SKEW_STEP_NS:g}n {benches.STEP_AT_NS + 2 * benches.SKEW_HALF_NS:g}n",
                    f"wrdata {SKEW_FILE} v(skew_a) v(xskew.x_n) v(xskew.x)", "destroy all"]
        outputs.append(SKEW_FILE)
        parts.append("skew transient")
    watched = [f"v({port.lower()})" for port in view.input_ports()]
    watched += [f"v({characterise._node(port)})" for port in view.outputs] + ["i(vdut)"]
    for run in _runs(view):
        for line in characterise.run_lines(view, run, " ".join(watched)):
            control.append(line)
            if line == "reset":
                control.append(f"option {characterise.OPTIONS}")
        outputs.append(run.file)
        parts.append("delay transient")
    control += ["quit", ".endc"]
    return "\n".join(lines + control + [".end", ""]), watched, tuple(outputs), parts


SKEW_FILE = "skew.txt"


def _skew_wave(high):
    """Points of the skew bench's input: up at STEP_AT_NS, down one half period later."""
    start, end = f"{benches.STEP_AT_NS:g}n", f"{benches.STEP_AT_NS + benches.EDGE_NS:g}n"
    back = f"{benches.STEP_AT_NS + benches.SKEW_HALF_NS:g}n"
    back_end = f"{benches.STEP_AT_NS + benches.SKEW_HALF_NS + benches.EDGE_NS:g}n"
    return f"0 0 {start} 0 {end} {high} {back} {high} {back_end} 0"


def _skew_copy(view):
    """The skew bench's copy of a single-output cell, its input held at 0 until its run."""
    name = view.inputs[0]
    nets = {name: "skew_a", name + "_N": "skew_an", "Y": "skew_y", "VDD": "vdd", "VSS": "vss"}
    return [f"vskew_a skew_a 0 pwl({_skew_wave(0)})", "eskew_an skew_an 0 vdd skew_a 1",
            f"xskew {' '.join(nets[port] for port in view.ports)} {view.name}",
            f"cskew_y skew_y 0 {benches.SKEW_LOAD}"]


def delay_energy(view, run, columns, vdd):
    """(worst delay in s, supply energy of the full cycle in J) of one run."""
    waves = {"time": columns["time"]}
    for port in view.input_ports():
        waves[f"v({port.lower()})"] = columns[f"v({port.lower()})"]
        waves[f"i(v{port.lower()})"] = np.zeros(len(columns["time"]))
    for port in view.outputs:
        waves[f"v({port.lower()})"] = columns[f"v({characterise._node(port)})"]
    waves["i(vvdd)"] = columns["i(vdut)"]
    events = characterise.measure_run(view, run, waves, vdd, defaultdict(float))
    delay = max(result["delay"] for event in events for result in event["outputs"].values())
    start = characterise.START_NS * 1e-9
    stop = min(start + 2 * run.half_ns * 1e-9, columns["time"][-1])
    energy = -vdd * measure.integral(columns["time"], columns["i(vdut)"], start, stop)
    return delay, energy


def skew(folder, vdd):
    """Skew in percent of the skew transient, as the skew bench measures it."""
    x_n, x = benches.read_skew(Path(folder) / SKEW_FILE, ["v(skew_a)", "v(xskew.x_n)", "v(xskew.x)"], vdd)
    return benches.skew_pct(x_n, x)


# ----------------------------------------------------------------------------
# fs and sf sessions: dc sweeps and flip searches
# ----------------------------------------------------------------------------

def margin_deck(entry, corner, path):
    """dc sweeps of every case, then the flip search of every path, on one copy of one candidate.

    The sources are set for each case by alter, so the circuit is read once.
    The copy, its nodes and the dc sweep files are named as in the dc bench,
    so that benches.dc_figures and benches.flip_figures read them.
    Each output rail has the dc bench's 1 MOhm pull-up as a conductance that
    is set to 0 for the flip runs, where the flip bench has none.
    Returns (deck, output files, part labels).
    """
    view = CellView.of(entry)
    flips = benches.flip_cases(entry)
    prefix = entry.short
    lines = [f"* sizing benches of {entry.name} at {corner.name}", *spice.model_lines(corner),
             f".include {Path(path).resolve()}", ".csparam supply={vdd}", "vsupply vdd 0 {vdd}",
             "vground vss 0 0"]
    lines += benches.copy_lines(view, prefix, lambda name: f"pwl({_step(0, 0)})")
    rails = [benches.copy_output(prefix, port) for port in view.outputs]
    lines += [f"g{rail} vdd {rail} vdd {rail} {1 / benches.PULL_UP_OHM:g}" for rail in rails]

    control = [".control", "set wr_singlescale", "set wr_vecnames"]
    outputs, parts = [], ["load"]
    probes = " ".join(f"v({rail})" for rail in rails)
    for case in benches.dc_cases(entry):
        control.append(f"* {case.describe()}")
        control += [_set(prefix, name, *[benches.supply_level(level)] * 2) for name, level in case.state]
        swept = f"v{benches.copy_node(prefix, case.pin)}"
        files = benches.sweep_files(case)
        for direction, sweep in (("up", f"0 $&supply {benches.STEP_V}"), ("down", f"$&supply 0 -{benches.STEP_V}")):
            control += [f"dc {swept} {sweep}", f"wrdata {files[direction]} {probes}"]
            outputs.append(files[direction])
            parts.append("dc sweep")
        control.append("destroy all")

    transient = f"tran {benches.TRAN_STEP_NS:g}n {benches.STEP_AT_NS + benches.FLIP_WINDOW_NS:g}n"
    control += [f"alter g{rail} gain = 0" for rail in rails]
    control += ["setplot const", "let half = supply / 2"]
    control += [f"let lo_{case.key} = 0" for case in flips]
    control += [f"let hi_{case.key} = supply" for case in flips]
    for case in flips:
        control += _flip_run(view, prefix, case, "supply", f"full_{case.key}", transient)
    parts += ["flip full level"] * len(flips)
    control += [f"repeat {benches.SEARCH_STEPS}"]
    for case in flips:
        control += [f"  let mid_{case.key} = (lo_{case.key} + hi_{case.key}) / 2"]
        control += ["  " + line for line in _flip_run(view, prefix, case, f"mid_{case.key}", f"ok_{case.key}", transient)]
        control += [f"  if $ok_{case.key} eq 1", f"    let hi_{case.key} = mid_{case.key}", "  else",
                    f"    let lo_{case.key} = mid_{case.key}", "  end"]
    control += ["end"]
    parts += ["flip search step"] * (len(flips) * benches.SEARCH_STEPS)
    for index, case in enumerate(flips):
        redirect = ">" if index == 0 else ">>"
        control.append(f'echo "{case.key} $full_{case.key} $&hi_{case.key} $&lo_{case.key}" '
                       f"{redirect} {benches.FLIP_FILE}")
    outputs.append(benches.FLIP_FILE)
    control += ["quit", ".endc"]
    return "\n".join(lines + [""] + control + [".end", ""]), tuple(outputs), parts


def _step(low, high):
    """Points of a source that holds low and steps to high as the flip bench's pins do."""
    start, end = f"{benches.STEP_AT_NS:g}n", f"{benches.STEP_AT_NS + benches.EDGE_NS:g}n"
    return f"0 {low} {start} {low} {end} {high}"


def _set(prefix, name, low, high):
    return f"alter @v{benches.copy_node(prefix, name)}[pwl] = [ {_step(low, high)} ]"


def _flip_run(view, prefix, case, level, flag, transient):
    """Control lines of one flip transient of case at the vector level; flag is 1 where both rails moved."""
    lines = ["setplot const", f"let fall_{case.key} = supply - {level}"]
    lines += [_set(prefix, name, *[benches.supply_level(side)] * 2) for name, side in case.state]
    if case.rising:
        lines.append(_set(prefix, case.pin, 0, f"$&{level}"))
    else:
        lines.append(_set(prefix, case.pin, "$&supply", f"$&fall_{case.key}"))
    lines.append(transient)
    test = benches._flipped_test(view, case, flag, lambda case, port: benches.copy_output(prefix, port))
    return lines + test + ["setplot const", "destroy all"]


def margin_figures(folder, entry, vdd):
    """(least noise margin in percent, least flip margin in percent) of one margin session."""
    lines, _ = benches.dc_figures(folder, vdd, [entry])
    lines += benches.flip_figures(folder, vdd, [entry])[0]
    values = benches.figure_values(lines)
    return values[f"{entry.short}_nm_pct"], values[f"{entry.short}_margin_pct"]


# ----------------------------------------------------------------------------
# Skew sessions at the other corners
# ----------------------------------------------------------------------------

def skew_deck(entry, corner, path):
    """The skew bench's deck of one candidate, with the models of one corner."""
    return benches.with_models(benches.skew_deck([entry]), corner, [path])


def corner_skew(folder, entry, vdd):
    """Skew in percent of one skew session."""
    x_n, x = benches.read_skew(Path(folder) / benches.skew_file(entry), benches.skew_probes(entry), vdd)
    return benches.skew_pct(x_n, x)


def worst_skew(skews):
    """(skew in percent, corner) of the worst corner; the first corner in SKEW_CORNERS wins a tie."""
    missing = [name for name in SKEW_CORNERS if name not in skews]
    extra = sorted(set(skews) - set(SKEW_CORNERS))
    if missing or extra:
        raise CandidateError(f"skew figures lack {', '.join(missing) or 'no corner'} and have "
                             f"{', '.join(extra) or 'no corner'} besides")
    worst = None
    for name in SKEW_CORNERS:
        value = skews[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not np.isfinite(value):
            raise CandidateError(f"the skew at {name} is {value!r}, not a number")
        if worst is None or value > worst[0]:
            worst = (float(value), name)
    return worst


# ----------------------------------------------------------------------------
# Measurement of one candidate
# ----------------------------------------------------------------------------

def measure_one(candidate, folder, extracted, jobs=None, screen=None):
    """Figures of one drawable candidate; jobs, where given, receives (corner, job, part labels).

    Where screen(cell, figures) holds after the tt and margin sessions, a
    single-output cell is also measured at every other corner of the skew
    bench, and its worst skew and that corner are added to the figures.
    """
    folder = Path(folder)
    jobs = [] if jobs is None else jobs
    entry = candidate.entry
    view = CellView.of(entry)
    path = netlist(extracted, entry.name)
    figures = {}

    corner = spice.corner(DELAY_CORNER)
    deck, watched, outputs, parts = delay_deck(entry, corner, path)
    job = spice.run(spice.Job(f"sizing {corner.name} {entry.name}", folder / corner.name, deck, outputs))
    jobs.append((corner.name, job, parts))
    delay = energy = 0.0
    for run in _runs(view):
        columns = spice.read_columns(job.folder / run.file, ["time"] + watched)
        columns = {key: np.asarray(value) for key, value in columns.items()}
        run_delay, run_energy = delay_energy(view, run, columns, corner.vdd)
        delay, energy = max(delay, run_delay), max(energy, run_energy)
    figures["delay_ps"], figures["energy_fj"] = delay * 1e12, energy * 1e15
    if SKEW_FILE in outputs:
        figures["skew_pct"] = skew(job.folder, corner.vdd)

    for name in MARGIN_CORNERS:
        corner = spice.corner(name)
        deck, outputs, parts = margin_deck(entry, corner, path)
        job = spice.run(spice.Job(f"sizing {name} {entry.name}", folder / name, deck, outputs))
        jobs.append((name, job, parts))
        nm, flip = margin_figures(job.folder, entry, corner.vdd)
        figures["nm_pct"] = nm if "nm_pct" not in figures else min(figures["nm_pct"], nm)
        figures["flip_pct"] = flip if "flip_pct" not in figures else min(figures["flip_pct"], flip)

    if "skew_pct" not in figures or screen is None or not screen(candidate.cell, figures):
        return figures
    skews = {DELAY_CORNER: figures["skew_pct"]}
    for name in SKEW_CORNERS:
        if name == DELAY_CORNER:
            continue
        corner = spice.corner(name)
        job = spice.run(spice.Job(f"sizing skew {name} {entry.name}", folder / f"skew_{name}",
                                  skew_deck(entry, corner, path), (benches.skew_file(entry),)))
        jobs.append((name, job, ["load", "skew transient"]))
        skews[name] = corner_skew(job.folder, entry, corner.vdd)
    figures["skew_worst_pct"], figures["skew_corner"] = worst_skew(skews)
    return figures


def _measure(candidate, folder, extracted, screen):
    return measure_one(candidate, folder, extracted, screen=screen)


def sweep(found, folder, workers, progress=print, screen=None):
    """Draws, extracts and measures every candidate, one a worker; fills their figures."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    draw(found, folder, workers)
    drawable = [candidate for candidate in found if candidate.drawable]
    refused = len(found) - len(drawable)
    progress(f"drawn {len(drawable)} of {len(found)} candidates, refused so far {refused}")
    extract(found, folder)
    done = 0
    with ProcessPoolExecutor(max_workers=max(1, min(workers, len(drawable) or 1))) as pool:
        futures = {pool.submit(_measure, candidate, folder / "measure" / candidate.name, folder, screen): candidate
                   for candidate in drawable}
        for future in as_completed(futures):
            futures[future].figures = future.result()
            done += 1
            progress(f"measured {done} of {len(drawable)} drawn candidates, refused {refused}")
    return found


# ----------------------------------------------------------------------------
# Cost of one candidate
# ----------------------------------------------------------------------------
# Each part of one candidate runs alone in this process, one after another:
# the drawing, signoff extract, and the ngspice session of each corner. A
# session's core time is shared among its model load and its analyses in
# proportion to the wall times that its timing marks print.

COST_COLUMNS = ["cell", "candidate", "corner", "part", "count", "core_s"]


def _core_now():
    times = os.times()
    return times.user + times.system + times.children_user + times.children_system


def deck_costs(corner, job, labels):
    """[(corner, part, count, core s)] of one session, its parts in their first order."""
    if len(job.costs) != len(labels):
        raise CandidateError(f"{job.name}: {len(job.costs)} timing marks where the deck has {len(labels)} parts")
    wall = sum(seconds for _, seconds in job.costs)
    if wall <= 0:
        raise CandidateError(f"{job.name}: the timing marks add up to no time")
    parts = {}
    for (_, seconds), label in zip(job.costs, labels):
        count, share = parts.get(label, (0, 0.0))
        parts[label] = (count + 1, share + seconds / wall * job.core_seconds)
    return [(corner, label, count, core) for label, (count, core) in parts.items()]


def candidate_cost(candidate, folder, screen=None):
    """Rows of the cost of one candidate, drawn, extracted and measured alone."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    _folders(folder)
    rows = []
    start = time.process_time()
    candidate.message, candidate.fingers, candidate.sites = _draw(candidate, folder)
    rows.append(("-", "draw", 1, time.process_time() - start))
    if not candidate.drawable:
        raise CandidateError(f"{candidate.name} is refused: {candidate.message}")
    candidate.entry = candidate.sized()
    start = _core_now()
    extract([candidate], folder)
    rows.append(("-", "extract", 1, _core_now() - start))
    jobs = []
    start = time.process_time()
    candidate.figures = measure_one(candidate, folder / "measure", folder, jobs, screen)
    rows.append(("-", "read and measure", 1, time.process_time() - start))
    for corner, job, labels in jobs:
        rows += deck_costs(corner, job, labels)
    return [{"cell": candidate.cell, "candidate": candidate.name, "corner": corner, "part": part, "count": count,
             "core_s": core} for corner, part, count, core in rows]
