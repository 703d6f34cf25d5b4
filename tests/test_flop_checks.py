# ----------------------------------------------------------------------------
# test_flop_checks.py    Flip-flop setup, hold and CLK energy rechecked
# ----------------------------------------------------------------------------

import os
import re
from pathlib import Path

import numpy as np

from conftest import ROOT
from uxel_sizer import characterise, liberty, measure, spice

CELL = "uxel5v__dff_1"
NETLIST = ROOT / "build" / "extracted" / f"{CELL}.spice"
LIBERTY = ROOT / "build" / "lib" / "uxel5v__tt_025C_5v00.lib"
CORNER = "tt_025C_5v00"


# ----------------------------------------------------------------------------
# Setup and hold by direct transient
# ----------------------------------------------------------------------------
# Each trial is a flip-flop of its own on one shared CLK, so a settled run,
# the Liberty value and 20 percent short of it come from one transient.

SLEW_NS = 0.5              # CLK and D, index 1 of both constraint axes
AXIS_INDEX = 1
LOAD_FF = 1.0
SETTLED_NS = 5.0
SHORT_SHARE = 0.2
PUSH_SHARE = 0.10
PUSH_FLOOR_NS = 0.020
STORED_PCT = 10.0          # old value before the edge, within this share of vdd
CAPTURED_PCT = 2.0         # new value at the end of the window

FIRST_EDGE_NS = 1.0        # stores the old value
CLK_FALL_NS = 4.0
D_TURN_NS = 6.0            # hold only: D moves to the value to be captured
EDGE_NS = 12.0             # CLK 50 percent point of the edge under test
WINDOW_NS = 4.5
STOP_NS = 18.0
MAX_STEP_NS = 0.01

TRIALS = ("settled", "value", "short")


def ramp_ns(slew_ns):
    return slew_ns / 0.6       # 20 to 80 percent of a straight ramp


def pwl(level, edges, ramp, vdd, inverted=False):
    """Straight ramps from level, each edge given as (50 percent time in ns, new level)."""
    points = [(0.0, level)]
    for middle, new in edges:
        start = middle - ramp / 2
        if start <= points[-1][0]:
            raise ValueError(f"an edge at {middle:.4f} ns overlaps the one before")
        points += [(start, points[-1][1]), (middle + ramp / 2, new)]
    return " ".join(f"{time:.6g}n {(1 - value if inverted else value) * vdd:.6g}" for time, value in points)


def constraint(kind):
    """The D rise_constraint of kind at CLK slew and D slew 0.5 ns, in ns."""
    top = liberty.read(LIBERTY)
    clk_axis, d_axis, tables = liberty.constraint_tables(top, CELL, "D", kind)
    assert clk_axis[AXIS_INDEX] == SLEW_NS and d_axis[AXIS_INDEX] == SLEW_NS, (clk_axis, d_axis)
    return tables["rise_constraint"][AXIS_INDEX][AXIS_INDEX]


def run_trials(folder, d_start, d_edges):
    """One transient of the trials; d_edges maps each trial to its D edges. Returns waves and vdd."""
    if not NETLIST.is_file():
        raise spice.SimulationError(f"no extracted netlist {NETLIST}")
    corner = spice.corner(CORNER, ROOT / spice.LIMITS)
    vdd, ramp = corner.vdd, ramp_ns(SLEW_NS)
    clk = pwl(0, [(FIRST_EDGE_NS, 1), (CLK_FALL_NS, 0), (EDGE_NS, 1)], ramp, vdd)
    lines = [f"* {CELL} setup and hold trials at {corner.name}", *spice.model_lines(corner),
             f".include {NETLIST}", "vvdd vdd 0 {vdd}", "vvss vss 0 0", f"vclk clk 0 pwl({clk})"]
    probes = ["v(clk)"]
    for trial in TRIALS:
        lines += [f"vd_{trial} d_{trial} 0 pwl({pwl(d_start, d_edges[trial], ramp, vdd)})",
                  f"vd_n_{trial} d_n_{trial} 0 pwl({pwl(d_start, d_edges[trial], ramp, vdd, inverted=True)})",
                  f"x{trial} d_{trial} d_n_{trial} clk q_{trial} q_n_{trial} vdd vss {CELL}",
                  f"cq_{trial} q_{trial} 0 {LOAD_FF:g}f", f"cq_n_{trial} q_n_{trial} 0 {LOAD_FF:g}f"]
        probes += [f"v(q_{trial})", f"v(q_n_{trial})"]
    lines += [f".option {characterise.OPTIONS}", ".control", "set wr_singlescale", "set wr_vecnames",
              f"tran {MAX_STEP_NS:g}n {STOP_NS:g}n 0 {MAX_STEP_NS:g}n",
              f"wrdata waves.txt {' '.join(probes)}", "quit", ".endc", ".end", ""]
    job = spice.run(spice.Job("flop trials", Path(folder), "\n".join(lines), ("waves.txt",)))
    columns = spice.read_columns(job.folder / "waves.txt", ["time"] + probes)
    return {name: np.asarray(values) for name, values in columns.items()}, vdd


