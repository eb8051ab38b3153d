# -----------------------------------------------------------------------------
# test_model.py   Known answers of the stage cascade model
# -----------------------------------------------------------------------------

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from hogback.model import Cascade, ModelError, Stage, stage_from_record

ROOT = Path(__file__).resolve().parents[1]


def stage(name="one", gain_open=10.0, f=2.5, alpha_open=-50.0, tau_open=0.0, noise_out=20e-9):
    return Stage(name, gain_open, f, alpha_open, tau_open, noise_out)


# -----------------------------------------------------------------------------
# One stage by hand
# -----------------------------------------------------------------------------

def test_closed_loop_gain_cubic_and_pole():
    single = stage(tau_open=1e-9)
    assert single.gain  == pytest.approx(4.0, rel=1e-12)
    assert single.alpha == pytest.approx(-50.0 / 2.5 ** 4, rel=1e-12)
    assert single.alpha == pytest.approx(-1.28, rel=1e-12)
    assert single.tau   == pytest.approx(0.4e-9, rel=1e-12)


def test_cubic_matches_the_solved_feedback_loop():
    # y = a e + a3 e^3 with e = x - beta y, solved point by point
    a, f, a3 = 10.0, 2.5, -50.0
    beta = (f - 1.0) / a
    x = np.linspace(-0.02, 0.02, 81)
    y = np.array([brentq(lambda out: a * (v - beta * out) + a3 * (v - beta * out) ** 3 - out,
                         -1.0, 1.0, xtol=1e-15) for v in x])
    _, c1, _, c3 = np.polyfit(x, y, 3)[::-1]
    single = stage(gain_open=a, f=f, alpha_open=a3)
    assert c1 == pytest.approx(single.gain, rel=1e-6)
    assert c3 == pytest.approx(single.alpha, rel=1e-2)


def test_from_closed_inverts_the_loop():
    single = Stage.from_closed("one", 4.0, 2.5, -1.28, 0.4e-9, 20e-9)
    assert single.gain_open  == pytest.approx(10.0)
    assert single.alpha_open == pytest.approx(-50.0)
    assert single.tau_open   == pytest.approx(1e-9)


def test_pole_sets_gain_at_its_corner():
    single = stage(tau_open=2.5 / (2 * math.pi * 10e6))
    cascade = Cascade([single])
    assert cascade.gain_db(10e6) == pytest.approx(20 * math.log10(4.0) - 10 * math.log10(2.0),
                                                  abs=1e-9)


def test_im3_and_sfdr_of_one_stage():
    # 0.8 V p-p of two tones: 0.2 V each at the output, 0.05 V at the input
    cascade = Cascade([stage()])
    assert cascade.im3_dbc(0.8) == pytest.approx(20 * math.log10(0.75 * 1.28 * 0.05 ** 3 / 0.2),
                                                 abs=1e-9)
    assert cascade.im3_dbc(0.8) == pytest.approx(-64.437, abs=1e-3)

    # 0.2 V p-p of one tone: 0.1 V at the output, 0.025 V at the input
    assert cascade.sfdr_db(0.2) == pytest.approx(-20 * math.log10(0.25 * 1.28 * 0.025 ** 3 / 0.1),
                                                 abs=1e-9)
    assert cascade.sfdr_db(0.2) == pytest.approx(86.02, abs=1e-2)


def test_im3_matches_a_two_tone_waveform():
    single = stage()
    cascade = Cascade([single])
    tone_in = 0.2 / single.gain
    time = np.arange(4000) / 4000 * 10e-6
    x = tone_in * (np.cos(2 * math.pi * 4.9e6 * time) + np.cos(2 * math.pi * 5.1e6 * time))
    y = single.gain * x + single.alpha * x ** 3

    def amplitude(frequency):
        return 2 * abs(np.mean(y * np.exp(-2j * math.pi * frequency * time)))

    expected = 20 * math.log10(amplitude(4.7e6) / amplitude(4.9e6))
    # the waveform also holds the cubic's compression of the fundamentals
    assert cascade.im3_dbc(0.8) == pytest.approx(expected, abs=0.05)


