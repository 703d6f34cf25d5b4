# ----------------------------------------------------------------------------
# characterise.py    Timing, power and capacitance of extracted cells
# ----------------------------------------------------------------------------
"""Characterisation of one cell at one corner, on the extracted netlist.

Each true input and its complement switch together with the same straight
ramp, as a legal dual-rail driver does. For every input, every side state
that lets it control the outputs is run over the whole grid, and the tables
keep the slowest delay and slew of those states. One transient gives both
edges: the input rises at t1 and falls one half period later.
"""

import hashlib
import itertools
import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure, sequential, spice, topology

# ----------------------------------------------------------------------------
# Conditions
# ----------------------------------------------------------------------------

SLEWS_NS = (0.05, 0.1, 0.2, 0.5, 1.0, 2.0, 5.0)
LOADS_FF = (0.0, 3.0, 8.0, 20.0, 50.0, 100.0, 200.0)
INPUT_PCT = 50.0
OUTPUT_PCT = 50.0
SLEW_LOWER_PCT = 20.0
SLEW_UPPER_PCT = 80.0
SLEW_DERATE = 1.0
SETTLED_PCT = 2.0

START_NS = 0.1
SETTLE_NS = 5.0
SETTLE_NS_PER_FF = 0.15
POINTS_PER_HALF = 200
# KLU is left out: at ss_125C_4v50 its operating point of one ao21_1 state
# broke Kirchhoff's current law by 7 nA, where the default solver balances.
OPTIONS = "noinit method=gear reltol=1e-4 chgtol=1e-16"
LEAKAGE_OPTIONS = "gmin=1e-15 abstol=1e-15"
KCL_SHARE = 0.01        # source currents of a leakage state must sum to this share
KCL_FLOOR_A = 1e-14     # of the largest, or to this current

VERSION = 1
BUDGET_CORE_MINUTES = 15


def ramp_ns(slew_ns):
    """Length of the straight 0 to 100 percent ramp that shows slew_ns between thresholds."""
    return slew_ns * SLEW_DERATE / ((SLEW_UPPER_PCT - SLEW_LOWER_PCT) / 100)


def half_ns(slew_ns, load_ff):
    """Time each input edge is given before the next one."""
    return round(ramp_ns(slew_ns) + SETTLE_NS + SETTLE_NS_PER_FF * load_ff, 3)


def settings():
    return {"version": VERSION, "slews_ns": SLEWS_NS, "loads_ff": LOADS_FF,
            "thresholds_pct": [INPUT_PCT, OUTPUT_PCT, SLEW_LOWER_PCT, SLEW_UPPER_PCT],
            "slew_derate": SLEW_DERATE, "settle": [SETTLE_NS, SETTLE_NS_PER_FF, POINTS_PER_HALF],
            "options": OPTIONS, "leakage_options": LEAKAGE_OPTIONS}


# ----------------------------------------------------------------------------
# Cell view
# ----------------------------------------------------------------------------

@dataclass
class CellView:
    """Ports and function of a cell as characterisation sees them."""
    name: str
    function: str
    inputs: list        # true input names
    ports: list         # every port, in CDL order
    outputs: list       # Y, and Y_N where the cell has it

    @classmethod
    def of(cls, entry):
        built = entry.topology()
        outputs = [port for port in ("Y", "Y_N") if port in built.ports]
        return cls(entry.name, entry.function, list(built.inputs), list(built.ports), outputs)

    @property
    def constant(self):
        return topology.is_constant(self.function)

    @property
    def tree(self):
        return topology.parse(self.function)

    def value(self, levels):
        if self.constant:
            return int(self.function)
        return int(topology.evaluate(self.tree, levels))

    def output_levels(self, levels):
        y = self.value(levels)
        return {output: (y if output == "Y" else 1 - y) for output in self.outputs}

    def input_ports(self):
        """Input ports in CDL order: true pins and the complement pins that exist."""
        return [port for port in self.ports if port not in self.outputs and port not in ("VDD", "VSS")]

    def driven_by(self, port):
        """(true input, inverted) for an input port."""
        if port in self.inputs:
            return port, False
        if port.endswith("_N") and port[:-2] in self.inputs:
            return port[:-2], True
        raise ValueError(f"{self.name}: port {port} is no input")


