# -----------------------------------------------------------------------------
# test_post.py   Tests of the figures that the testbenches leave in files
# -----------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from waveforms import sine, write_wrdata
import pytest

ROOT = Path(__file__).resolve().parents[1]

FSIG   = 5e6
F1, F2 = 4.9e6, 5.1e6
VIN_PK = 0.0268
GAIN   = 15.0

NORMAL_GAIN_DB = 23.84
EXPECTED_V     = 0.010 * 10 ** (NORMAL_GAIN_DB / 20)
ZERO_INPUT_V   = -0.0217


def post(bench, folder):
    environment = dict(os.environ, PYTHONPATH=str(ROOT))
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, "-m", "hogback.post", bench], cwd=folder or ROOT,
                          env=environment, capture_output=True, text=True, timeout=60)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, equals, number = line.split()
        assert equals == "="
        values[name] = float(number)
    return values


# -----------------------------------------------------------------------------
# Function
# -----------------------------------------------------------------------------

def write_function(folder, stop=4e-6, gain=GAIN):
    # 1 ns grid as after linearize, with a start-up tail that has died by 2 us
    time = np.arange(round(stop / 1e-9) + 1) * 1e-9
    vin = sine(time, VIN_PK, FSIG, 0.3)
    vout = 0.015 + sine(time, VIN_PK * gain, FSIG, 1.9) + 0.3 * np.exp(-time / 100e-9)
    write_wrdata(folder / "function.dat", time, vin, vout)


@pytest.mark.parametrize("gain", [GAIN, GAIN / 2])
def test_function_gain_of_known_ratio(tmp_path, gain):
    write_function(tmp_path, gain=gain)
    values = figures(post("function", tmp_path))
    assert values["gain_db"] == pytest.approx(20 * math.log10(gain), abs=2e-4)
    assert values["vout_pp"] == pytest.approx(2 * VIN_PK * gain, abs=2e-4)


def test_function_short_run_fails(tmp_path):
    write_function(tmp_path, stop=1.5e-6)
    result = post("function", tmp_path)
    assert result.returncode == 1
    assert "shorter than the 2e-06 s window" in result.stderr
    assert "gain_db" not in result.stdout


def test_function_garbled_file_fails(tmp_path):
    time = np.arange(4001) * 1e-9
    write_wrdata(tmp_path / "function.dat", time, sine(time, VIN_PK, FSIG))
    result = post("function", tmp_path)
    assert result.returncode == 1
    assert "function.dat: expected 2 time/value pairs, found 2 columns" in result.stderr


# -----------------------------------------------------------------------------
# Intermodulation
# -----------------------------------------------------------------------------

def write_im3(folder, first, second, lower, upper, stop=12e-6):
    # 2 ns grid, with a start-up tail that has died by 2 us
    time = np.arange(round(stop / 2e-9) + 1) * 2e-9
    vout = (0.004 + sine(time, first, F1, 0.8) + sine(time, second, F2, 2.6)
            + sine(time, lower, 2 * F1 - F2, 0.4) + sine(time, upper, 2 * F2 - F1, -1.2)
            + 0.2 * np.exp(-time / 200e-9))
    write_wrdata(folder / "im3.dat", time, vout)


@pytest.mark.parametrize("first, second", [(0.2, 0.15), (0.15, 0.2)])
@pytest.mark.parametrize("lower, upper", [(1.2e-3, 0.3e-3), (0.3e-3, 1.2e-3)])
def test_im3_of_known_two_tone(tmp_path, first, second, lower, upper):
    write_im3(tmp_path, first, second, lower, upper)
    values = figures(post("im3", tmp_path))
    assert values["im3_dbc"] == pytest.approx(20 * math.log10(1.2e-3 / 0.15), abs=2e-3)
    assert values["tone_v"] == pytest.approx(first, abs=2e-4)


def test_im3_short_run_fails(tmp_path):
    write_im3(tmp_path, 0.2, 0.2, 1e-3, 1e-3, stop=8e-6)
    result = post("im3", tmp_path)
    assert result.returncode == 1
    assert "shorter than the 1e-05 s window" in result.stderr


# -----------------------------------------------------------------------------
# Power-up
# -----------------------------------------------------------------------------