# -----------------------------------------------------------------------------
# Cascades
# -----------------------------------------------------------------------------

def test_two_stage_noise_referred_to_the_input():
    first  = stage("first",  gain_open=10.0, f=2.0, noise_out=20e-9)
    second = stage("second", gain_open=3.0,  f=1.0, noise_out=30e-9)
    cascade = Cascade([first, second])
    # (20 / 5)^2 + (30 / 15)^2 = 20 nV^2/Hz
    assert cascade.input_noise() == pytest.approx(math.sqrt(20.0) * 1e-9, rel=1e-12)
    assert cascade.integrated_noise((0.1e6, 20e6)) == pytest.approx(
        math.sqrt(20.0) * 1e-9 * math.sqrt(19.9e6), rel=1e-9)


def test_later_stage_noise_is_divided_by_the_gain_ahead():
    quiet = stage("first", noise_out=0.0)
    cascade = Cascade([quiet, stage("second", noise_out=40e-9)])
    assert cascade.input_noise() == pytest.approx(40e-9 / 16.0, rel=1e-12)


def test_im3_rises_three_to_one_with_level():
    cascade = Cascade([stage("first", tau_open=2e-9),
                       stage("second", gain_open=5.0, f=3.0, alpha_open=-2.0, tau_open=1e-9),
                       stage("third", gain_open=12.0, f=8.0, alpha_open=-0.5, tau_open=3e-9)])
    low, high = 0.1, 1.0
    product_low  = 20 * math.log10(low / 4)  + cascade.im3_dbc(low)
    product_high = 20 * math.log10(high / 4) + cascade.im3_dbc(high)
    assert product_high - product_low == pytest.approx(3 * 20.0, abs=1e-6)
    assert cascade.im3_dbc(high) - cascade.im3_dbc(low) == pytest.approx(40.0, abs=1e-6)


def test_stage_cubics_add_in_phase_at_low_frequency():
    first, second = stage("first"), stage("second", gain_open=5.0, f=1.0, alpha_open=-3.0)
    both = Cascade([first, second])
    tone_out = 0.2
    tone_in = tone_out / (first.gain * second.gain)
    spur = (0.75 * first.alpha * tone_in ** 3 * second.gain
            + 0.75 * second.alpha * (tone_in * first.gain) ** 3)
    assert both.im3_dbc(0.8) == pytest.approx(20 * math.log10(abs(spur) / tone_out), abs=1e-6)


# -----------------------------------------------------------------------------
# Block results
# -----------------------------------------------------------------------------

RECORD = {"name": "stage1", "gain": 5.6, "f": 1.2, "alpha": -15.0, "tau_s": 1e-9,
          "noise_out_v": 17e-9}


def test_record_gives_its_stage():
    single = stage_from_record(RECORD)
    assert single.gain  == pytest.approx(5.6)
    assert single.alpha == pytest.approx(-15.0)
    assert single.tau   == pytest.approx(1e-9)


def test_missing_block_result_fails():
    record = {key: value for key, value in RECORD.items() if key != "alpha"}
    with pytest.raises(ModelError, match="stage1: missing alpha"):
        stage_from_record(record)


@pytest.mark.parametrize("value", ["garbled", None, "1.2.3"])
def test_garbled_block_result_fails(value):
    with pytest.raises(ModelError, match="noise_out_v is not a number"):
        stage_from_record(dict(RECORD, noise_out_v=value))


@pytest.mark.parametrize("key, value", [("gain", float("nan")), ("f", 0.5), ("noise_out_v", -1e-9)])
def test_impossible_block_result_fails(key, value):
    with pytest.raises(ModelError, match="stage1"):
        stage_from_record(dict(RECORD, **{key: value}))


def test_empty_cascade_fails():
    with pytest.raises(ModelError, match="no stage"):
        Cascade([])


def test_bench_outside_signoff_exits_nonzero():
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "model.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "not run by signoff" in result.stderr
    assert "noise_error_db" not in result.stdout
