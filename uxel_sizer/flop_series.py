# ----------------------------------------------------------------------------
# flop_series.py    Latch sizing series of the flip-flop
# ----------------------------------------------------------------------------

import csv
import dataclasses
import itertools
import os
import shutil
import time
import tomllib
from collections import defaultdict
from concurrent.futures import ProcessPoolExecutor, as_completed
from pathlib import Path

import numpy as np

from . import (benches, candidate, catalogue, characterise, layout, margins, measure, sizing, spice, template,
               topology)
from .topology import Tree

CELL = "dff_1"
DELAY_CORNER = candidate.DELAY_CORNER
MARGIN_CORNERS = candidate.MARGIN_CORNERS
SLEW_NS = candidate.SLEW_NS
LOAD_FF = candidate.LOAD_FF
CAPTURE_PREFIX = "ff"
MARGIN_CASES = ("margin",)


class SeriesError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Series
# ----------------------------------------------------------------------------
# Master devices are drawn 3 w and slave devices 2 w. Every width of the grid
# keeps one finger of each device inside the NMOS band (0.85 um), so the grid
# points share one placement. Two narrow points one step below the grid's
# least master and slave widths show what narrower devices give. Each wide
# point draws one latch's stack as two copies, to show what a wider cell buys.

MASTER_GRID = (0.23, 0.25, 0.28)
SLAVE_GRID = (0.35, 0.42)
LOAD_GRID = (0.48, 0.64)
NARROW_POINTS = ((0.21, 0.42, 0.48, 0.48), (0.28, 0.32, 0.48, 0.48))
WIDE_POINTS = ((0.40, 0.42, 0.48, 0.48), (0.28, 0.60, 0.48, 0.48))


@dataclasses.dataclass
class Point:
    source: str               # grid, narrow or wide
    master: float             # master unit width
    slave: float              # slave unit width
    wp_master: float
    wp_slave: float
    entry: object = None
    message: str = ""
    fingers: str = ""
    sites: int = 0
    figures: dict = dataclasses.field(default_factory=dict)
    core_s: float = 0.0

    @property
    def name(self):
        widths = (self.master, self.slave, self.wp_master, self.wp_slave)
        return CELL + "_m{:03d}_s{:03d}_pm{:03d}_ps{:03d}".format(*(round(width * 100) for width in widths))

    @property
    def drawable(self):
        return not self.message

    def sized(self):
        entry = catalogue.get(CELL)
        sizes = dataclasses.replace(entry.sizes, master=Tree(self.master, entry.sizes.master.l),
                                    slave=Tree(self.slave, entry.sizes.slave.l),
                                    wp_master=self.wp_master, wp_slave=self.wp_slave)
        return dataclasses.replace(entry, name=f"{catalogue.LIBRARY}__{self.name}", sizes=sizes,
                                   nmos="", pmos="", sized_from="")


def points():
    """Every point of the series, in a fixed order."""
    found = [Point("grid", master, slave, wp_master, wp_slave) for master, wp_master, slave, wp_slave
             in itertools.product(MASTER_GRID, LOAD_GRID, SLAVE_GRID, LOAD_GRID)]
    found += [Point("narrow", *widths) for widths in NARROW_POINTS]
    found += [Point("wide", *widths) for widths in WIDE_POINTS]
    names = [point.name for point in found]
    if len(set(names)) != len(names):
        raise SeriesError("two points of the series share a name")
    return found


def from_row(row):
    return Point(row["source"], row["master_um"], row["slave_um"], row["wp_master_um"], row["wp_slave_um"])


# ----------------------------------------------------------------------------
# Clock bench
# ----------------------------------------------------------------------------
# CLK rises at 1, 21 and 41 ns and falls 10 ns after each rise. D rises in the
# middle of the low phase before the second rise and falls before the third,
# so the first rise sets Q to 0 from whatever state the operating point left,
# and the second and third capture 1 and 0. Each capture's energy is taken
# over the whole period from the CLK fall before it, D's move included.

