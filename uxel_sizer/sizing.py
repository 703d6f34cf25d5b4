# ----------------------------------------------------------------------------
# sizing.py    Tree-to-load ratio sweep, Pareto set and choice
# ----------------------------------------------------------------------------
"""Sweeps the ratio of each pull-down tree to the cross-coupled load.

This module holds the grid of candidates, the Pareto set, the choice, the
tables and the CI check. uxel_sizer.candidate draws, extracts and measures
each candidate: delay and energy at tt, flip and noise margins at fs and sf,
and the skew of the internal edges of a single-output cell at tt, and at
every corner of the skew bench for one that is feasible at tt.
"""

import csv
import dataclasses
import itertools
import os
import subprocess
import tomllib
from collections import defaultdict
from pathlib import Path

from . import candidate as engine
from . import catalogue, measure, spice, template, topology
from .characterise import CellView
from .topology import Tree

WP_GRID = (0.48, 0.55, 0.65, 0.80, 1.00, 1.20)
RATIO_GRID = (0.75, 1.0, 1.25, 1.5, 1.75, 2.0)
RATIO_STEP = 0.125
CELLS = ("dbuf_1", "and2_1", "ao21_1", "s2d_1", "d2s_1")

DELAY_CORNER = engine.DELAY_CORNER
SLEW_NS = engine.SLEW_NS
LOAD_FF = engine.LOAD_FF
MATCH_SHARE = 0.02      # a re-simulated point must match its committed row within this share
SIGNOFF_CONFIG = Path("signoff/uxel5v.toml")

COLUMNS = ["name", "source", "wp_um", "ratio_true", "ratio_complement", "wn_true_um", "wn_complement_um",
           "fingers", "sites", "area_um2", "delay_ps", "energy_fj", "flip_pct", "nm_pct", "skew_pct",
           "skew_worst_pct", "skew_corner", "feasible", "over_goal", "pareto", "chosen", "message"]
FIGURES = ("area_um2", "delay_ps", "energy_fj", "flip_pct", "nm_pct")
SKEW_KEYS = ("skew_pct", "skew_worst_pct", "skew_corner")

# Tables written before the skew columns were measured are read with them empty.
COLUMNS_TT_SKEW = [key for key in COLUMNS if key not in SKEW_KEYS[1:]]
COLUMNS_WITHOUT_SKEW = [key for key in COLUMNS if key not in SKEW_KEYS]


class SizingError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Candidates
# ----------------------------------------------------------------------------

@dataclasses.dataclass
class Candidate:
    cell: str                 # catalogue name without the library prefix
    source: str               # grid or band
    wp: float
    ratio_true: float
    ratio_complement: float
    wn_true: float
    wn_complement: float
    entry: object = None
    message: str = ""
    figures: dict = dataclasses.field(default_factory=dict)
    fingers: str = ""
    sites: int = 0

    @property
    def name(self):
        return (f"{self.cell}_p{round(self.wp * 100):03d}_t{round(self.ratio_true * 100):03d}"
                f"_c{round(self.ratio_complement * 100):03d}")

    @property
    def drawable(self):
        return not self.message

    def sized(self):
        """The catalogue entry of this candidate's cell at its widths."""
        return candidate_entry(self)


def depths(entry):
    """(shallowest, deepest) stack depth of the true and the complement tree."""
    tree = topology.parse(entry.function)
    found = {}
    for role, root, top in (("true", tree, "X_N"), ("complement", topology.complement(tree), "X")):
        edges = []
        topology._network(root, top, "VSS", role, [0], edges)
        stack = topology._stack_depths(edges, top, "VSS")
        found[role] = (min(stack), max(stack))
    return found


def band_ratios(shallow, deep, wp):
    """Ratios in steps of 0.125 whose devices all lie inside the NMOS band.

    Where no such ratio exists, the narrowest unit width that keeps every
    device at 0.42 um or more and inside the band is taken instead.
    """
    found = []
    for step in range(1, 10 * round(1 / RATIO_STEP) + 1):
        ratio = step * RATIO_STEP
        unit = ratio * wp
        if shallow * unit >= topology.MIN_WIDTH - 1e-9 and deep * unit <= topology.NMOS_BAND + 1e-9:
            found.append(ratio)
    narrowest = topology.MIN_WIDTH / shallow
    if not found and deep * narrowest <= topology.NMOS_BAND + 1e-9:
        found.append(narrowest / wp)
    return found