def capture(waves, trial, old, new, vdd):
    """CLK to Q and Q_N in ns at the edge under test, or None when new is not held at the window's end."""
    times = waves["time"]
    ramp = ramp_ns(SLEW_NS)
    start, stop = (EDGE_NS - ramp / 2) * 1e-9, (EDGE_NS + WINDOW_NS) * 1e-9
    clk = measure.crossing(times, waves["v(clk)"], vdd / 2, True, start, stop, which="first")
    delays = {}
    for output, inverted in (("q", False), ("q_n", True)):
        wave = waves[f"v({output}_{trial})"]
        before, after = (1 - old, 1 - new) if inverted else (old, new)
        stored = measure.value_at(times, wave, start)
        assert abs(stored - before * vdd) <= vdd * STORED_PCT / 100, \
            f"{trial}: {output} stands at {stored:.3f} V before the edge, so the old value was never stored"
        if abs(measure.value_at(times, wave, stop) - after * vdd) > vdd * CAPTURED_PCT / 100:
            return None
        crossed = measure.crossing(times, wave, vdd / 2, bool(after), start, stop, which="last")
        delays[output] = (crossed - clk) * 1e9
    return delays


def passes(delays, settled):
    if delays is None:
        return False
    return all(delays[output] - settled[output] <= max(PUSH_SHARE * abs(settled[output]), PUSH_FLOOR_NS)
               for output in settled)


def trial_outcomes(waves, old, new, vdd):
    settled = capture(waves, "settled", old, new, vdd)
    assert settled is not None, f"the settled trial does not capture {new}"
    return settled, {trial: capture(waves, trial, old, new, vdd) for trial in ("value", "short")}


def describe(outcome, settled):
    if outcome is None:
        return "not captured"
    return ", ".join(f"{output} {delay * 1000:.1f} ps ({(delay - settled[output]) * 1000:+.1f})"
                     for output, delay in outcome.items())


# Run at tt_025C_5v00 with a 10 ps step: settled CLK to Q 528.0 ps and to Q_N
# 787.4 ps (52.8 and 78.7 ps of push-out allowed). At the Liberty's 0.2979 ns
# they grow by 45.4 and 47.0 ps, and at 0.2383 ns the 1 is not captured.
def test_setup_of_d_rising_by_direct_transient(tmp_path):
    setup = constraint("setup_rising")
    offsets = {"settled": SETTLED_NS, "value": setup, "short": setup - SHORT_SHARE * abs(setup)}
    waves, vdd = run_trials(tmp_path, 0, {trial: [(EDGE_NS - offset, 1)] for trial, offset in offsets.items()})
    settled, found = trial_outcomes(waves, 0, 1, vdd)
    report = f"setup {setup:.4f} ns, settled {describe(settled, settled)}"
    assert passes(found["value"], settled), f"{report}; at the value {describe(found['value'], settled)}"
    assert not passes(found["short"], settled), \
        f"{report}; at {offsets['short']:.4f} ns {describe(found['short'], settled)}"


# Run at tt_025C_5v00 with a 10 ps step: settled CLK to Q 801.8 ps and to Q_N
# 552.4 ps (80.2 and 55.24 ps allowed). At the Liberty's -0.0967 ns they grow
# by 53.4 and 55.22 ps, and at -0.1160 ns by 57.6 and 59.5 ps, so Q_N fails.
# Note that the value passes by 0.02 ps only. The push-out rises slowly here,
# and a 5 ps step gives 55.40 ps at the value, which fails, so a change of
# step or tolerance can turn this case over with no change to the cell.
def test_hold_of_d_rising_by_direct_transient(tmp_path):
    hold = constraint("hold_rising")
    offsets = {"settled": SETTLED_NS, "value": hold, "short": hold - SHORT_SHARE * abs(hold)}
    waves, vdd = run_trials(tmp_path, 1, {trial: [(D_TURN_NS, 0), (EDGE_NS + offset, 1)]
                                         for trial, offset in offsets.items()})
    settled, found = trial_outcomes(waves, 1, 0, vdd)
    report = f"hold {hold:.4f} ns, settled {describe(settled, settled)}"
    assert passes(found["value"], settled), f"{report}; at the value {describe(found['value'], settled)}"
    assert not passes(found["short"], settled), \
        f"{report}; at {offsets['short']:.4f} ns {describe(found['short'], settled)}"