def write_powerup(folder, order, vdd_delay, vcm_in, vod_in, error_db, zero_input=0.0, step=None):
    """30 us on a 20 ns grid: vdd ramps over 1 us after vdd_delay, outputs step into band."""
    step = 10 ** (error_db / 20) if step is None else step
    # Steps half a sample early, so rounding of the grid cannot move them
    time = np.arange(1501) * 20e-9
    vcm_in, vod_in = vcm_in - 10e-9, vod_in - 10e-9
    vdd = 3.3 * np.clip((time - vdd_delay) / 1e-6, 0.0, 1.0)
    vcm = np.where(time < vcm_in, 0.4, 1.65 + 0.006 * np.cos(2 * math.pi * 1e6 * time))
    vod_final = zero_input + step * EXPECTED_V
    vod = np.where(time < vod_in, -0.3, vod_final + 0.006 * np.sin(2 * math.pi * 0.7e6 * time))
    vod[-1] = vod_final
    vcm[-1] = 1.65
    write_wrdata(folder / f"powerup_{order}.dat", time, vdd, vcm, vod)


def write_log(folder, gain=f"{NORMAL_GAIN_DB:e}", zero_input=f"{ZERO_INPUT_V:e}"):
    (folder / "run.log").write_text("Circuit: powerup bench\n\nNo. of Data Rows : 1\n"
                                    f"normal_gain_db = {gain}\n"
                                    "Note: Starting dynamic gmin stepping\n"
                                    f"zero_input_vod = {zero_input}\n")


def write_powerup_run(folder, first, second, zero_input=ZERO_INPUT_V):
    write_powerup(folder, "vdd_first", **first, zero_input=zero_input)
    write_powerup(folder, "vddd_first", **second, zero_input=zero_input)
    write_log(folder, zero_input=f"{zero_input:e}")


# vdd reaches 90 % at 1.0 us (vdd first) or 2.9 us (vddd first); the worse
# settling comes from vod in one order and from vcm in the other
CASE_A = dict(vdd_delay=0.1e-6, vcm_in=4.0e-6, vod_in=6.5e-6, error_db=0.3)
CASE_B = dict(vdd_delay=2.0e-6, vcm_in=9.9e-6, vod_in=5.0e-6, error_db=-0.8)


@pytest.mark.parametrize("first, second, settle_first, settle_second", [
    (CASE_A, CASE_B, 5.5, 7.0),
    (CASE_B, CASE_A, 7.0, 5.5),
])
def test_powerup_takes_worse_order(tmp_path, first, second, settle_first, settle_second):
    write_powerup_run(tmp_path, first, second)
    values = figures(post("powerup", tmp_path))
    assert values["settle_vdd_first_us"] == pytest.approx(settle_first, abs=1e-3)
    assert values["settle_vddd_first_us"] == pytest.approx(settle_second, abs=1e-3)
    assert values["settle_us"] == pytest.approx(7.0, abs=1e-3)
    assert values["output_error_db"] == pytest.approx(0.8, abs=1e-3)


def test_powerup_error_follows_log_gain(tmp_path):
    # the same outputs against a gain 6 dB higher
    write_powerup_run(tmp_path, CASE_A, CASE_B)
    write_log(tmp_path, gain=f"{NORMAL_GAIN_DB + 6:e}")
    values = figures(post("powerup", tmp_path))
    assert values["output_error_db"] == pytest.approx(6.8, abs=1e-3)


@pytest.mark.parametrize("offset", [-3e-3, 0.0, 1.14e-3, 3e-3])
def test_powerup_error_ignores_offset(tmp_path, offset):
    # an input offset moves both outputs by the same amount; against the
    # settled output alone, 3 mV would read 2.3 dB
    write_powerup_run(tmp_path, CASE_A, CASE_B, zero_input=offset * 10 ** (NORMAL_GAIN_DB / 20))
    values = figures(post("powerup", tmp_path))
    assert values["output_error_db"] == pytest.approx(0.8, abs=1e-3)


@pytest.mark.parametrize("order", ["vdd_first", "vddd_first"])
@pytest.mark.parametrize("step", [0.0, -1.0])
def test_powerup_dead_or_reversed_output_fails_row(tmp_path, order, step):
    # no step (a dead stage) or a reversed one (the wrong latched state) in one order
    write_powerup_run(tmp_path, CASE_A, CASE_B)
    write_powerup(tmp_path, order, **CASE_B, zero_input=ZERO_INPUT_V, step=step)
    values = figures(post("powerup", tmp_path))
    assert values["output_error_db"] > 100