def side_states(view, pin):
    """Levels of the other inputs under which pin controls the function."""
    others = [name for name in view.inputs if name != pin]
    states = []
    for bits in itertools.product((0, 1), repeat=len(others)):
        state = dict(zip(others, bits))
        if view.value({**state, pin: 0}) != view.value({**state, pin: 1}):
            states.append(state)
    if not states:
        raise ValueError(f"{view.name}: input {pin} never controls the output")
    return states


def slowest(tables):
    """Entry-wise greatest of equal-shaped tables."""
    if not tables:
        raise ValueError("no table to take the slowest of")
    stack = np.array(tables, dtype=float)
    return np.max(stack, axis=0)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Run:
    index: int
    pin: str
    state: tuple          # ((name, level), ...) of the other inputs
    slew_ns: float
    load_ff: float

    @property
    def file(self):
        return f"run{self.index}.txt"

    @property
    def half_ns(self):
        return half_ns(self.slew_ns, self.load_ff)


def plan(view):
    runs = []
    for pin in view.inputs:
        for state in side_states(view, pin):
            for slew, load in itertools.product(SLEWS_NS, LOADS_FF):
                runs.append(Run(len(runs), pin, tuple(sorted(state.items())), slew, load))
    return runs


def static_states(view):
    return [dict(zip(view.inputs, bits)) for bits in itertools.product((0, 1), repeat=len(view.inputs))]


def _node(port):
    return port.lower()


def _source(port):
    return "v" + port.lower()


def probes(view):
    volts = [f"v({_node(port)})" for port in view.input_ports() + view.outputs]
    amps = [f"i({_source(port)})" for port in ["VDD"] + view.input_ports()]
    return ["time"] + volts + amps


def input_sources(view):
    """A source for each input port: a true pin moves from s_NAME to e_NAME and back, its complement the other way."""
    lines = []
    for port in view.input_ports():
        name, inverted = view.driven_by(port)
        start, end = f"s_{name.lower()}", f"e_{name.lower()}"
        if inverted:
            start, end = f"(1-{start})", f"(1-{end})"
        level_0, level_1 = f"{{{start}*vdd}}", f"{{{end}*vdd}}"
        lines.append(f"{_source(port)} {_node(port)} 0 pwl(0 {level_0} {{t1}} {level_0} {{t1+ramp}} {level_1} "
                     f"{{t1+half}} {level_1} {{t1+half+ramp}} {level_0})")
    return lines


def run_lines(view, run, watched):
    """Control lines of one transient: its parameters, the run and the written waves."""
    levels = dict(run.state)
    params = {"ramp": f"{ramp_ns(run.slew_ns):.9g}n", "half": f"{run.half_ns:.9g}n", "cl": f"{run.load_ff:g}f"}
    for name in view.inputs:
        start, end = (0, 1) if name == run.pin else (levels[name], levels[name])
        params[f"s_{name.lower()}"], params[f"e_{name.lower()}"] = start, end
    step = run.half_ns / POINTS_PER_HALF
    stop = START_NS + 2 * run.half_ns
    return [f"* run {run.index}: {run.pin} with {dict(run.state)}, {run.slew_ns} ns, {run.load_ff} fF",
            *[f"alterparam {key}={value}" for key, value in params.items()],
            "reset", f"tran {step:.9g}n {stop:.9g}n 0 {step:.9g}n", f"wrdata {run.file} {watched}", "destroy all"]


def deck(view, corner, netlist, runs):
    lines = [f"* {view.name} at {corner.name}, characterisation", *spice.model_lines(corner),
             f".include {Path(netlist).resolve()}",
             f".param t1={START_NS}n ramp=1n half=10n cl=1f",
             *[f".param s_{name.lower()}=0 e_{name.lower()}=0" for name in view.inputs],
             "vvdd vdd 0 {vdd}", "vvss vss 0 0"]
    lines += input_sources(view)
    lines.append(f"xdut {' '.join(_node(port) for port in view.ports)} {view.name}")
    for output in view.outputs:
        lines.append(f"c{_node(output)} {_node(output)} 0 {{cl}}")
    lines += [f".option {OPTIONS}", ".control", "set wr_singlescale", "set wr_vecnames"]

    watched = " ".join(probes(view)[1:])
    for run in runs:
        lines += run_lines(view, run, watched)

    for index, levels in enumerate(static_states(view)):
        lines += [f"* leakage state {index}: {levels}"]
        lines += [f"alterparam {key}_{name.lower()}={levels[name]}" for name in view.inputs for key in "se"]
        lines += ["reset", f"option {LEAKAGE_OPTIONS}", "op"]
        sources = ["VDD"] + view.input_ports() + ["VSS"]
        lines += [f"let p{k} = i({_source(port)})" for k, port in enumerate(sources)]
        values = " ".join(f"$&p{k}" for k in range(len(sources)))
        lines += [f'echo "{index} {values}" >> leakage.txt', "destroy all"]
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Measures
# ----------------------------------------------------------------------------