FIRST_EDGE_NS = 1.0
PERIOD_NS = 20.0
STEP_NS = 0.02
WAVES = "clock.txt"
WATCHED = ["v(clk)", "v(d)", "v(d_n)", "v(q)", "v(q_n)", "i(vdut)"]
CAPTURES = ((1, 1), (0, 2))          # (value captured, index of its CLK rise)


def clock_rise(index):
    return FIRST_EDGE_NS + index * PERIOD_NS


def clock_fall(index):
    return clock_rise(index) + PERIOD_NS / 2


def stop_ns():
    return clock_fall(2) + 1.0


def _ramp(edges, ramp, start_high=False):
    """PWL points that toggle between 0 and vdd at each edge time, each a straight ramp."""
    high = start_high
    wave = [f"0 {'{vdd}' if high else 0}"]
    for edge in edges:
        wave.append(f"{edge:g}n {'{vdd}' if high else 0}")
        high = not high
        wave.append(f"{edge + ramp:.6g}n {'{vdd}' if high else 0}")
    return " ".join(wave)


def clock_deck(entry, corner, netlist, load_ff=LOAD_FF):
    """Deck of the clock bench on one netlist: (deck, output files)."""
    ramp = characterise.ramp_ns(SLEW_NS)
    clock = [edge for index in range(3) for edge in (clock_rise(index), clock_fall(index))]
    data = [clock_fall(0) + PERIOD_NS / 4, clock_fall(1) + PERIOD_NS / 4]
    ports = {"D": "d", "D_N": "d_n", "CLK": "clk", "Q": "q", "Q_N": "q_n", "VDD": "dut_vdd", "VSS": "vss"}
    lines = [f"* clock bench of {entry.name} at {corner.name}", *spice.model_lines(corner),
             f".include {Path(netlist).resolve()}",
             "vvss vss 0 0", "vdut dut_vdd 0 {vdd}",
             f"vclk clk 0 pwl({_ramp(clock, ramp)})",
             f"vd d 0 pwl({_ramp(data, ramp)})",
             f"vd_n d_n 0 pwl({_ramp(data, ramp, start_high=True)})",
             f"xdut {' '.join(ports[port] for port in topology.FLOP_PORTS)} {entry.name}",
             f"cq q 0 {load_ff:g}f", f"cq_n q_n 0 {load_ff:g}f",
             f".option {characterise.OPTIONS}",
             ".control", "set wr_singlescale", "set wr_vecnames",
             f"tran {STEP_NS:g}n {stop_ns():g}n 0 {STEP_NS:g}n",
             f"wrdata {WAVES} {' '.join(WATCHED)}",
             "quit", ".endc", ".end", ""]
    return "\n".join(lines), (WAVES,)


def clock_figures(columns, vdd):
    """{(captured, port): clk-to-Q in s} and {captured: supply energy of its period in J}."""
    t = np.asarray(columns["time"])
    half = vdd * characterise.OUTPUT_PCT / 100
    settled = vdd * characterise.SETTLED_PCT / 100
    before = clock_fall(0) + PERIOD_NS / 4 - 0.5
    for port, level in (("Q", 0), ("Q_N", 1)):
        found = measure.value_at(t, columns[f"v({port.lower()})"], before * 1e-9)
        if abs(found - vdd * level) > settled:
            raise measure.MeasureError(f"{port} stands at {found:.3f} V after the first CLK edge, "
                                       f"not at {vdd * level:g} V")

    delays, energies = {}, {}
    for captured, index in CAPTURES:
        start, stop = clock_rise(index) * 1e-9, clock_fall(index) * 1e-9
        edge = measure.crossing(t, columns["v(clk)"], half, True, start, stop)
        for port, level in (("Q", captured), ("Q_N", 1 - captured)):
            wave = columns[f"v({port.lower()})"]
            last = measure.value_at(t, wave, stop)
            if abs(last - vdd * level) > settled:
                raise measure.MeasureError(f"{port} stands at {last:.3f} V at the end of the high phase "
                                           f"that captures {captured}")
            first = measure.crossing(t, wave, half, bool(level), start, stop, which="first")
            final = measure.crossing(t, wave, half, bool(level), start, stop, which="last")
            if final - first > 0.01 * max(final - edge, 1e-12):
                raise measure.MeasureError(f"{port} crosses {half:g} V more than once after CLK rises")
            delays[(captured, port)] = final - edge
        window = (clock_fall(index - 1) * 1e-9, clock_fall(index) * 1e-9)
        energies[captured] = -vdd * measure.integral(t, columns["i(vdut)"], *window)
    return delays, energies