@pytest.mark.parametrize("name, keyword", [("normal_gain_db", "gain"), ("zero_input_vod", "zero_input")])
@pytest.mark.parametrize("value", ["", "high"])
def test_powerup_without_figure_in_log_fails(tmp_path, name, keyword, value):
    write_powerup_run(tmp_path, CASE_A, CASE_B)
    write_log(tmp_path, **{keyword: value})
    result = post("powerup", tmp_path)
    assert result.returncode == 1
    assert "run.log" in result.stderr and name in result.stderr
    assert "output_error_db" not in result.stdout


@pytest.mark.parametrize("missing", ["run.log", "powerup_vdd_first.dat", "powerup_vddd_first.dat"])
def test_powerup_missing_file_fails(tmp_path, missing):
    write_powerup_run(tmp_path, CASE_A, CASE_B)
    (tmp_path / missing).unlink()
    result = post("powerup", tmp_path)
    assert result.returncode == 1
    assert f"powerup: {tmp_path / missing}: no such file" in result.stderr
    assert "settle_us =" not in result.stdout


# -----------------------------------------------------------------------------
# Headroom
# -----------------------------------------------------------------------------

# trough, crest; the smallest of each group lies in a different state and column
HEADROOM = {
    "held":               (-0.40004, 0.39996),
    "swing":              (0.4, 0.4),
    "stage1_pair_short1": (1.72, 1.57),
    "stage1_pair_long1":  (1.74, 1.59),
    "stage1_pair_short2": (1.55, 1.71),
    "stage1_pair_long2":  (1.59, 1.74),
    "stage1_tail_short3": (0.423, 0.421),
    "stage1_tail_long3":  (0.394, 0.396),
    "stage2_pair_m1":     (0.469, 0.161),
    "stage2_pair_m2":     (0.163, 0.469),
    "stage2_tail_m3":     (1.043, 1.041),
    "stage3_pair_m1":     (0.233, 0.793),
    "stage3_pair_m2":     (0.791, 0.235),
    "stage3_tail_m3":     (0.749, 0.609),
    "stage3_tail_m4":     (0.611, 0.748),
    "stage3_tail_m5":     (0.746, 0.606),
    "stage3_tail_m6":     (0.605, 0.745),
    "cmfb_tail_m6":       (0.262, 0.258),
    "cmfb_tail_m11":      (0.265, 0.263),
    "cmfb_pair_m7":       (1.652, 1.214),
    "cmfb_pair_m8":       (1.197, 1.641),
    "cmfb_mirror_m9":     (0.694, 0.691),
    "cmfb_mirror_m10":    (0.412, 0.705),
    "bias_copy_m8":       (0.321, 0.322),
    "bias_copy_m10":      (0.178, 0.177),
    "switch_xq1":         (0.838, 0.388),
    "switch_xq2":         (0.389, 0.837),
}
HEADROOM_FIGURES = {
    "stage1_pair_v": 1.55, "stage1_tail_v": 0.394,
    "stage2_pair_v": 0.161, "stage2_tail_v": 1.041,
    "stage3_pair_v": 0.233, "stage3_tail_v": 0.605,
    "pair_v": 0.161, "tail_v": 0.394,
    "cmfb_tail_v": 0.258, "cmfb_pair_v": 1.197, "cmfb_mirror_v": 0.412,
    "bias_copy_v": 0.177,
    "switch_overdrive_v": 0.388,
    "trough_input": -0.0136, "crest_input": 0.0136,
}


def write_headroom(folder, columns=HEADROOM, crest_first=False):
    names = list(columns)[::-1] if crest_first else list(columns)
    rows = (1, 0) if crest_first else (0, 1)
    lines = [" ".join(["v-sweep", *names])]
    for row in rows:
        sweep = 0.0136 if row else -0.0136
        lines.append(" ".join(f"{value:.10e}" for value in [sweep, *(columns[name][row] for name in names)]))
    (folder / "headroom.dat").write_text("\n".join(lines) + "\n")