def leakage_rows(path, count, width):
    """(index, values) of each line of a leakage file: a state index and width numbers.

    The source currents, which come first, must sum to zero. Every one of the
    count states must be there once.
    """
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"no leakage output {path}")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        if not words:
            continue
        if len(words) != 1 + width or not words[0].isdigit() or int(words[0]) >= count:
            raise spice.SimulationError(f"{path}:{number}: unexpected line {line!r}")
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise spice.SimulationError(f"{path}:{number}: unexpected line {line!r}") from None
        found[int(words[0])] = (number, values)
    if sorted(found) != list(range(count)):
        raise spice.SimulationError(f"{path}: {len(found)} of {count} leakage states")
    return [(index, found[index][0], found[index][1]) for index in range(count)]


def check_currents(path, number, amps):
    if abs(sum(amps)) > KCL_SHARE * max(abs(current) for current in amps) + KCL_FLOOR_A:
        raise spice.SimulationError(f"{path}:{number}: the source currents of the leakage state sum to "
                                    f"{sum(amps):.3g} A, not to zero")


def read_leakage(path, view, vdd):
    """Total power delivered by every source, for each static state.

    The last column is the current of the VSS source, which delivers no power
    but must close the sum of the currents.
    """
    states = static_states(view)
    sources = ["VDD"] + view.input_ports() + ["VSS"]
    found = []
    for index, number, amps in leakage_rows(path, len(states), len(sources)):
        check_currents(path, number, amps)
        levels = states[index]
        watts = 0.0
        for port, current in zip(sources, amps):
            if port == "VSS":
                continue
            if port == "VDD":
                volts = vdd
            else:
                name, inverted = view.driven_by(port)
                volts = vdd * (1 - levels[name] if inverted else levels[name])
            watts += -volts * current
        found.append((levels, watts))
    return found


def _key(levels):
    return tuple(sorted(levels.items()))


def measure_run(view, run, waves, vdd, leakage):
    """Delays, transitions, internal energy and input charges of both edges of one run."""
    t = np.asarray(waves["time"])
    half = run.half_ns * 1e-9
    start = START_NS * 1e-9
    levels = dict(run.state)
    stop = start + 2 * half
    if t[-1] < stop * (1 - 1e-6):
        raise measure.MeasureError(f"the transient ends at {t[-1]:.4g} s, before {stop:.4g} s")
    events = []
    for edge in (1, 0):
        window = (start + (1 - edge) * half, min(start + (2 - edge) * half, t[-1]))
        before = {**levels, run.pin: 1 - edge}
        after = {**levels, run.pin: edge}
        t_in = measure.crossing(t, waves[f"v({_node(run.pin)})"], vdd * INPUT_PCT / 100, bool(edge), *window)
        outputs = {}
        old, new = view.output_levels(before), view.output_levels(after)
        for output in view.outputs:
            v = waves[f"v({_node(output)})"]
            if old[output] == new[output]:
                raise measure.MeasureError(f"{output} does not switch when {run.pin} moves")
            rising = bool(new[output])
            last = measure.value_at(t, v, window[1])
            if abs(last - vdd * new[output]) > vdd * SETTLED_PCT / 100:
                raise measure.MeasureError(f"{output} stands at {last:.3f} V at the end of the "
                                           f"{'rising' if edge else 'falling'} {run.pin} window")
            level = vdd * OUTPUT_PCT / 100
            first = measure.crossing(t, v, level, rising, *window, which="first")
            final = measure.crossing(t, v, level, rising, *window, which="last")
            if final - first > 0.01 * max(final - t_in, 1e-12):
                raise measure.MeasureError(f"{output} crosses {OUTPUT_PCT:g}% more than once after "
                                           f"{run.pin} moves")
            outputs[output] = {
                "edge": "rise" if rising else "fall",
                "delay": final - t_in,
                "transition": measure.transition(t, v, vdd * SLEW_LOWER_PCT / 100, vdd * SLEW_UPPER_PCT / 100,
                                                 rising, window[0], window[1], SLEW_DERATE)}
        supply = vdd * -measure.integral(t, waves["i(vvdd)"], *window)
        charged = sum(1 for output in view.outputs if new[output] == 1)
        internal = supply - leakage[_key(after)] * half - charged * run.load_ff * 1e-15 * vdd ** 2
        charges = {port: -measure.integral(t, waves[f"i({_source(port)})"], *window)
                   for port in view.input_ports()}
        events.append({"edge": edge, "outputs": outputs, "internal": internal, "charges": charges})
    return events


