# ----------------------------------------------------------------------------
# test_margins.py    Swing, noise margin and flip level measures
# ----------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from uxel_sizer import benches, catalogue, margins
from uxel_sizer.margins import BenchError

VDD = 5.0
STEP = 0.01


def sweep_points(vdd=VDD, step=STEP):
    return [round(index * step, 6) for index in range(round(vdd / step) + 1)]


def logistic(x, middle=2.5, spread=0.5, vdd=VDD):
    return vdd / (1 + math.exp(-(x - middle) / spread))


# ----------------------------------------------------------------------------
# Analytic transfer curve
# ----------------------------------------------------------------------------
# Vout = vdd / (1 + exp(-(Vin - 2.5) / 0.5)) has slope vdd/0.5 * p(1 - p),
# with p = Vout/vdd. The slope is 1 where p(1 - p) = 0.5/5 = 0.1, so
# p = (1 -+ sqrt(0.6)) / 2 = 0.112702 and 0.887298, and
# Vin = 2.5 + 0.5 ln(p / (1 - p)) = 1.468310 V and 3.531690 V.
# VOL = 5 / (1 + e^5) = 0.033464 V and VOH = 4.966536 V, so both margins
# are 1.434846 V, 28.697 percent of vdd.

HAND_VIL = 1.468310
HAND_VIH = 3.531690
HAND_NM_PCT = 28.697


def test_unity_gain_points_of_the_analytic_curve():
    inputs = sweep_points()
    low, high = margins.unity_gain_points(inputs, [logistic(x) for x in inputs])
    assert low == pytest.approx(HAND_VIL, abs=0.002)
    assert high == pytest.approx(HAND_VIH, abs=0.002)


def test_noise_margin_of_the_analytic_curve():
    inputs = sweep_points()
    curve = margins.transfer(inputs, [logistic(x) for x in inputs], VDD, high_at_top=True)
    assert curve.nm_pct == pytest.approx(HAND_NM_PCT, abs=0.05)
    assert curve.swing_pct == pytest.approx(100 * (4.966536 - 0.033464) / VDD, abs=1e-3)


def test_inverting_rail_has_the_same_margins():
    inputs = sweep_points()
    curve = margins.transfer(inputs, [VDD - logistic(x) for x in inputs], VDD, high_at_top=False)
    assert curve.nm_pct == pytest.approx(HAND_NM_PCT, abs=0.05)
    assert curve.swing_pct > 98


def test_rail_switching_the_wrong_way_has_negative_swing():
    inputs = sweep_points()
    curve = margins.transfer(inputs, [logistic(x) for x in inputs], VDD, high_at_top=False)
    assert curve.swing_pct < -98


def test_downward_sweep_gives_the_same_points():
    inputs = sweep_points()[::-1]
    low, high = margins.unity_gain_points(inputs, [logistic(x) for x in inputs])
    assert (low, high) == pytest.approx((HAND_VIL, HAND_VIH), abs=0.002)


def test_unequal_margins_pick_the_smaller():
    inputs = sweep_points()
    shifted = [logistic(x, middle=2.0) for x in inputs]
    curve = margins.transfer(inputs, shifted, VDD, high_at_top=True)
    assert curve.nm_low < curve.nm_high
    assert curve.nm_pct == pytest.approx(100 * curve.nm_low / VDD)


def test_rail_that_never_switches_fails():
    inputs = sweep_points()
    with pytest.raises(BenchError, match="slope never reaches 1"):
        margins.unity_gain_points(inputs, [0.5 * x for x in inputs])


def ramp(inputs, slope):
    return [slope * min(max(x - 2.0, 0.0), 1.0) for x in inputs]


def test_slope_just_over_one_is_found():
    inputs = sweep_points()
    low, high = margins.unity_gain_points(inputs, ramp(inputs, 1.01))
    assert low == pytest.approx(2.005, abs=0.002)
    assert high == pytest.approx(2.995, abs=0.002)


def test_slope_just_under_one_fails():
    inputs = sweep_points()
    with pytest.raises(BenchError, match="slope never reaches 1"):
        margins.unity_gain_points(inputs, ramp(inputs, 0.99))


# ----------------------------------------------------------------------------
# Worst pick
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("values", [[("Y up", 41.0), ("Y_N down", 39.5)],
                                    [("Y_N down", 39.5), ("Y up", 41.0)]])
def test_least_picks_the_smaller_in_either_order(values):
    assert margins.least(values) == ("Y_N down", 39.5)


def test_least_of_nothing_fails():
    with pytest.raises(BenchError):
        margins.least({})


# ----------------------------------------------------------------------------
# Sweep files
# ----------------------------------------------------------------------------

def write_sweep(path, inputs, rails):
    names = ["v-sweep"] + [f"v({net})" for net in rails]
    rows = [" ".join(names)]
    for index, x in enumerate(inputs):
        rows.append(" ".join(f"{value:.8e}" for value in [x] + [rails[net][index] for net in rails]))
    path.write_text("\n".join(rows) + "\n")


