# -----------------------------------------------------------------------------
# test_measure.py   Tests of the waveform measurements
# -----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np

from waveforms import sine, write_wrdata
import pytest

from hogback import measure
from hogback.measure import MeasureError

ROOT = Path(__file__).resolve().parents[1]
TESTMODE_LOG = ROOT / "tests" / "cases" / "testmode_run.log"

F1, F2 = 4.9e6, 5.1e6


def grid(count, step):
    return np.arange(count) * step


# -----------------------------------------------------------------------------
# Tone and gain
# -----------------------------------------------------------------------------

def test_tone_of_sine():
    # 5 MHz on a 1 ns grid, 1000 samples: exactly 5 periods
    time = grid(1000, 1e-9)
    values = 0.05 + sine(time, 0.37, 5e6, 0.4)
    assert measure.tone(time, values, 5e6) == pytest.approx(0.37, rel=1e-9)
    assert measure.tone(time, values, 6e6) == pytest.approx(0.0, abs=1e-12)


def test_tone_factor_two_is_caught():
    time = grid(1000, 1e-9)
    doubled = measure.tone(time, sine(time, 0.74, 5e6, 0.4), 5e6)
    assert doubled == pytest.approx(0.74, rel=1e-9)
    assert doubled != pytest.approx(0.37, rel=1e-3)


def test_gain_db_of_known_ratio():
    time = grid(2000, 1e-9)
    vin = sine(time, 0.0268, 5e6)
    vout = 0.02 + sine(time, 0.0268 * 15, 5e6, -0.9)
    assert measure.gain_db(time, vin, vout, 5e6) == pytest.approx(20 * math.log10(15), abs=1e-9)
    assert measure.gain_db(time, vout, vin, 5e6) == pytest.approx(-20 * math.log10(15), abs=1e-9)


# -----------------------------------------------------------------------------
# Intermodulation
# -----------------------------------------------------------------------------

def two_tone(first, second, lower, upper):
    # 10 us on a 2 ns grid holds whole periods of 4.7, 4.9, 5.1 and 5.3 MHz
    time = grid(5000, 2e-9)
    values = (sine(time, first, F1, 0.3) + sine(time, second, F2, 1.1)
              + sine(time, lower, 2 * F1 - F2, 2.0) + sine(time, upper, 2 * F2 - F1, -0.7))
    return time, values


@pytest.mark.parametrize("first, second", [(0.2, 0.15), (0.15, 0.2)])
@pytest.mark.parametrize("lower, upper", [(2e-3, 0.6e-3), (0.6e-3, 2e-3)])
def test_im3_picks_worse_product_against_weaker_tone(first, second, lower, upper):
    time, values = two_tone(first, second, lower, upper)
    expected = 20 * math.log10(2e-3 / 0.15)
    assert measure.im3_dbc(time, values, F1, F2) == pytest.approx(expected, abs=1e-6)


def test_im3_without_products_is_far_down():
    time, values = two_tone(0.2, 0.2, 0.0, 0.0)
    assert measure.im3_dbc(time, values, F1, F2) < -150


def test_im3_without_fundamental_fails():
    time = grid(5000, 2e-9)
    with pytest.raises(MeasureError, match="no fundamental"):
        measure.im3_dbc(time, np.zeros_like(time), F1, F2)


# -----------------------------------------------------------------------------
# Settling
# -----------------------------------------------------------------------------

def excursions(spans, final=1.0, inside=0.004):
    """10 us on a 10 ns grid within `inside` of final, pushed out by (first, stop, offset) spans of samples."""
    time = grid(1001, 10e-9)
    values = final + inside * np.cos(2 * math.pi * 3e6 * time)
    for first, stop, offset in spans:
        values[first:stop] = final + offset
    return time, values


def test_settle_time_is_last_exit():
    # out above until 3 us, out below from 4.0 to 4.2 us, back in at 4.2 us
    time, values = excursions([(0, 300, 0.05), (400, 420, -0.02)])
    assert measure.settle_time(time, values, 1.0, 0.01, 1.0e-6) == pytest.approx(3.2e-6, abs=1e-12)


def test_settle_time_ignores_excursion_before_start():
    time, values = excursions([(0, 200, 0.5)])
    assert measure.settle_time(time, values, 1.0, 0.01, 1.0e-6) == pytest.approx(1.0e-6, abs=1e-12)
    assert measure.settle_time(time, values, 1.0, 0.01, 2.5e-6) == 0.0