# ----------------------------------------------------------------------------
# Tables
# ----------------------------------------------------------------------------

def tables(view, runs, measured):
    """Arcs of every input port to every output, with the slowest side state tabled."""
    shape = (len(SLEWS_NS), len(LOADS_FF))
    grid = {(slew, load): (i, j) for i, slew in enumerate(SLEWS_NS) for j, load in enumerate(LOADS_FF)}
    arcs = []
    for pin in view.inputs:
        for output in view.outputs:
            by_state = {}
            senses = set()
            for run in runs:
                if run.pin != pin:
                    continue
                tables_of_state = by_state.setdefault(run.state, {
                    "rise": {kind: np.full(shape, np.nan) for kind in ("delay", "transition", "energy")},
                    "fall": {kind: np.full(shape, np.nan) for kind in ("delay", "transition", "energy")}})
                i, j = grid[(run.slew_ns, run.load_ff)]
                for event in measured[run.index]:
                    result = event["outputs"][output]
                    target = tables_of_state[result["edge"]]
                    target["delay"][i, j] = result["delay"]
                    target["transition"][i, j] = result["transition"]
                    target["energy"][i, j] = event["internal"] / len(view.outputs)
                    senses.add((event["edge"], result["edge"]))
            sense = ("positive_unate" if senses == {(1, "rise"), (0, "fall")} else
                     "negative_unate" if senses == {(1, "fall"), (0, "rise")} else "non_unate")
            arc = {"pin": pin, "output": output, "sense": sense, "states": [dict(state) for state in by_state]}
            for edge in ("rise", "fall"):
                states = [tables_of_state[edge] for tables_of_state in by_state.values()]
                for kind in ("delay", "transition", "energy"):
                    found = [state[kind] for state in states if not np.all(np.isnan(state[kind]))]
                    if not found or any(np.any(np.isnan(table)) for table in found):
                        raise ValueError(f"{view.name}: {pin} to {output} {edge} {kind} table has holes")
                    value = np.mean(found, axis=0) if kind == "energy" else slowest(found)
                    arc[f"{edge}_{kind}"] = value.tolist()
            arcs.append(arc)
            complement = f"{pin}_N"
            if complement in view.input_ports():
                mirror = dict(arc, pin=complement, sense={"positive_unate": "negative_unate",
                                                          "negative_unate": "positive_unate"}.get(sense, sense))
                arcs.append(mirror)
    return arcs


def capacitances(view, runs, measured, vdd):
    """Charge over swing of each input port at the fastest slew and lightest load."""
    found = {}
    for port in view.input_ports():
        name, inverted = view.driven_by(port)
        rises, falls = [], []
        for run in runs:
            if run.pin != name or run.slew_ns != SLEWS_NS[0] or run.load_ff != LOADS_FF[0]:
                continue
            for event in measured[run.index]:
                charge = event["charges"][port]
                port_rises = bool(event["edge"]) != inverted
                (rises if port_rises else falls).append(charge / vdd if port_rises else -charge / vdd)
        if not rises or not falls:
            raise ValueError(f"{view.name}: no run moves {port} at the first grid point")
        found[port] = {"rise": float(np.mean(rises)), "fall": float(np.mean(falls))}
    return found


# ----------------------------------------------------------------------------
# Job
# ----------------------------------------------------------------------------

def digest(netlist, corner, flop=False):
    """Fingerprint of the netlist, the corner and the conditions behind a result."""
    conditions = json.dumps([sequential.settings() if flop else settings(),
                             [corner.name, corner.process, corner.vdd, corner.temp]], sort_keys=True)
    return hashlib.sha256(Path(netlist).read_bytes() + conditions.encode()).hexdigest()


def job(entry, corner, netlist, folder):
    if entry.is_flop:
        driver = sequential.Driver(corner, folder)
        return spice.Job(f"{corner.name}/{entry.name}", Path(folder), sequential.deck(entry.name, corner, netlist),
                         ("leakage.txt", "measured.json"), drive=driver.run)
    view = CellView.of(entry)
    runs = plan(view)
    outputs = tuple(run.file for run in runs) + ("leakage.txt",)
    return spice.Job(f"{corner.name}/{entry.name}", Path(folder), deck(view, corner, netlist, runs), outputs)