def test_whole_sweep_reads(tmp_path):
    inputs = sweep_points()
    write_sweep(tmp_path / "s.txt", inputs, {"y": inputs, "yn": inputs})
    read, rails = margins.read_sweep(tmp_path / "s.txt", ["y", "yn"], VDD, STEP, rising=True)
    assert len(read) == len(inputs) and list(rails) == ["y", "yn"]


def test_sweep_with_a_missing_point_fails(tmp_path):
    inputs = sweep_points()
    del inputs[250]
    write_sweep(tmp_path / "s.txt", inputs, {"y": inputs})
    with pytest.raises(BenchError, match="sweep points"):
        margins.read_sweep(tmp_path / "s.txt", ["y"], VDD, STEP, rising=True)


def test_sweep_with_a_point_off_its_step_fails(tmp_path):
    inputs = sweep_points()
    inputs[100] += 0.0002
    write_sweep(tmp_path / "s.txt", inputs, {"y": inputs})
    with pytest.raises(BenchError, match="point 101"):
        margins.read_sweep(tmp_path / "s.txt", ["y"], VDD, STEP, rising=True)


def test_sweep_in_the_wrong_direction_fails(tmp_path):
    inputs = sweep_points()
    write_sweep(tmp_path / "s.txt", inputs, {"y": inputs})
    with pytest.raises(BenchError, match="point 1 "):
        margins.read_sweep(tmp_path / "s.txt", ["y"], VDD, STEP, rising=False)


def test_garbled_sweep_fails(tmp_path):
    inputs = sweep_points()
    write_sweep(tmp_path / "s.txt", inputs, {"y": inputs})
    text = (tmp_path / "s.txt").read_text().splitlines()
    text[40] = text[40].replace("e", "x", 1)
    (tmp_path / "s.txt").write_text("\n".join(text))
    with pytest.raises(BenchError, match="not a number"):
        margins.read_sweep(tmp_path / "s.txt", ["y"], VDD, STEP, rising=True)


def test_missing_sweep_file_fails(tmp_path):
    with pytest.raises(BenchError, match="no ngspice output"):
        margins.read_sweep(tmp_path / "none.txt", ["y"], VDD, STEP, rising=True)


# ----------------------------------------------------------------------------
# dc figures of a cell
# ----------------------------------------------------------------------------
# dbuf_1 has one case with two rails and two directions. One curve at a time
# is made worse, and the figure must follow it.

def write_dbuf_sweeps(folder, worse):
    case = benches.dc_cases(catalogue.get("dbuf_1"))[0]
    up = sweep_points()
    for direction, name in benches.sweep_files(case).items():
        inputs = up if direction == "up" else up[::-1]
        rails = {}
        for port, net in (("Y", "dbuf_1_y"), ("Y_N", "dbuf_1_yn")):
            middle = 3.0 if (port, direction) == worse else 2.5
            curve = [logistic(x, middle=middle) for x in inputs]
            rails[net] = curve if port == "Y" else [VDD - value for value in curve]
        write_sweep(folder / name, inputs, rails)


@pytest.mark.parametrize("worse", [("Y", "up"), ("Y_N", "down"), ("Y_N", "up"), ("Y", "down")])
def test_dc_figures_follow_the_worst_rail_and_direction(tmp_path, worse):
    write_dbuf_sweeps(tmp_path, worse)
    figures, details = benches.dc_figures(tmp_path, VDD, [catalogue.get("dbuf_1")])
    nm = float(next(line for line in figures if line.startswith("dbuf_1_nm_pct")).split("=")[1])
    assert nm < HAND_NM_PCT - 5
    assert f"{worse[0]}, sweep {worse[1]}" in next(line for line in details if "nm worst" in line)


def test_dc_figures_fail_on_a_missing_sweep(tmp_path):
    write_dbuf_sweeps(tmp_path, ("Y", "up"))
    next(tmp_path.glob("*down.txt")).unlink()
    with pytest.raises(BenchError, match="no ngspice output"):
        benches.dc_figures(tmp_path, VDD, [catalogue.get("dbuf_1")])


# ----------------------------------------------------------------------------
# Tie levels
# ----------------------------------------------------------------------------

def test_tie_line_reads(tmp_path):
    (tmp_path / "tie.txt").write_text("4.9 0.1\n")
    assert margins.read_tie(tmp_path / "tie.txt") == (4.9, 0.1)


def test_missing_tie_file_fails(tmp_path):
    with pytest.raises(BenchError, match="no tie output"):
        margins.read_tie(tmp_path / "tie.txt")


@pytest.mark.parametrize("text", ["4.9 high\n", "4.9\n", "4.9 0.1 0.1\n", "4,9 0.1\n", ""])
def test_garbled_tie_line_fails(tmp_path, text):
    (tmp_path / "tie.txt").write_text(text)
    with pytest.raises(BenchError):
        margins.read_tie(tmp_path / "tie.txt")


def test_two_tie_lines_fail(tmp_path):
    (tmp_path / "tie.txt").write_text("4.9 0.1\n4.8 0.2\n")
    with pytest.raises(BenchError, match="found 2 lines"):
        margins.read_tie(tmp_path / "tie.txt")