def _unit(ratio, wp):
    return round(round(ratio * wp / topology.GRID) * topology.GRID, 3)


def candidates(cell):
    """The grid and the band-keeping points of one cell, in a fixed order."""
    entry = catalogue.get(cell)
    if entry.kind != "dcvsl":
        raise SizingError(f"{entry.name} has no pull-down trees to size")
    tree_depths = depths(entry)
    found, seen = [], set()

    def add(source, wp, ratio_true, ratio_complement):
        key = (wp, _unit(ratio_true, wp), _unit(ratio_complement, wp))
        if key in seen:
            return
        seen.add(key)
        found.append(Candidate(entry.short, source, wp, ratio_true, ratio_complement, key[1], key[2]))

    for wp in WP_GRID:
        for ratio_true, ratio_complement in itertools.product(RATIO_GRID, RATIO_GRID):
            add("grid", wp, ratio_true, ratio_complement)
    for wp in WP_GRID:
        trues = band_ratios(*tree_depths["true"], wp)
        complements = band_ratios(*tree_depths["complement"], wp)
        for ratio_true, ratio_complement in itertools.product(trues, complements):
            add("band", wp, ratio_true, ratio_complement)
    names = [candidate.name for candidate in found]
    if len(set(names)) != len(names):
        raise SizingError(f"{entry.name}: two candidates share a name")
    return found


def point(cell, wp, wn_true, wn_complement):
    """One candidate at stated widths, outside the grid."""
    entry = catalogue.get(cell)
    if entry.kind != "dcvsl":
        raise SizingError(f"{entry.name} has no pull-down trees to size")
    if min(wp, wn_true, wn_complement) <= 0:
        raise SizingError(f"{entry.name}: widths must be positive (Wp {wp}, Wn {wn_true} and {wn_complement})")
    return Candidate(entry.short, "point", wp, wn_true / wp, wn_complement / wp, wn_true, wn_complement)


def candidate_entry(candidate):
    entry = catalogue.get(candidate.cell)
    sizes = dataclasses.replace(entry.sizes, wp=candidate.wp,
                                true=Tree(candidate.wn_true, entry.sizes.true.l),
                                complement=Tree(candidate.wn_complement, entry.sizes.complement.l))
    return dataclasses.replace(entry, name=f"{catalogue.LIBRARY}__{candidate.name}", sizes=sizes,
                               nmos="", pmos="")


# ----------------------------------------------------------------------------
# Pareto set and choice
# ----------------------------------------------------------------------------

OBJECTIVES = ("delay_ps", "energy_fj", "area_um2")


def dominates(first, second):
    """True when first is no worse in every objective and better in one."""
    pairs = [(first[key], second[key]) for key in OBJECTIVES]
    return all(a <= b for a, b in pairs) and any(a < b for a, b in pairs)


def pareto(rows):
    """Rows that no other row dominates; equal rows are all kept."""
    return [row for row in rows if not any(dominates(other, row) for other in rows if other is not row)]


def choose(rows):
    """The least area-delay product among feasible rows within the goal, least energy on a tie."""
    eligible = [row for row in rows if row["feasible"] and not row["over_goal"]]
    if not eligible:
        raise SizingError("no feasible candidate within the area goal")
    front = pareto(eligible)
    return min(front, key=lambda row: (row["area_um2"] * row["delay_ps"], row["energy_fj"], row["name"]))


def limits(cell, path=spice.LIMITS):
    """(flip limit, noise-margin limit, area goal) of one cell from the locked limits."""
    table = tomllib.loads(Path(path).read_text())
    spec = {row["name"]: row for row in table.get("spec", [])}
    goals = {row["figure"]: row for row in table.get("goal", [])}
    try:
        return (float(spec[f"{cell}_flip"]["min"]), float(spec[f"{cell}_nm"]["min"]),
                float(goals[f"{catalogue.LIBRARY}__{cell}.area_um2"]["max"]))
    except KeyError as error:
        raise SizingError(f"{path} has no limit {error} for {cell}") from None