def read_job(entry, corner, netlist, folder):
    """Measures the outputs of a finished job and writes result.json."""
    if entry.is_flop:
        result = sequential.result(entry.name, corner, folder, digest(netlist, corner, flop=True))
        (Path(folder) / "result.json").write_text(json.dumps(result, indent=1) + "\n")
        return result
    view = CellView.of(entry)
    runs = plan(view)
    folder = Path(folder)
    leak_rows = read_leakage(folder / "leakage.txt", view, corner.vdd)
    leakage = {_key(levels): watts for levels, watts in leak_rows}
    names = probes(view)
    measured = {}
    for run in runs:
        waves = spice.read_columns(folder / run.file, names)
        try:
            measured[run.index] = measure_run(view, run, waves, corner.vdd, leakage)
        except measure.MeasureError as error:
            raise measure.MeasureError(f"{view.name} at {corner.name}, run {run.index} of {folder / 'deck.sp'} "
                                       f"({run.pin} with {dict(run.state)}, {run.slew_ns} ns, "
                                       f"{run.load_ff} fF): {error}") from None
    result = {
        "cell": view.name, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
        "digest": digest(netlist, corner), "function": view.function, "inputs": view.inputs,
        "ports": view.ports, "outputs": view.outputs,
        "slews_ns": list(SLEWS_NS), "loads_ff": list(LOADS_FF),
        "arcs": tables(view, runs, measured),
        "capacitance": capacitances(view, runs, measured, corner.vdd),
        "leakage": [{"levels": levels, "watts": watts} for levels, watts in leak_rows],
        "runs": len(runs),
    }
    (folder / "result.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def current(folder, netlist, corner, flop=False):
    """The stored result when it was made from this netlist, corner and conditions."""
    path = Path(folder) / "result.json"
    if not path.is_file():
        return None
    try:
        stored = json.loads(path.read_text())
    except json.JSONDecodeError:
        return None
    return stored if stored.get("digest") == digest(netlist, corner, flop) else None


def netlist_of(entry, extracted):
    netlist = Path(extracted) / f"{entry.name}.spice"
    if not netlist.is_file():
        raise spice.SimulationError(f"no extracted netlist {netlist}: run signoff extract first")
    return netlist


def stored(entry, corner, extracted, out):
    """The current result of one cell and corner; stops when it is missing or stale."""
    netlist = netlist_of(entry, extracted)
    folder = Path(out) / corner.name / entry.name
    result = current(folder, netlist, corner, entry.is_flop)
    if result is None:
        raise spice.SimulationError(f"{folder}/result.json is missing or older than {netlist}: "
                                    f"run characterise first")
    return result


def characterise(entries, corners, extracted, out, count=None, force=False):
    """Runs every cell at every corner; returns {(cell, corner): result}.

    The flip-flop's jobs are the longest, so they are started first.
    """
    jobs, readers, results = [], {}, {}
    for corner in corners:
        for entry in entries:
            netlist = netlist_of(entry, extracted)
            folder = Path(out) / corner.name / entry.name
            stored = None if force else current(folder, netlist, corner, entry.is_flop)
            if stored:
                results[(entry.name, corner.name)] = stored
                continue
            each = job(entry, corner, netlist, folder)
            jobs.append(each)
            readers[each.name] = (entry, corner, netlist, folder)
    jobs.sort(key=lambda each: each.drive is None)
    done = spice.run_all(jobs, count, after=lambda each: read_job(*readers[each.name]))
    for name, result in done.items():
        results[(result["cell"], result["corner"])] = result
    return results, jobs


def cost_table(corners, jobs, wall_seconds):
    """Core-minutes of each corner against the budget, as printed lines."""
    lines = [f"{'corner':<14} {'jobs':>4} {'runs':>5} {'core-min':>8} {'budget':>6}"]
    for corner in corners:
        mine = [job for job in jobs if job.name.startswith(corner.name + "/")]
        runs = sum(job.runs or len(job.outputs) - 1 for job in mine)
        minutes = sum(job.seconds for job in mine) / 60
        lines.append(f"{corner.name:<14} {len(mine):>4} {runs:>5} {minutes:>8.2f} {BUDGET_CORE_MINUTES:>6g}")
    lines.append(f"characterisation took {wall_seconds:.0f} s on {spice.workers()} workers"
                 + ("" if jobs else "; every result was current"))
    return lines