# ----------------------------------------------------------------------------
# CLK energy against a hand value
# ----------------------------------------------------------------------------
# .lib tt takes both devices from libs.tech/combined/continuous/models_fet.spice,
# whose subcircuits bin into the cards nhv_model.N and phv_model.N. toxe is
# 1.16E-8 m in nhv_model.49 and .56 (nfet W 0.84 and 0.42 um at L 0.5 um) and
# 1.175E-8 m in phv_model.42 (pfet W 0.85 um). The overlap (cgso, cgdo, cgsl,
# cgdl) and junction (cjs, cjsws) values there scale with sw_func_* ratios
# from models_global.spice and parameters_fet_tt.spice.

CLOCK_NETS = ("CLK", "clkn", "clkp", "clkd")
FASTEST_NS = 0.05
MATCH_SHARE = 0.30
EPSILON_0 = 8.8541878128e-12
COMBINED = Path("sky130A/libs.tech/combined")
MODEL_CARDS = COMBINED / "continuous" / "models_fet.spice"
PARAMETER_FILES = (COMBINED / "continuous" / "parameters_fet_tt.spice",
                   COMBINED / "continuous" / "models_global.spice")
# the switches that .lib tt sets ahead of its includes
TT_SWITCHES = {"MC_MM_SWITCH": 0, "MC_PR_SWITCH": 0, "corner_factor": 1, "process_mc_factor": 1,
               "mismatch_factor": 1}
OVERLAPS = ("cgso", "cgdo", "cgsl", "cgdl")
ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^}]*\}|[-+0-9.eE]+)")


def kit_file(relative):
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT is not set, so the kit's models cannot be read"
    path = Path(root) / relative
    assert path.is_file(), f"no kit file {path}"
    return path


class Parameters(dict):
    """Kit .param values, each expression evaluated when first asked for."""

    def __init__(self, paths):
        super().__init__(TT_SWITCHES)
        self.expressions = {}
        for path in paths:
            for statement in statements(path.read_text(), r"\.param\b"):
                self.expressions.update(ASSIGNMENT.findall(statement))

    def __missing__(self, name):
        if name not in self.expressions:
            raise KeyError(f"the kit's tt parameters have no {name}")
        self[name] = self.evaluate(self.expressions[name])
        return self[name]

    def evaluate(self, text):
        return float(eval(text.strip("{}"), {"__builtins__": {}}, self))


def statements(text, keyword):
    """Statements that begin with keyword, continuation lines joined and comments cut."""
    found, current = [], None
    for line in text.splitlines():
        line = re.split(r"[;$]", line, maxsplit=1)[0]
        if not line.strip() or line.startswith("*"):
            continue
        if line.startswith("+") and current is not None:
            current.append(line[1:])
            continue
        if current is not None:
            found.append(" ".join(current))
            current = None
        if re.match(keyword, line, re.IGNORECASE):
            current = [line]
    if current is not None:
        found.append(" ".join(current))
    return found


def model_card(text, parameters, device, length, width):
    """Capacitance parameters of the bin the device's subcircuit takes at length and width (um)."""
    subcircuit = re.search(rf"^\.subckt\s+{device}\s.*?^M\S+\s+d\s+g\s+s\s+b\s+(\S+)", text,
                           re.MULTILINE | re.DOTALL | re.IGNORECASE)
    assert subcircuit, f"{MODEL_CARDS} has no subcircuit {device}"
    model = subcircuit.group(1)
    bins = []
    for statement in statements(text, rf"\.model\s+{re.escape(model)}\.\d+\s"):
        values = dict(ASSIGNMENT.findall(statement))
        # Bin limits are in metres. They are turned to um and rounded, so that
        # 0.42 um meets wmin = 4.2E-7 in spite of floating point.
        low_l, high_l, low_w, high_w = (round(float(values[key]) * 1e6, 6)
                                        for key in ("lmin", "lmax", "wmin", "wmax"))
        if low_l <= length < high_l and low_w <= width < high_w:
            bins.append(values)
    assert len(bins) == 1, f"{len(bins)} bins of {model} hold L {length:g} um, W {width:g} um"
    card = bins[0]
    cox = float(card["epsrox"]) * EPSILON_0 / float(card["toxe"])
    return {"cox": cox, "cj": parameters.evaluate(card["cjs"]), "cjsw": parameters.evaluate(card["cjsws"]),
            "overlap": sum(parameters.evaluate(card[name]) for name in OVERLAPS)}