def skew_aim(cell, path=SIGNOFF_CONFIG):
    """The skew aim of a single-output cell from the own rows, or None."""
    table = tomllib.loads(Path(path).read_text())
    rows = [row for row in table.get("spec", []) if row.get("name") == f"{cell}_skew"]
    if not rows:
        return None
    if len(rows) > 1 or "max" not in rows[0]:
        raise SizingError(f"{path}: the row {cell}_skew must be one row with a max")
    return float(rows[0]["max"])


def meets(figures, flip_limit, nm_limit, aim):
    """True when both margins meet their limits and the tt skew, where there is an aim, meets it."""
    within = figures["flip_pct"] >= flip_limit and figures["nm_pct"] >= nm_limit
    return within and (aim is None or figures["skew_pct"] <= aim)


def screen(cell, figures):
    """True for a candidate with a skew aim that is feasible at tt, so that every corner's skew is measured."""
    flip_limit, nm_limit, _ = limits(cell)
    aim = skew_aim(cell)
    return aim is not None and meets(figures, flip_limit, nm_limit, aim)


def flag(found, cell):
    """Rows of every candidate with the feasible, over-goal, Pareto and chosen flags.

    A candidate with a skew aim that is feasible at tt must carry its worst
    skew over the skew bench's corners, and is feasible only where that
    meets the aim too.
    """
    flip_limit, nm_limit, goal = limits(cell)
    aim = skew_aim(cell)
    rows = []
    for candidate in found:
        row = {"name": candidate.name, "source": candidate.source, "wp_um": candidate.wp,
               "ratio_true": round(candidate.ratio_true, 4), "ratio_complement": round(candidate.ratio_complement, 4),
               "wn_true_um": candidate.wn_true, "wn_complement_um": candidate.wn_complement,
               "fingers": candidate.fingers, "sites": candidate.sites, "message": candidate.message,
               "feasible": False, "over_goal": False, "pareto": False, "chosen": False}
        if candidate.drawable:
            row.update(candidate.figures)
            row["area_um2"] = round(candidate.sites * template.TEMPLATE.site_width * template.TEMPLATE.row_height, 4)
            missing = [key for key in FIGURES + (("skew_pct",) if aim is not None else ()) if key not in row]
            if missing:
                raise SizingError(f"{candidate.name} has no figure {', '.join(missing)}")
            row["feasible"] = meets(row, flip_limit, nm_limit, aim)
            if row["feasible"] and aim is not None:
                if row.get("skew_worst_pct") is None or row.get("skew_corner") not in engine.SKEW_CORNERS:
                    raise SizingError(f"{candidate.name} is feasible at tt but has no worst-corner skew")
                row["feasible"] = row["skew_worst_pct"] <= aim
            row["over_goal"] = row["area_um2"] > goal + 1e-6
        rows.append(row)
    drawn = [row for row in rows if not row["message"]]
    eligible = [row for row in drawn if row["feasible"] and not row["over_goal"]]
    for row in pareto(eligible):
        row["pareto"] = True
    if eligible:
        choose(drawn)["chosen"] = True
    return rows


# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

FIGURE_KEYS = ("delay_ps", "energy_fj", "flip_pct", "nm_pct", "skew_pct", "skew_worst_pct")


def _format(key, value, figures=FIGURE_KEYS):
    if isinstance(value, bool):
        return "yes" if value else "no"
    if value is None or value == "":
        return ""
    if key in figures:
        return f"{value:.3f}"
    return str(value)