def changed(**columns):
    return {name: values for name, values in {**HEADROOM, **columns}.items() if values is not None}


@pytest.mark.parametrize("crest_first", [False, True])
def test_headroom_takes_smallest_of_each_group(tmp_path, crest_first):
    write_headroom(tmp_path, crest_first=crest_first)
    values = figures(post("headroom", tmp_path))
    assert values == pytest.approx(HEADROOM_FIGURES, abs=1e-4)


@pytest.mark.parametrize("stage", ["stage1", "stage3"])
def test_headroom_worst_pair_keeps_its_sign(tmp_path, stage):
    # a device in triode has a negative margin, which must stay negative
    name = {"stage1": "stage1_pair_long2", "stage3": "stage3_pair_m2"}[stage]
    write_headroom(tmp_path, changed(**{name: (1.0, -0.03)}))
    values = figures(post("headroom", tmp_path))
    assert values[f"{stage}_pair_v"] == pytest.approx(-0.03, abs=1e-4)
    assert values["pair_v"] == pytest.approx(-0.03, abs=1e-4)
    assert values["tail_v"] == pytest.approx(0.394, abs=1e-4)


def test_headroom_cmfb_tail_keeps_its_sign(tmp_path):
    write_headroom(tmp_path, changed(cmfb_tail_m6=(-0.272, -0.271)))
    values = figures(post("headroom", tmp_path))
    assert values["cmfb_tail_v"] == pytest.approx(-0.272, abs=1e-4)
    assert values["tail_v"] == pytest.approx(0.394, abs=1e-4)


@pytest.mark.parametrize("role, first, second", [
    ("tail", "cmfb_tail_m6", "cmfb_tail_m11"),
    ("pair", "cmfb_pair_m7", "cmfb_pair_m8"),
    ("mirror", "cmfb_mirror_m9", "cmfb_mirror_m10"),
])
@pytest.mark.parametrize("smaller_first", [False, True])
def test_headroom_cmfb_takes_either_device(tmp_path, role, first, second, smaller_first):
    low, high = (0.31, 0.33), (0.62, 0.64)
    columns = {first: low, second: high} if smaller_first else {first: high, second: low}
    write_headroom(tmp_path, changed(**columns))
    values = figures(post("headroom", tmp_path))
    assert values[f"cmfb_{role}_v"] == pytest.approx(0.31, abs=1e-4)


@pytest.mark.parametrize("smaller_first", [False, True])
def test_headroom_bias_copy_takes_either_device(tmp_path, smaller_first):
    low, high = (0.15, 0.16), (0.30, 0.31)
    columns = {"bias_copy_m8": low, "bias_copy_m10": high} if smaller_first else \
        {"bias_copy_m8": high, "bias_copy_m10": low}
    write_headroom(tmp_path, changed(**columns))
    values = figures(post("headroom", tmp_path))
    assert values["bias_copy_v"] == pytest.approx(0.15, abs=1e-4)
    assert values["cmfb_mirror_v"] == pytest.approx(0.412, abs=1e-4)


@pytest.mark.parametrize("held", [(-0.40004, 0.38), (-0.38, 0.39996), (0.4, 0.4), (-0.4, -0.4)])
def test_headroom_load_off_target_fails(tmp_path, held):
    write_headroom(tmp_path, changed(held=held))
    result = post("headroom", tmp_path)
    assert result.returncode == 1
    assert "the load is held at" in result.stderr
    assert result.stdout == ""


@pytest.mark.parametrize("columns, message", [
    (changed(stage2_tail_m3=None), "no tail device of stage2"),
    (changed(cmfb_tail_m6=None, cmfb_tail_m11=None), "no tail device of cmfb"),
    (changed(cmfb_mirror_m9=None, cmfb_mirror_m10=None), "no mirror device of cmfb"),
    (changed(switch_xq1=None, switch_xq2=None), "no switch of the load"),
    (changed(bias_copy_m8=None, bias_copy_m10=None), "no copy device of bias"),
    (changed(bias_mirror_m1=(0.5, 0.5)), "unknown column bias_mirror_m1"),
    (changed(swing=None), "no column swing"),
    (changed(stage4_pair_m1=(0.5, 0.5)), "unknown column stage4_pair_m1"),
    (changed(stage2_mirror_m4=(0.5, 0.5)), "unknown column stage2_mirror_m4"),
    (changed(cmfb_load_m5=(0.5, 0.5)), "unknown column cmfb_load_m5"),
    (changed(stage2_pair_m1=(0.469, math.nan)), "non-finite values"),
])
def test_headroom_incomplete_table_fails(tmp_path, columns, message):
    write_headroom(tmp_path, columns)
    result = post("headroom", tmp_path)
    assert result.returncode == 1
    assert message in result.stderr
    assert result.stdout == ""