def describe(captured, port):
    rising = (port == "Q") == bool(captured)
    return f"{port} {'rise' if rising else 'fall'}, capturing {captured}"


# ----------------------------------------------------------------------------
# Capture bench
# ----------------------------------------------------------------------------

def margin_deck(entry, corner, netlist):
    """The capture bench's margin search on one netlist: (deck, output files)."""
    body, control = benches.capture_body(entry.name, CAPTURE_PREFIX, cases=MARGIN_CASES)
    lines = [f"* capture margin of {entry.name} at {corner.name}", *spice.model_lines(corner),
             f".include {Path(netlist).resolve()}", ".csparam supply={vdd}", "vsupply vdd 0 {vdd}",
             "vground vss 0 0", *body, ".control", *control, "quit", ".endc", ".end", ""]
    return "\n".join(lines), tuple(benches.capture_files(CAPTURE_PREFIX, MARGIN_CASES).values())


def margin_figure(folder, vdd):
    figures, _ = benches.capture_figures(folder, vdd, prefix=CAPTURE_PREFIX, cases=MARGIN_CASES)
    return benches.figure_values(figures)[f"{CAPTURE_PREFIX}_margin_pct"]


# ----------------------------------------------------------------------------
# Drawing, extraction and measurement
# ----------------------------------------------------------------------------

def _draw(point, folder):
    """(message, fingers, sites, core s) of one point; views written where it draws."""
    started = time.process_time()
    entry = point.sized()
    try:
        devices = entry.topology().devices
        built = layout.build(entry)
        layout.write_views(entry, built, folder)
    except (ValueError, RuntimeError) as error:
        return str(error).splitlines()[0], "", 0, time.process_time() - started
    roles = defaultdict(int)
    for device in devices:
        roles[device.role] += 1
    fingers = f"m{roles['master'] // 4} s{roles['slave'] // 3} p{roles['load'] // 4}"
    return "", fingers, round(built.width / template.TEMPLATE.site_width), time.process_time() - started


def draw(found, folder, workers):
    folder = candidate._folders(folder)
    with ProcessPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(_draw, found, itertools.repeat(folder)))
    for point, (message, fingers, sites, core) in zip(found, results):
        point.message, point.fingers, point.sites, point.core_s = message, fingers, sites, core
        point.entry = None if message else point.sized()


def measure_one(point, folder, extracted):
    """Figures of one drawn point and the core seconds of its sessions."""
    folder = Path(folder)
    jobs = []
    entry = point.entry
    netlist = candidate.netlist(extracted, entry.name)
    figures = {}

    corner = spice.corner(DELAY_CORNER)
    deck, outputs = clock_deck(entry, corner, netlist)
    job = spice.run(spice.Job(f"series {corner.name} {entry.name}", folder / corner.name, deck, outputs))
    jobs.append(job)
    columns = spice.read_columns(job.folder / WAVES, ["time"] + WATCHED)
    try:
        delays, energies = clock_figures({key: np.asarray(value) for key, value in columns.items()}, corner.vdd)
    except measure.MeasureError as error:
        # A latch that its tree cannot write at tt is a result of the series, not a fault of the run.
        figures["failure"] = f"no capture at {corner.name}: {error}"
    else:
        worst = max(delays, key=delays.get)
        figures["delay_ps"] = delays[worst] * 1e12
        figures["worst_edge"] = describe(*worst)
        figures["energy_fj"] = max(energies.values()) * 1e15

    for name in MARGIN_CORNERS:
        corner = spice.corner(name)
        deck, outputs = margin_deck(entry, corner, netlist)
        job = spice.run(spice.Job(f"series {name} {entry.name}", folder / name, deck, outputs))
        jobs.append(job)
        try:
            figures[f"margin_{corner.process}_pct"] = margin_figure(job.folder, corner.vdd)
        except margins.BenchError as error:
            failure = f"no margin at {corner.name}: " + str(error).replace(f"{job.folder}/", "")
            figures["failure"] = "; ".join(filter(None, [figures.get("failure"), failure]))
    return figures, sum(job.core_seconds for job in jobs)