def test_settle_time_never_out_is_zero():
    time, values = excursions([])
    assert measure.settle_time(time, values, 1.0, 0.01, 1.0e-6) == 0.0


def test_settle_time_still_out_at_end_fails():
    time, values = excursions([(900, 1001, -0.02)])
    with pytest.raises(MeasureError, match="still outside"):
        measure.settle_time(time, values, 1.0, 0.01, 1.0e-6)


# -----------------------------------------------------------------------------
# Crossing and overlap
# -----------------------------------------------------------------------------

def triangle():
    """0 to 1 V over the first microsecond and back to 0 V over the second."""
    time = grid(21, 0.1e-6)
    return time, 1.0 - np.abs(time - 1e-6) / 1e-6


def test_crossing_rising_and_falling():
    # 0.35 V falls between samples, so the interpolation is exercised
    time, values = triangle()
    assert measure.crossing(time, values, 0.35) == pytest.approx(0.35e-6, abs=1e-15)
    assert measure.crossing(time, values, 0.35, rising=True) == pytest.approx(0.35e-6, abs=1e-15)
    assert measure.crossing(time, values, 0.35, rising=False) == pytest.approx(1.65e-6, abs=1e-15)


def test_crossing_absent_fails():
    time, values = triangle()
    with pytest.raises(MeasureError, match="no rising crossing"):
        measure.crossing(time, values, 1.5)
    ramp = time / time[-1]
    with pytest.raises(MeasureError, match="no falling crossing"):
        measure.crossing(time, ramp, 0.5, rising=False)


def pulse(count, first, last):
    values = np.zeros(count)
    values[first:last + 1] = 1.2
    return values


def test_overlap_of_known_pulses():
    # high over samples 1000 to 3000 and 2500 to 5000 on a 1 ns grid: 0.5 us together
    time = grid(6000, 1e-9)
    early, late = pulse(6000, 1000, 3000), pulse(6000, 2500, 5000)
    assert measure.overlap(time, early, late, 0.6) == pytest.approx(0.5e-6, rel=1e-9)
    assert measure.overlap(time, late, early, 0.6) == pytest.approx(0.5e-6, rel=1e-9)


def test_overlap_of_separate_pulses_is_zero():
    time = grid(6000, 1e-9)
    assert measure.overlap(time, pulse(6000, 1000, 2000), pulse(6000, 2001, 5000), 0.6) == 0.0


# -----------------------------------------------------------------------------
# Log figures
# -----------------------------------------------------------------------------

def write_log(folder, *lines):
    path = folder / "run.log"
    path.write_text("Circuit: powerup bench\n\n" + "\n".join(lines) + "\n")
    return path


def test_log_figure_present(tmp_path):
    path = write_log(tmp_path, "No. of Data Rows : 1", "normal_gain_db = 2.384000e+01", "done")
    assert measure.log_figure(path, "normal_gain_db") == 23.84


def test_log_figure_of_simulator_log():
    assert measure.log_figure(TESTMODE_LOG, "normal_gain_db") == 23.84


def test_log_figure_takes_last_of_several(tmp_path):
    path = write_log(tmp_path, "normal_gain_db = 20.5", "normal_gain_db = 23.84", "other = 4")
    assert measure.log_figure(path, "normal_gain_db") == 23.84
    path = write_log(tmp_path, "normal_gain_db = 23.84", "normal_gain_db = 20.5")
    assert measure.log_figure(path, "normal_gain_db") == 20.5


def test_log_figure_missing_fails(tmp_path):
    path = write_log(tmp_path, "normal_gain = 23.84", "normal_gain_db_tt = 23.84", "normal_gain_db 23.84")
    with pytest.raises(MeasureError, match="no line 'normal_gain_db = number'"):
        measure.log_figure(path, "normal_gain_db")


@pytest.mark.parametrize("value", ["2.38.4", "high", "nan", "inf"])
def test_log_figure_garbled_fails(tmp_path, value):
    path = write_log(tmp_path, "normal_gain_db = 23.84", f"normal_gain_db = {value}")
    with pytest.raises(MeasureError, match="garbled|no line"):
        measure.log_figure(path, "normal_gain_db")


