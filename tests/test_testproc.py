# -----------------------------------------------------------------------------
# test_testproc.py   Tests of the production gain test procedure
# -----------------------------------------------------------------------------

import math
import os
import random
import subprocess
import sys
from pathlib import Path

import pytest

from hogback.testproc import ProcedureError, Reading, measure_gains, parse_log

ROOT = Path(__file__).resolve().parents[1]
POST = ROOT / "benches" / "testmode_post.py"
LOG = ROOT / "tests" / "cases" / "testmode_run.log"

GAINS   = (4.0, 2.1, 1.85)
OFFSETS = (0.8e-3, -3.1e-3, 5.2e-3, -11.4e-3)
LEVELS  = (1.4, 1.9)


def bench_readings(gains=GAINS, offsets=OFFSETS, levels=LEVELS):
    """Bus readings of an amplifier behind a 1/20 attenuator centred on 1.65 V."""
    readings = []
    for tin in levels:
        cascade = 1.0
        for tap in range(4):
            if tap:
                cascade *= gains[tap - 1]
            readings.append(Reading(tap, tin, offsets[tap] + cascade * (tin - 1.65) / 20.0))
    return readings


def replaced(readings, index, **fields):
    readings = list(readings)
    readings[index] = readings[index]._replace(**fields)
    return readings


# -----------------------------------------------------------------------------
# Known answer
# -----------------------------------------------------------------------------

def test_known_gains():
    # d = 25 mV at the input, then x4, x2.1, x1.85: 100, 210, 388.5 mV.
    report = measure_gains(bench_readings())
    assert report.differences_v == pytest.approx((0.025, 0.1, 0.21, 0.3885), rel=1e-9)
    assert report.stage_gains == pytest.approx(GAINS, rel=1e-9)
    assert report.gain == pytest.approx(15.54, rel=1e-9)
    assert report.gain_db == pytest.approx(23.82902, abs=1e-5)
    assert (report.tin_low_v, report.tin_high_v) == (1.4, 1.9)


def test_unequal_stage_gains_keep_their_order():
    report = measure_gains(bench_readings(gains=(1.85, 2.1, 4.0)))
    assert report.stage_gains == pytest.approx((1.85, 2.1, 4.0), rel=1e-9)


def test_shuffled_readings_give_same_answer():
    expected = measure_gains(bench_readings())
    shuffle = random.Random(5)
    for _ in range(20):
        readings = bench_readings()
        shuffle.shuffle(readings)
        assert measure_gains(readings) == expected
    assert measure_gains(bench_readings()[::-1]) == expected


def test_swapped_bus_at_output_tap_fails():
    readings = [reading._replace(bus_v=-reading.bus_v) if reading.tap == 3 else reading
                for reading in bench_readings()]
    with pytest.raises(ProcedureError, match="not positive"):
        measure_gains(readings)


def test_swapped_levels_at_output_tap_fail():
    swap = {1.4: 1.9, 1.9: 1.4}
    readings = [reading._replace(tin_v=swap[reading.tin_v]) if reading.tap == 3 else reading
                for reading in bench_readings()]
    with pytest.raises(ProcedureError, match="not positive"):
        measure_gains(readings)


# -----------------------------------------------------------------------------
# Bad readings
# -----------------------------------------------------------------------------

def test_missing_reading_fails():
    readings = bench_readings()
    del readings[6]
    with pytest.raises(ProcedureError, match="tap 2: 1 reading.*missing"):
        measure_gains(readings)


def test_duplicated_reading_fails():
    readings = bench_readings()
    with pytest.raises(ProcedureError, match="tap 1: 3 readings.*duplicated"):
        measure_gains(readings + [readings[1]])
    with pytest.raises(ProcedureError, match="tap 1: both readings at tin = 1.4"):
        measure_gains(replaced(readings, 5, tin_v=1.4, bus_v=readings[1].bus_v))


def test_nan_reading_fails():
    with pytest.raises(ProcedureError, match="bus is not a finite number"):
        measure_gains(replaced(bench_readings(), 3, bus_v=math.nan))
    with pytest.raises(ProcedureError, match="tin is not a finite number"):
        measure_gains(replaced(bench_readings(), 0, tin_v=math.nan))


def test_garbled_reading_fails():
    with pytest.raises(ProcedureError, match="expected \\(tap, tin_v, bus_v\\)"):
        measure_gains(bench_readings()[:7] + [(3, 1.9)])
    with pytest.raises(ProcedureError, match="tap must be one of"):
        measure_gains(replaced(bench_readings(), 0, tap=4))