def write_csv(path, comments, columns, rows, figures=FIGURE_KEYS):
    """A table under its comment lines; flags print as yes or no and figures to 3 decimals."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        for line in comments:
            handle.write(f"# {line}\n")
        writer = csv.writer(handle)
        writer.writerow(columns)
        for row in rows:
            writer.writerow([_format(key, row.get(key), figures) for key in columns])


def write_table(rows, path, command, commit):
    write_csv(path, [f"Written by uxel_sizer.sizing: {command} at commit {commit}"], COLUMNS, rows)


def read_table(path):
    """Rows of a sizing table with numbers and flags parsed; a garbled table fails."""
    path = Path(path)
    if not path.is_file():
        raise SizingError(f"no sizing table {path}")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# Written by uxel_sizer.sizing"):
        raise SizingError(f"{path}: the first line does not name the run that wrote it")
    reader = csv.reader(lines[1:])
    header = next(reader, None)
    if header not in (COLUMNS, COLUMNS_TT_SKEW, COLUMNS_WITHOUT_SKEW):
        raise SizingError(f"{path}: the header is not {','.join(COLUMNS)}")
    rows = []
    for number, values in enumerate(reader, start=3):
        if len(values) != len(header):
            raise SizingError(f"{path}:{number}: {len(values)} fields, expected {len(header)}")
        row = dict(zip(header, values))
        for key in SKEW_KEYS:
            row.setdefault(key, "")
        try:
            for key in ("wp_um", "ratio_true", "ratio_complement", "wn_true_um", "wn_complement_um"):
                row[key] = float(row[key])
            row["sites"] = int(row["sites"])
            for key in FIGURES + SKEW_KEYS[:2]:
                row[key] = float(row[key]) if row[key] else None
        except ValueError:
            raise SizingError(f"{path}:{number}: a number cannot be read") from None
        row["skew_corner"] = row["skew_corner"] or None
        if (row["skew_worst_pct"] is None) != (row["skew_corner"] is None):
            raise SizingError(f"{path}:{number}: the worst skew and its corner must be given together")
        if row["skew_corner"] is not None and row["skew_corner"] not in engine.SKEW_CORNERS:
            raise SizingError(f"{path}:{number}: {row['skew_corner']!r} is not a corner of the skew bench")
        for key in ("feasible", "over_goal", "pareto", "chosen"):
            if row[key] not in ("yes", "no"):
                raise SizingError(f"{path}:{number}: {key} is {row[key]!r}, not yes or no")
            row[key] = row[key] == "yes"
        drawn = not row["message"]
        if drawn and any(row[key] is None for key in FIGURES):
            raise SizingError(f"{path}:{number}: {row['name']} is drawn but lacks a figure")
        if header == COLUMNS and row["feasible"] and row["skew_pct"] is not None and row["skew_worst_pct"] is None:
            raise SizingError(f"{path}:{number}: {row['name']} is feasible but lacks its worst-corner skew")
        rows.append(row)
    if not rows:
        raise SizingError(f"{path}: no candidate rows")
    return rows


def plot(rows, path, cell, energy_label="supply energy of one input cycle (fJ), tt_025C_5v00, 10 fF a rail",
         delay_label="worst delay (ps), 0.5 ns input slew"):
    """Delay against energy, area as marker size, Pareto front and chosen point."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    drawn = [row for row in rows if not row["message"]]
    figure, axes = pyplot.subplots(figsize=(7, 5), dpi=110)
    for label, keep, colour in (("infeasible", lambda r: not r["feasible"], "0.75"),
                                ("over goal", lambda r: r["feasible"] and r["over_goal"], "tab:orange"),
                                ("feasible", lambda r: r["feasible"] and not r["over_goal"], "tab:blue")):
        chosen = [row for row in drawn if keep(row)]
        if chosen:
            axes.scatter([row["energy_fj"] for row in chosen], [row["delay_ps"] for row in chosen],
                         s=[row["area_um2"] / 2 for row in chosen], c=colour, alpha=0.6, label=label)
    front = sorted((row for row in drawn if row["pareto"]), key=lambda row: row["energy_fj"])
    if front:
        axes.plot([row["energy_fj"] for row in front], [row["delay_ps"] for row in front], "k-", lw=1,
                  label="Pareto front")
    for row in drawn:
        if row["chosen"]:
            axes.scatter([row["energy_fj"]], [row["delay_ps"]], marker="*", s=220, c="tab:red",
                         label=f"chosen {row['name']}")
    axes.set_xlabel(energy_label)
    axes.set_ylabel(delay_label)
    axes.set_title(f"{catalogue.LIBRARY}__{cell}: marker area follows cell area")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