def test_headroom_garbled_file_fails(tmp_path):
    write_headroom(tmp_path)
    path = tmp_path / "headroom.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0], lines[1], lines[2].rsplit(" ", 1)[0]]) + "\n")
    result = post("headroom", tmp_path)
    assert result.returncode == 1
    assert "line 3 holds 27 values for 28 names" in result.stderr


def write_headroom_sweep(folder, sweep, held, rising=True):
    """A swept table: every margin is 0.3 + 5 x, so it differs at the crest and trough."""
    names = ["v-sweep", *HEADROOM]
    rows = list(zip(sweep, held)) if rising else list(zip(sweep, held))[::-1]
    lines = [" ".join(names)]
    for x, v in rows:
        values = [x, v, 0.4] + [0.3 + 5.0 * x] * (len(names) - 3)
        lines.append(" ".join(f"{value:.10e}" for value in values))
    (folder / "headroom.dat").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("rising", [True, False])
def test_headroom_reads_states_between_rows(tmp_path, rising):
    # held = 30 x crosses -0.4 and +0.4 at x = -/+0.013333, a third of the way
    # between rows; the nearest rows would give 0.25 or 0.2 and 0.35 or 0.4
    sweep = [-0.02, -0.01, 0.0, 0.01, 0.02]
    write_headroom_sweep(tmp_path, sweep, [30.0 * x for x in sweep], rising)
    values = figures(post("headroom", tmp_path))
    assert values["crest_input"] == pytest.approx(0.013333, abs=1e-6)
    assert values["trough_input"] == pytest.approx(-0.013333, abs=1e-6)
    # the smaller of the two states is the trough's, 0.3 - 5 x 0.013333
    assert values["stage3_pair_v"] == pytest.approx(0.23333, abs=1e-4)
    assert values["switch_overdrive_v"] == pytest.approx(0.23333, abs=1e-4)


def test_headroom_load_crossing_twice_fails(tmp_path):
    sweep = [-0.02, -0.01, 0.0, 0.01, 0.02]
    write_headroom_sweep(tmp_path, sweep, [-0.6, -0.3, 0.5, 0.3, 0.6])
    result = post("headroom", tmp_path)
    assert result.returncode == 1
    assert "crosses 0.4 V 3 times" in result.stderr
    assert result.stdout == ""


def test_headroom_sweep_short_of_the_crest_fails(tmp_path):
    sweep = [-0.02, -0.01, 0.0, 0.01]
    write_headroom_sweep(tmp_path, sweep, [30.0 * x for x in sweep])
    result = post("headroom", tmp_path)
    assert result.returncode == 1
    assert "never at 0.4 V" in result.stderr
    assert result.stdout == ""


def test_headroom_missing_file_fails(tmp_path):
    result = post("headroom", tmp_path)
    assert result.returncode == 1
    assert f"headroom: {tmp_path / 'headroom.dat'}: no such file" in result.stderr
    assert result.stdout == ""


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("bench, name", [("function", "function.dat"), ("im3", "im3.dat")])
def test_missing_file_fails(tmp_path, bench, name):
    result = post(bench, tmp_path)
    assert result.returncode == 1
    assert f"{bench}: {tmp_path / name}: no such file" in result.stderr
    assert result.stdout == ""


def test_signoff_dir_unset_fails(tmp_path):
    write_function(tmp_path)
    result = post("function", None)
    assert result.returncode == 2
    assert "SIGNOFF_DIR is not set" in result.stderr
    assert result.stdout == ""


def test_unknown_bench_fails(tmp_path):
    result = post("noise", tmp_path)
    assert result.returncode == 2
    assert "usage: python3 -m hogback.post {function|im3|powerup|headroom}" in result.stderr