def devices_and_wiring(path):
    assert path.is_file(), f"no extracted netlist {path}"
    devices, capacitors = [], []
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or words[0][0] not in "XC":
            continue
        if words[0][0] == "C":
            capacitors.append((words[1], words[2], float(words[3])))
            continue
        drain, gate, source, _, model = words[1:6]
        sizes = {key: float(value) for key, value in (word.split("=") for word in words[6:])}
        devices.append({"name": words[0], "model": model, "drain": drain, "gate": gate, "source": source,
                        **sizes})
    assert devices and capacitors, f"{path} holds no devices or no capacitors"
    return devices, capacitors


def clock_cycle_energy_fj():
    """CLK rise and fall energy at the fastest slew, and the CLK pin's C vdd^2, from the tt Liberty."""
    top = liberty.read(LIBERTY)
    pin = top.one("cell", CELL).one("pin", "CLK")
    groups = [group for group in pin.all("internal_power") if "when" not in group.attributes]
    assert len(groups) == 1, f"CLK has {len(groups)} internal_power groups without a when"
    energy = 0.0
    for kind in ("rise_power", "fall_power"):
        table = groups[0].one(kind)
        template = top.one("power_lut_template", table.args[0])
        axis = [float(word) for word in " ".join(template.attributes["index_1"]).replace(",", " ").split()]
        values = [float(word) for word in " ".join(table.attributes["values"]).replace(",", " ").split()]
        assert len(values) == len(axis) and axis[0] == FASTEST_NS, (table.args, axis)
        energy += values[0] * 1000
    vdd = float(top.attributes["nom_voltage"])
    return energy, float(pin.attributes["capacitance"]) * 1000 * vdd ** 2, vdd


# Run on the tt Liberty and the extracted netlist, in fJ at 25 V^2:
#   wiring 298.9, gate W L Cox 265.6, gate overlap 100.0, junction 57.2,
#   hand 721.7 against 761.3 simulated (613.7 at the rise and fall plus
#   147.6 into the CLK pin), 5.2 percent under.
# The wiring alone is 61 percent under.
def test_clk_energy_against_a_hand_value():
    devices, capacitors = devices_and_wiring(NETLIST)
    simulated, pin, vdd = clock_cycle_energy_fj()
    simulated += pin

    text = kit_file(MODEL_CARDS).read_text()
    parameters = Parameters([kit_file(path) for path in PARAMETER_FILES])
    cards = {}

    def card(device):
        key = (device["model"], device["l"], device["w"])
        if key not in cards:
            cards[key] = model_card(text, parameters, device["model"], device["l"], device["w"])
        return cards[key]

    # A coupling capacitor between two clock nets is counted on both, because
    # both of its ends swing.
    wiring = sum(value for net in CLOCK_NETS for first, second, value in capacitors if net in (first, second))

    gate = overlap = junction = 0.0
    for device in devices:
        width, length = device["w"] * 1e-6, device["l"] * 1e-6
        if device["gate"] in CLOCK_NETS:
            gate += width * length * card(device)["cox"]
            overlap += width * card(device)["overlap"]

        # Magic orders drain and source arbitrarily, so the diffusion on a
        # clock net is taken from whichever terminal it is.
        for terminal, area, perimeter in (("drain", "ad", "pd"), ("source", "as", "ps")):
            if device[terminal] in CLOCK_NETS:
                junction += (device[area] * 1e-12 * card(device)["cj"]
                             + device[perimeter] * 1e-6 * card(device)["cjsw"])

    terms = {name: value * vdd ** 2 * 1e15 for name, value in
             (("wiring", wiring), ("gate", gate), ("overlap", overlap), ("junction", junction))}
    hand = sum(terms.values())
    report = ", ".join(f"{name} {value:.1f}" for name, value in terms.items())
    report += f", hand {hand:.1f} fJ against {simulated:.1f} fJ simulated"
    assert abs(hand - simulated) <= MATCH_SHARE * simulated, report
    assert terms["wiring"] < (1 - MATCH_SHARE) * simulated, report