# ----------------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------------

def commit_of(root="."):
    done = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, stdout=subprocess.PIPE,
                          stderr=subprocess.DEVNULL, text=True)
    if done.returncode != 0:
        return "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                           stdout=subprocess.PIPE, text=True).stdout.strip()
    return done.stdout.strip() + ("+changes" if dirty else "")


def say(line):
    print(line, flush=True)


def figure_lines(rows, flag="chosen", empty=""):
    """A header and one line of figures a row, the last column yes where flag is set."""
    lines = [f"{'candidate':<24} {'sites':>5} {'delay ps':>9} {'energy fJ':>9} {'flip %':>7} {'nm %':>6} "
             f"{'skew %':>7} {'worst %':>7} {'at':<13}  {flag}"]
    for row in rows:
        skew = "-" if row.get("skew_pct") is None else f"{row['skew_pct']:.2f}"
        worst = "-" if row.get("skew_worst_pct") is None else f"{row['skew_worst_pct']:.2f}"
        lines.append(f"{row['name']:<24} {row['sites']:>5} {row['delay_ps']:>9.1f} {row['energy_fj']:>9.1f} "
                     f"{row['flip_pct']:>7.2f} {row['nm_pct']:>6.2f} {skew:>7} {worst:>7} "
                     f"{row.get('skew_corner') or '-':<13}  {'yes' if row[flag] else empty}")
    return lines


def pareto_lines(rows):
    return figure_lines(sorted((row for row in rows if row["pareto"]), key=lambda row: row["delay_ps"]))


def run_sweep(cell, out, table_folder, command):
    """The full sweep of one cell: table, plot and printed Pareto set."""
    cell = catalogue.get(cell).short
    if cell not in CELLS:
        raise SizingError(f"{cell} is not swept (swept cells: {', '.join(CELLS)})")
    found = candidates(cell)
    commit = commit_of()
    started = os.times()
    engine.sweep(found, Path(out) / cell, spice.workers(), say, screen=screen)
    finished = os.times()
    rows = flag(found, cell)
    table = Path(table_folder) / f"{cell}.csv"
    write_table(rows, table, command, commit)
    plot(rows, table.with_suffix(".png"), cell)
    core_seconds = (finished.children_user + finished.children_system + finished.user + finished.system
                    - started.children_user - started.children_system - started.user - started.system)
    return rows, table, core_seconds


# ----------------------------------------------------------------------------
# Cost table
# ----------------------------------------------------------------------------

def cost_table(cells, out, table_folder, command):
    """Cost rows of the chosen point of each cell, written to table_folder/cost.csv."""
    commit = commit_of()
    cells = [catalogue.get(cell).short for cell in cells]
    tables = {cell: {row["name"]: row for row in read_table(Path(table_folder) / f"{cell}.csv")} for cell in cells}
    rows = []
    for cell, row in chosen_rows(tables, cells).items():
        rows += engine.candidate_cost(from_row(cell, row), Path(out) / cell, screen=screen)
    path = Path(table_folder) / "cost.csv"
    with path.open("w", newline="") as handle:
        handle.write(f"# Written by uxel_sizer.sizing: {command} at commit {commit}\n")
        writer = csv.writer(handle)
        writer.writerow(engine.COST_COLUMNS)
        for row in rows:
            writer.writerow([f"{row[key]:.2f}" if key == "core_s" else row[key] for key in engine.COST_COLUMNS])
    return rows, path


def cost_lines(rows):
    """Each cell's parts and total, in core seconds."""
    lines = [f"{'candidate':<24} {'corner':<13} {'part':<20} {'count':>5} {'core s':>8}"]
    for row in rows:
        lines.append(f"{row['candidate']:<24} {row['corner']:<13} {row['part']:<20} {row['count']:>5} "
                     f"{row['core_s']:>8.2f}")
    totals = defaultdict(float)
    for row in rows:
        totals[row["candidate"]] += row["core_s"]
    lines += [f"{name:<24} {'total':<34} {'':>5} {total:>8.2f}" for name, total in totals.items()]
    return lines