def test_log_figure_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.log_figure(tmp_path / "run.log", "normal_gain_db")


# -----------------------------------------------------------------------------
# Waveform files
# -----------------------------------------------------------------------------

def test_read_wrdata_pairs(tmp_path):
    path = tmp_path / "two.dat"
    time = grid(50, 1e-9)
    write_wrdata(path, time, sine(time, 0.1, 5e6), sine(time, 1.5, 5e6, 0.3))
    read_time, (first, second) = measure.read_wrdata(path, 2)
    assert read_time == pytest.approx(time, abs=1e-20)
    assert first == pytest.approx(sine(time, 0.1, 5e6), abs=1e-9)
    assert second == pytest.approx(sine(time, 1.5, 5e6, 0.3), abs=1e-8)


def test_read_wrdata_wrong_column_count_fails(tmp_path):
    path = tmp_path / "two.dat"
    time = grid(50, 1e-9)
    write_wrdata(path, time, time, time)
    for columns in (1, 3):
        with pytest.raises(MeasureError, match=f"expected {columns} time/value pairs, found 4 columns"):
            measure.read_wrdata(path, columns)


def test_read_wrdata_odd_column_count_fails(tmp_path):
    path = tmp_path / "odd.dat"
    time = grid(50, 1e-9)
    np.savetxt(path, np.column_stack([time, time, time]))
    with pytest.raises(MeasureError, match="found 3 columns"):
        measure.read_wrdata(path, 1)


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_read_wrdata_non_finite_fails(tmp_path, bad):
    path = tmp_path / "bad.dat"
    time = grid(50, 1e-9)
    values = np.ones(50)
    values[20] = bad
    write_wrdata(path, time, values)
    with pytest.raises(MeasureError, match="non-finite"):
        measure.read_wrdata(path, 1)


@pytest.mark.parametrize("index, shift", [(10, 0.0), (10, -2e-9)])
def test_read_wrdata_time_not_increasing_fails(tmp_path, index, shift):
    path = tmp_path / "bad.dat"
    time = grid(50, 1e-9)
    time[index] = time[index - 1] + shift
    write_wrdata(path, time, np.ones(50))
    with pytest.raises(MeasureError, match="time does not increase"):
        measure.read_wrdata(path, 1)


def test_read_wrdata_garbled_fails(tmp_path):
    path = tmp_path / "bad.dat"
    path.write_text(" 0.0e+00  1.0e+00\n 1.0e-09  1.1e+00\n 2.0e-09  ** error\n")
    with pytest.raises(MeasureError, match="unreadable"):
        measure.read_wrdata(path, 1)
    path.write_text(" 0.0e+00  1.0e+00\n 1.0e-09  1.1e+00\n 2.0e-09\n")
    with pytest.raises(MeasureError, match="unreadable"):
        measure.read_wrdata(path, 1)


@pytest.mark.filterwarnings("ignore::UserWarning")
def test_read_wrdata_empty_or_single_row_fails(tmp_path):
    path = tmp_path / "short.dat"
    for text in ("", " 0.0e+00  1.0e+00\n"):
        path.write_text(text)
        with pytest.raises(MeasureError):
            measure.read_wrdata(path, 1)


def test_read_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        measure.read_wrdata(tmp_path / "absent.dat", 1)


def test_tone_refuses_non_uniform_grid(tmp_path):
    # simulator time points, as wrdata writes them without linearize
    path = tmp_path / "raw.dat"
    time = np.cumsum(np.r_[0.0, np.full(999, 1e-9)])
    time[500:] += 0.3e-9
    write_wrdata(path, time, sine(time, 0.37, 5e6))
    read_time, (values,) = measure.read_wrdata(path, 1)
    with pytest.raises(MeasureError, match="not uniform"):
        measure.tone(read_time, values, 5e6)


# -----------------------------------------------------------------------------
# Window
# -----------------------------------------------------------------------------

def test_window_keeps_both_ends():
    time = grid(100, 0.5)
    kept, values = measure.window(time, 2 * time, 10.0, 20.0)
    assert (kept[0], kept[-1], len(kept)) == (10.0, 20.0, 21)
    assert values == pytest.approx(2 * kept)


def test_window_too_short_fails():
    time = grid(100, 0.5)
    with pytest.raises(MeasureError, match="holds 11 points"):
        measure.window(time, time, 10.0, 15.0)