def sweep(found, folder, workers, progress=print):
    """Draws, extracts and measures every point, one a worker; returns the extraction's core seconds."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    draw(found, folder, workers)
    drawn = [point for point in found if point.drawable]
    progress(f"drawn {len(drawn)} of {len(found)} points")
    started = candidate._core_now()
    candidate.extract(found, folder)
    extract_core = candidate._core_now() - started
    done = 0
    with ProcessPoolExecutor(max_workers=max(1, min(workers, len(drawn) or 1))) as pool:
        futures = {pool.submit(measure_one, point, folder / "measure" / point.name, folder): point for point in drawn}
        for future in as_completed(futures):
            point = futures[future]
            point.figures, core = future.result()
            point.core_s += core
            done += 1
            progress(f"measured {done} of {len(drawn)} drawn points ({point.name}, {core:.1f} core-s)")
    for point in drawn:
        point.core_s += extract_core / len(drawn)
    return extract_core


# ----------------------------------------------------------------------------
# Feasibility and choice
# ----------------------------------------------------------------------------

def limits(path=spice.LIMITS):
    """(capture margin limit in percent, area goal in um2) from the locked limits."""
    table = tomllib.loads(Path(path).read_text())
    spec = {row["name"]: row for row in table.get("spec", [])}
    goals = {row["figure"]: row for row in table.get("goal", [])}
    try:
        return (float(spec[f"{CELL}_flip"]["min"]),
                float(goals[f"{catalogue.LIBRARY}__{CELL}.area_um2"]["max"]))
    except KeyError as error:
        raise SeriesError(f"{path} has no limit {error} for {CELL}") from None


def area(sites):
    return round(sites * template.TEMPLATE.site_width * template.TEMPLATE.row_height, 4)


MARGINS = ("margin_fs_pct", "margin_sf_pct")
FIGURES = ("area_um2", "delay_ps", "energy_fj") + MARGINS


def flag(found, limit_path=spice.LIMITS):
    """Rows of every point with the feasible, over-goal, Pareto and chosen flags."""
    margin_limit, goal = limits(limit_path)
    rows = []
    for point in found:
        row = {"name": point.name, "source": point.source, "master_um": point.master, "slave_um": point.slave,
               "wp_master_um": point.wp_master, "wp_slave_um": point.wp_slave, "fingers": point.fingers,
               "sites": point.sites, "core_s": round(point.core_s, 1) if point.drawable else None,
               "message": point.message, "worst_edge": "",
               "feasible": False, "over_goal": False, "pareto": False, "chosen": False}
        if point.drawable:
            failure = point.figures.get("failure", "")
            row.update((key, value) for key, value in point.figures.items() if key != "failure")
            row["area_um2"] = area(point.sites)
            row["message"] = failure
            needed = ("area_um2",) if failure else FIGURES
            missing = [key for key in needed if row.get(key) is None]
            if missing:
                raise SeriesError(f"{point.name} has no figure {', '.join(missing)}")
            row["over_goal"] = row["area_um2"] > goal + 1e-6
            row["feasible"] = (not failure and all(row[key] >= margin_limit for key in MARGINS)
                               and not row["over_goal"])
        rows.append(row)
    eligible = [row for row in rows if row["feasible"]]
    for row in sizing.pareto(eligible):
        row["pareto"] = True
    if eligible:
        choose(eligible)["chosen"] = True
    return rows


# Every drawn point has one outline and their clk-to-Q lies within a few
# percent, so the area-delay product alone would choose by a few picoseconds.
# A product within the share to which a re-run must match its row counts as
# equal to the least, and the least energy among those is chosen.
EQUAL_PCT = 100 * sizing.MATCH_SHARE


def choose(rows):
    """The least energy of the Pareto points whose area-delay product is within EQUAL_PCT of the least."""
    front = sizing.pareto(rows)
    least = min(row["area_um2"] * row["delay_ps"] for row in front)
    equal = [row for row in front if row["area_um2"] * row["delay_ps"] <= least * (1 + EQUAL_PCT / 100) + 1e-9]
    return min(equal, key=lambda row: (row["energy_fj"], row["area_um2"] * row["delay_ps"], row["name"]))


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

WRITTEN = "# Written by uxel_sizer.flop_series"
COLUMNS = ["name", "source", "master_um", "slave_um", "wp_master_um", "wp_slave_um", "fingers", "sites",
           "area_um2", "delay_ps", "worst_edge", "energy_fj", "margin_fs_pct", "margin_sf_pct", "feasible",
           "over_goal", "pareto", "chosen", "core_s", "message"]
MEANINGS = [
    ("master_um, slave_um", "pull-down unit widths; master devices are drawn 3 w, slave devices 2 w"),
    ("wp_master_um, wp_slave_um", "load PMOS widths of the master and slave latches"),
    ("fingers", "parallel copies of the master and slave stacks, fingers of each load"),
    ("sites, area_um2", "cell outline of the drawn layout"),
    ("delay_ps", "worst clk-to-Q of Q and Q_N, both edges, capturing 1 and 0, at tt_025C_5v00 "
                 "with a 0.5 ns CLK slew and 10 fF on each output"),
    ("worst_edge", "the output edge that sets delay_ps"),
    ("energy_fj", "VDD energy of the costlier CLK period in which D and Q change, loads included"),
    ("margin_fs_pct, margin_sf_pct", "capture margin of the capture bench at fs_025C_4v50 and sf_025C_4v50"),
    ("feasible", "both margins at least the dff_1_flip limit and the outline within the area goal"),
    ("over_goal", "outline over the area goal"),
    ("pareto, chosen", "Pareto set of the feasible points, and in it the least energy among the area-delay products within 2 percent of the least"),
    ("core_s", "core seconds of the point: drawing, its share of signoff extract, its three ngspice sessions"),
    ("message", "why the generator refused the point, or why the clock bench found no capture"),
]


def write_table(rows, path, command, commit):
    comments = [f"{WRITTEN[2:]}: {command} at commit {commit}"]
    comments += [f"{columns}: {meaning}" for columns, meaning in MEANINGS]
    sizing.write_csv(path, comments, COLUMNS, rows, ("delay_ps", "energy_fj") + MARGINS)


def read_table(path):
    """Rows of the series table; a garbled table, or one whose rows are not the series, fails."""
    path = Path(path)
    if not path.is_file():
        raise SeriesError(f"no series table {path}")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith(WRITTEN + ": "):
        raise SeriesError(f"{path}: the first line does not name the run that wrote it")
    body = [(number, line) for number, line in enumerate(lines, start=1) if not line.startswith("#")]
    reader = csv.reader(line for _, line in body)
    if next(reader, None) != COLUMNS:
        raise SeriesError(f"{path}: the header is not {','.join(COLUMNS)}")
    margin_limit, goal = limits()
    rows = []
    for (number, _), values in zip(body[1:], reader):
        if len(values) != len(COLUMNS):
            raise SeriesError(f"{path}:{number}: {len(values)} fields, expected {len(COLUMNS)}")
        row = dict(zip(COLUMNS, values))
        try:
            for key in ("master_um", "slave_um", "wp_master_um", "wp_slave_um"):
                row[key] = float(row[key])
            row["sites"] = int(row["sites"])
            for key in FIGURES + ("core_s",):
                row[key] = float(row[key]) if row[key] else None
        except ValueError:
            raise SeriesError(f"{path}:{number}: a number cannot be read") from None
        for key in ("feasible", "over_goal", "pareto", "chosen"):
            if row[key] not in ("yes", "no"):
                raise SeriesError(f"{path}:{number}: {key} is {row[key]!r}, not yes or no")
            row[key] = row[key] == "yes"
        if not row["message"] and any(row[key] is None for key in FIGURES):
            raise SeriesError(f"{path}:{number}: {row['name']} is drawn but lacks a figure")
        if row["name"] != from_row(row).name:
            raise SeriesError(f"{path}:{number}: {row['name']} does not match its widths")
        feasible = (not row["message"] and all(row[key] >= margin_limit for key in MARGINS)
                    and row["area_um2"] <= goal + 1e-6)
        if row["feasible"] != feasible or (row["chosen"] and not row["pareto"]):
            raise SeriesError(f"{path}:{number}: the flags of {row['name']} do not follow from its figures")
        rows.append(row)
    wanted = [point.name for point in points()]
    found = [row["name"] for row in rows]
    if found != wanted:
        missing = [name for name in wanted if name not in found]
        extra = [name for name in found if name not in wanted]
        raise SeriesError(f"{path}: the rows are not the series (missing {', '.join(missing) or 'none'}, "
                          f"not in it {', '.join(extra) or 'none'})")
    return rows


def chosen_row(rows):
    """The one chosen row, which the catalogue must carry in sized_from and its sizes."""
    chosen = [row for row in rows if row["chosen"]]
    if len(chosen) != 1:
        raise SeriesError(f"sizing/{CELL}.csv marks {len(chosen)} chosen rows")
    row = chosen[0]
    entry = catalogue.get(CELL)
    if entry.sized_from != f"sizing/{CELL}.csv {row['name']}":
        raise SeriesError(f"{entry.name} is sized from {entry.sized_from!r}, not the chosen row {row['name']}")
    wanted = from_row(row).sized().sizes
    if entry.sizes != wanted:
        raise SeriesError(f"{entry.name} carries {entry.sizes}, but its row {row['name']} gives {wanted}")
    return row


# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

def figure_lines(rows):
    lines = [f"{'point':<30} {'sites':>5} {'delay ps':>9} {'energy fJ':>9} {'fs %':>7} {'sf %':>7} "
             f"{'core s':>7}  flags"]
    for row in rows:
        if row["message"]:
            lines.append(f"{row['name']:<30} {row['message']}")
            continue
        flags = [key for key in ("feasible", "over_goal", "pareto", "chosen") if row[key]]
        lines.append(f"{row['name']:<30} {row['sites']:>5} {row['delay_ps']:>9.1f} {row['energy_fj']:>9.1f} "
                     f"{row['margin_fs_pct']:>7.2f} {row['margin_sf_pct']:>7.2f} {row['core_s']:>7.1f}  "
                     f"{' '.join(flags)}")
    return lines


def run_series(out, table_folder, command, progress=sizing.say):
    """The whole series: table, plot, and the core seconds of the run."""
    found = points()
    commit = sizing.commit_of()
    started = os.times()
    sweep(found, Path(out) / CELL, spice.workers(), progress)
    finished = os.times()
    rows = flag(found)
    table = Path(table_folder) / f"{CELL}.csv"
    write_table(rows, table, command, commit)
    sizing.plot(rows, table.with_suffix(".png"), CELL,
                energy_label="VDD energy of one CLK period with D and Q changing (fJ), tt_025C_5v00, 10 fF an output",
                delay_label="worst clk-to-Q (ps), 0.5 ns CLK slew")
    core_seconds = sum(getattr(finished, key) - getattr(started, key)
                       for key in ("user", "system", "children_user", "children_system"))
    return rows, table, core_seconds