# ----------------------------------------------------------------------------
# CI check
# ----------------------------------------------------------------------------
# CI sweeps four dbuf_1 candidates and one that the generator refuses (its
# tree unit width of 0.36 um is under 0.42 um), and re-simulates the chosen
# point of every swept cell. Each must match its committed row.

CI_CANDIDATES = ("dbuf_1_p048_t150_c150", "dbuf_1_p065_t100_c100", "dbuf_1_p100_t175_c175",
                 "dbuf_1_p080_t125_c125", "dbuf_1_p048_t075_c100")

# Liberty's delay is interpolated between the 8 and 20 fF grid points and
# tabled from a deck of the cell alone; 5 percent holds that and still catches
# a factor of 2 or a rise delay read as a fall delay (30 percent apart in
# dbuf_1). Liberty's energy is the mean over side states where the sweep takes
# the costliest, so it is held to 10 percent.
LIBERTY_DELAY_SHARE = 0.05
LIBERTY_ENERGY_SHARE = 0.10


def from_row(cell, row):
    return Candidate(cell, row["source"], row["wp_um"], row["ratio_true"], row["ratio_complement"],
                     row["wn_true_um"], row["wn_complement_um"])


def compare(candidate, row, share=MATCH_SHARE):
    """Lines naming every figure of a re-run candidate that misses its committed row."""
    misses = []
    if bool(candidate.message) != bool(row["message"]):
        now = "refused" if candidate.message else "drawn"
        then = "refused" if row["message"] else "drawn"
        return [f"{candidate.name}: {now} now, {then} in the committed row"]
    if not candidate.drawable:
        return []
    area = round(candidate.sites * template.TEMPLATE.site_width * template.TEMPLATE.row_height, 4)
    if abs(area - row["area_um2"]) > 1e-4:
        misses.append(f"{candidate.name}: area {area} um2 against {row['area_um2']} um2")
    keys = ["delay_ps", "energy_fj", "flip_pct", "nm_pct"]
    keys += [key for key in SKEW_KEYS[:2] if row.get(key) is not None]
    if row.get("skew_corner") is not None and candidate.figures.get("skew_corner") != row["skew_corner"]:
        misses.append(f"{candidate.name}: worst skew at {candidate.figures.get('skew_corner') or 'no corner'} "
                      f"against {row['skew_corner']}")
    for key in keys:
        if key not in candidate.figures:
            misses.append(f"{candidate.name}: no {key} measured, the committed row has {row[key]:.3f}")
            continue
        now, then = candidate.figures[key], row[key]
        if abs(now - then) > share * abs(then):
            misses.append(f"{candidate.name}: {key} {now:.3f} against {then:.3f}, more than "
                          f"{100 * share:g} percent apart")
    return misses


def largest_difference(candidate, row):
    """(figure, percent) of the re-run figure furthest from its committed row, or None."""
    found = None
    for key in ("delay_ps", "energy_fj", "flip_pct", "nm_pct") + SKEW_KEYS[:2]:
        if row.get(key) is None or key not in candidate.figures or not row[key]:
            continue
        share = 100 * abs(candidate.figures[key] - row[key]) / abs(row[key])
        if found is None or share > found[1]:
            found = (key, share)
    return found


def liberty_figures(top, entry, slew_ns=SLEW_NS, load_ff=LOAD_FF, vdd=5.0):
    """(worst delay in ps, costliest input cycle in fJ) of a cell from its Liberty."""
    from . import liberty

    cell = top.one("cell", entry.name)
    view = CellView.of(entry)
    delay, energies = 0.0, []
    for pin in view.inputs:
        energy = 0.0
        for output in view.outputs:
            slews, loads, tables = liberty.timing_tables(top, entry.name, output, pin)
            for kind in ("cell_rise", "cell_fall"):
                delay = max(delay, measure.interpolate(slews, loads, tables[kind], slew_ns, load_ff / 1000))
            powers = [group for group in cell.one("pin", output).all("internal_power")
                      if group.attributes.get("related_pin") == pin]
            if len(powers) != 1:
                raise SizingError(f"{entry.name}/{output} has {len(powers)} internal_power groups from {pin}")
            for kind in ("rise_power", "fall_power"):
                table = powers[0].one(kind)
                template_group = top.one("power_lut_template", table.args[0])
                index = [[float(value) for value in " ".join(template_group.attributes[f"index_{k}"]).replace(
                    ",", " ").split()] for k in (1, 2)]
                rows = [[float(value) for value in row.replace(",", " ").split()]
                        for row in table.attributes["values"]]
                energy += measure.interpolate(index[0], index[1], rows, slew_ns, load_ff / 1000)
        energies.append(energy + len(view.outputs) * load_ff * 1e-3 * vdd ** 2)
    return delay * 1000, max(energies) * 1000