def test_tie_swing_by_hand():
    # (4.9 - 0.1) / 5.0 is 96 percent
    assert margins.tie_swing_pct(4.9, 0.1, 5.0) == pytest.approx(96.0)


# ----------------------------------------------------------------------------
# Flip levels
# ----------------------------------------------------------------------------

def flip_keys():
    return [case.key for case in benches.flip_cases(catalogue.get("and2_1"))]


def write_levels(path, rows):
    path.write_text("".join(f"{key} {flag} {level} {below}\n" for key, flag, level, below in rows))


def test_margin_at_the_limit():
    assert margins.FlipLevel("k", True, 3.6, 3.595).margin_pct(4.5) == pytest.approx(20.0)
    assert margins.FlipLevel("k", True, 3.605, 3.6).margin_pct(4.5) < 20.0


def test_no_flip_gives_minus_100():
    assert margins.FlipLevel("k", False, 4.5, 4.49).margin_pct(4.5) == -100


@pytest.mark.parametrize("order", [0, 1])
def test_flip_figure_takes_the_worst_path_in_either_order(tmp_path, order):
    keys = flip_keys()
    levels = {key: 2.0 for key in keys}
    worst = keys[order]
    levels[worst] = 3.0
    write_levels(tmp_path / benches.FLIP_FILE, [(key, 1, levels[key], levels[key] - 0.004) for key in keys])
    figures, details = benches.flip_figures(tmp_path, 4.5, [catalogue.get("and2_1")])
    assert figures == [f"and2_1_margin_pct = {100 * 1.5 / 4.5:.3f}"]
    worst_case = benches.flip_cases(catalogue.get("and2_1"))[order]
    assert details[-1].endswith(worst_case.describe())


def test_flip_figure_with_a_path_that_never_flips(tmp_path):
    keys = flip_keys()
    rows = [(key, 0 if index == 2 else 1, 2.0, 1.99) for index, key in enumerate(keys)]
    write_levels(tmp_path / benches.FLIP_FILE, rows)
    figures, _ = benches.flip_figures(tmp_path, 4.5, [catalogue.get("and2_1")])
    assert figures == ["and2_1_margin_pct = -100.000"]


def test_flip_file_missing_a_case_fails(tmp_path):
    keys = flip_keys()
    write_levels(tmp_path / benches.FLIP_FILE, [(key, 1, 2.0, 1.99) for key in keys[1:]])
    with pytest.raises(BenchError, match="missing"):
        margins.read_flip_levels(tmp_path / benches.FLIP_FILE, keys)


@pytest.mark.parametrize("line", ["and2_1_0 1 2.0", "and2_1_0 yes 2.0 1.9", "and2_1_0 1 2,0 1.9"])
def test_garbled_flip_file_fails(tmp_path, line):
    keys = flip_keys()
    rows = "".join(f"{key} 1 2.0 1.99\n" for key in keys[1:])
    (tmp_path / benches.FLIP_FILE).write_text(line + "\n" + rows)
    with pytest.raises(BenchError):
        margins.read_flip_levels(tmp_path / benches.FLIP_FILE, keys)


def test_missing_flip_file_fails(tmp_path):
    with pytest.raises(BenchError, match="no flip search output"):
        margins.read_flip_levels(tmp_path / benches.FLIP_FILE, flip_keys())


# ----------------------------------------------------------------------------
# Post script
# ----------------------------------------------------------------------------

def post(arguments, environment):
    script = Path(__file__).resolve().parent.parent / "benches" / "post.py"
    return subprocess.run([sys.executable, str(script), *arguments], env=environment,
                          capture_output=True, text=True)


def test_post_script_needs_a_known_bench(tmp_path):
    done = post(["ac"], dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="5.0"))
    assert done.returncode == 2 and "usage" in done.stderr


def test_post_script_needs_the_run_folder():
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    done = post(["dc"], dict(environment, SIGNOFF_VDD="5.0"))
    assert done.returncode == 2 and "SIGNOFF_DIR" in done.stderr


def test_post_script_fails_on_an_empty_run_folder(tmp_path):
    done = post(["flip"], dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="4.5"))
    assert done.returncode == 2 and "no flip search output" in done.stderr
    assert "margin_pct" not in done.stdout


def test_s2d_complement_margin_is_the_pin_level_over_vdd(tmp_path):
    # A falls from 4.5 V to 4.5 - 2.7 = 1.8 V before the latch flips: 1.8 / 4.5 = 40 %
    s2d = catalogue.get("s2d_1")
    cases = benches.flip_cases(s2d)
    write_levels(tmp_path / benches.FLIP_FILE, [(case.key, 1, 2.0 if case.rising else 2.7, 1.99) for case in cases])
    figures, details = benches.flip_figures(tmp_path, 4.5, [s2d])
    assert figures == ["s2d_1_margin_pct = 40.000"]
    assert any("A falls" in line and "A down to 1.8000 V" in line for line in details)