def test_equal_tin_levels_fail():
    with pytest.raises(ProcedureError, match="equal tin levels"):
        measure_gains(bench_readings(levels=(1.65, 1.65)))


def test_tin_levels_differing_between_taps_fail():
    with pytest.raises(ProcedureError, match="tap 2: tin levels 1.4 and 2 V differ"):
        measure_gains(replaced(bench_readings(), 6, tin_v=2.0))


def test_zero_input_difference_fails():
    readings = replaced(bench_readings(), 4, bus_v=bench_readings()[0].bus_v)
    with pytest.raises(ProcedureError, match="zero input difference"):
        measure_gains(readings)


# -----------------------------------------------------------------------------
# Log parser
# -----------------------------------------------------------------------------

def test_log_parses():
    readings, normal_gain_db = parse_log(LOG.read_text())
    assert normal_gain_db == 23.84
    assert len(readings) == 8
    assert Reading(3, 1.9, 0.18285) in readings
    assert measure_gains(readings).gain == pytest.approx(15.54, rel=1e-9)


@pytest.mark.parametrize("line, message", [
    ("tap_reading tap=1 tin=1.9 bus=",             "line 1: garbled tap reading"),
    ("tap_reading tap=1 tin=1.9",                  "line 1: garbled tap reading"),
    ("tap_reading tap=one tin=1.9 bus=0.1",        "line 1: tap must be one of"),
    ("tap_reading tap=1 tin=1.9 bus=0.1.2",        "line 1: bus is not a number"),
    ("tap_reading tap=1 tin=1.9 bus=nan",          "line 1: bus is not finite"),
    ("normal_gain_db = failed",                    "line 1: normal_gain_db is not a number"),
    ("normal_gain_db = 23.8 at= 1e5",              "line 1: garbled normal gain"),
])
def test_garbled_log_line_fails(line, message):
    with pytest.raises(ProcedureError, match=message):
        parse_log(line + "\n" + LOG.read_text())


def test_log_missing_lines_fail():
    text = LOG.read_text()
    without_gain = "\n".join(line for line in text.splitlines()
                             if not line.startswith("normal_gain_db"))
    without_taps = "\n".join(line for line in text.splitlines()
                             if not line.startswith("tap_reading"))
    with pytest.raises(ProcedureError, match="no normal_gain_db line"):
        parse_log(without_gain)
    with pytest.raises(ProcedureError, match="no tap_reading lines"):
        parse_log(without_taps)
    with pytest.raises(ProcedureError, match="more than once"):
        parse_log(text + "normal_gain_db = 23.9\n")


# -----------------------------------------------------------------------------
# Post script
# -----------------------------------------------------------------------------

def run_post(folder):
    environment = dict(os.environ)
    environment.pop("SIGNOFF_DIR", None)
    if folder is not None:
        environment["SIGNOFF_DIR"] = str(folder)
    return subprocess.run([sys.executable, str(POST)], cwd=folder or ROOT, env=environment,
                          capture_output=True, text=True)


def test_post_script_prints_figures(tmp_path):
    (tmp_path / "run.log").write_text(LOG.read_text())
    run = run_post(tmp_path)
    assert run.returncode == 0, run.stderr

    figures = dict(line.split(" = ") for line in run.stdout.splitlines())
    assert set(figures) == {"test_gain_db", "stage1_gain", "stage2_gain", "stage3_gain",
                            "gain_error_db"}
    assert float(figures["test_gain_db"]) == pytest.approx(23.82902, abs=1e-4)
    assert float(figures["stage1_gain"]) == pytest.approx(4.0, rel=1e-5)
    assert float(figures["stage2_gain"]) == pytest.approx(2.1, rel=1e-5)
    assert float(figures["stage3_gain"]) == pytest.approx(1.85, rel=1e-5)
    assert float(figures["gain_error_db"]) == pytest.approx(23.84 - 23.82902, abs=1e-4)


def test_post_script_fails_on_bad_log(tmp_path):
    text = LOG.read_text().replace("tap_reading tap=2 tin=1.900000e+00 bus=1.102000e-01\n", "")
    (tmp_path / "run.log").write_text(text)
    run = run_post(tmp_path)
    assert run.returncode != 0
    assert "tap 2: 1 reading" in run.stderr
    assert run.stdout == ""


def test_post_script_fails_without_log(tmp_path):
    run = run_post(tmp_path)
    assert run.returncode != 0
    assert "cannot read" in run.stderr

    run = run_post(None)
    assert run.returncode != 0
    assert "SIGNOFF_DIR is not set" in run.stderr