def chosen_rows(tables, cells=None):
    """{cell: its one chosen row}, of every swept cell unless cells names some; the catalogue must carry each."""
    found = {}
    for cell in cells or CELLS:
        chosen = [row for row in tables[cell].values() if row["chosen"]]
        if len(chosen) != 1:
            raise SizingError(f"sizing/{cell}.csv marks {len(chosen)} chosen rows")
        row = chosen[0]
        entry = catalogue.get(cell)
        if entry.sized_from != f"sizing/{cell}.csv {row['name']}":
            raise SizingError(f"{entry.name} is sized from {entry.sized_from!r}, not the chosen row "
                              f"{row['name']} of sizing/{cell}.csv")
        wanted = candidate_entry(from_row(cell, row)).sizes
        if entry.sizes != wanted:
            raise SizingError(f"{entry.name} carries {entry.sizes}, but its row {row['name']} gives {wanted}")
        found[cell] = row
    return found


def ci_check(out, table_folder, workers=None, progress=say):
    """Lines of the CI sweep and re-simulation, and the number of misses."""
    from . import liberty

    workers = workers or spice.workers()
    table_folder = Path(table_folder)
    tables = {cell: {row["name"]: row for row in read_table(table_folder / f"{cell}.csv")} for cell in CELLS}
    found, committed = [], {}
    for name in CI_CANDIDATES:
        if name not in tables["dbuf_1"]:
            raise SizingError(f"{name} is not in {table_folder / 'dbuf_1.csv'}")
        committed[name] = tables["dbuf_1"][name]
    chosen = chosen_rows(tables)
    committed.update((row["name"], row) for row in chosen.values())
    for name, row in committed.items():
        found.append(from_row(name.rsplit("_p", 1)[0], row))

    engine.sweep(found, out, workers, progress, screen=screen)
    lines, misses = [], []
    for candidate in found:
        row = committed[candidate.name]
        wrong = compare(candidate, row)
        misses += wrong
        state = "refused, as committed" if not candidate.drawable else ("matches" if not wrong else "MISSES")
        largest = largest_difference(candidate, row) if candidate.drawable else None
        apart = f", largest difference {largest[1]:.3f} percent in {largest[0]}" if largest else ""
        lines.append(f"{candidate.name:<24} {state} its row{apart}")

    top = liberty.read(Path("build/lib") / f"{catalogue.LIBRARY}__{DELAY_CORNER}.lib")
    lines.append(f"{'cell':<18} {'delay ps':>9} {'Liberty':>9} {'energy fJ':>10} {'Liberty':>9}")
    for cell, row in chosen.items():
        entry = catalogue.get(cell)
        delay, energy = liberty_figures(top, entry, vdd=spice.corner(DELAY_CORNER).vdd)
        lines.append(f"{entry.name:<18} {row['delay_ps']:>9.1f} {delay:>9.1f} {row['energy_fj']:>10.1f} {energy:>9.1f}")
        for what, sweep_value, library_value, share in (("delay", row["delay_ps"], delay, LIBERTY_DELAY_SHARE),
                                                        ("energy", row["energy_fj"], energy,
                                                         LIBERTY_ENERGY_SHARE)):
            if abs(sweep_value - library_value) > share * abs(library_value):
                misses.append(f"{entry.name}: swept {what} {sweep_value:.1f} against Liberty "
                              f"{library_value:.1f}, more than {100 * share:g} percent apart")
    return lines + [f"miss: {line}" for line in misses], len(misses)
