# -----------------------------------------------------------------------------
# test_characterise.py   Tests of the stage block benches
# -----------------------------------------------------------------------------

import math
import shutil

import numpy as np
import pytest

from hogback import characterise
from hogback.characterise import (CORNERS, CharacteriseError, corner_frequency, fit_odd,
                                  noise_extra, parse_figure, read_figures, rhigh_ohm, rppd_ohm, spread,
                                  stage_cubics)

# -----------------------------------------------------------------------------
# Cubic fit
# -----------------------------------------------------------------------------

def test_fit_recovers_gain_and_compressive_cubic():
    x = np.linspace(-0.04, 0.04, 321)
    y = 4.0 * x - 5.0 * x ** 3 - 15.0 * x ** 5
    gain, alpha, beta = fit_odd(x, y)
    assert gain  == pytest.approx(4.0, rel=1e-9)
    assert alpha == pytest.approx(-5.0, rel=1e-6)
    assert beta  == pytest.approx(-15.0, rel=1e-3)


def test_fit_keeps_an_expansive_sign():
    x = np.linspace(-0.2, 0.2, 401)
    _, alpha, _ = fit_odd(x, 2.0 * x + 0.5 * x ** 3)
    assert alpha == pytest.approx(0.5, rel=1e-6)


def test_fit_refuses_too_few_points():
    with pytest.raises(CharacteriseError, match="too few"):
        fit_odd(np.array([0.1, 0.2]), np.array([0.2, 0.4]))


def two_stage_sweep():
    # the second stage sees the first one's output inverted, as behind a crossing
    sweep = np.linspace(-0.1, 0.1, 801)
    first_out = 4.0 * sweep - 5.0 * sweep ** 3
    second_in = -first_out
    second_out = 2.0 * second_in - 0.5 * second_in ** 3
    return sweep, [sweep, second_in], [first_out, second_out]


def test_stage_windows_follow_the_output_peak():
    sweep, inputs, outputs = two_stage_sweep()
    first, second = stage_cubics(sweep, inputs, outputs)

    # second stage input where 2 x - 0.5 x^3 = 0.4 V
    peak_in = min(root.real for root in np.roots([-0.5, 0.0, 2.0, -0.4])
                  if abs(root.imag) < 1e-12 and root.real > 0)
    assert second["amplitude_v"] == pytest.approx(peak_in, rel=1e-3)
    assert second["window_v"] == pytest.approx(1.5 * peak_in, rel=1e-3)
    assert first["alpha"] == pytest.approx(-5.0, rel=1e-4)
    assert second["alpha"] == pytest.approx(-0.5, rel=1e-4)


def test_stage_windows_need_the_output_peak():
    sweep, inputs, outputs = two_stage_sweep()
    with pytest.raises(CharacteriseError, match="0.4 V at the output"):
        stage_cubics(sweep, inputs, [outputs[0], 0.1 * outputs[1]])
    with pytest.raises(CharacteriseError, match="input of stage 1"):
        stage_cubics(sweep, inputs, outputs, span=3.0)


# -----------------------------------------------------------------------------
# Pole, spread, sheet and noise
# -----------------------------------------------------------------------------

def test_corner_of_one_pole():
    frequency = np.logspace(5, 10, 201)
    gain = 4.0 / np.sqrt(1.0 + (frequency / 80e6) ** 2)
    assert corner_frequency(frequency, gain, 1e6) == pytest.approx(80e6, rel=5e-3)


def test_corner_missing_in_the_sweep():
    frequency = np.logspace(5, 8, 61)
    with pytest.raises(CharacteriseError, match="no -3 dB point"):
        corner_frequency(frequency, 4.0 / np.sqrt(1.0 + (frequency / 1e9) ** 2), 1e6)


def test_spread_in_both_orders():
    assert spread([6.0, 4.0]) == pytest.approx(0.2)
    assert spread([4.0, 6.0]) == pytest.approx(0.2)
    assert spread([6.834, 6.529, 6.237, 7.448, 7.311]) == pytest.approx(1.211 / 13.685)


def test_rppd_sheet_and_corner():
    # stage 3 bridge: 260 x 5.34 + 70 = 1458.4 ohm
    assert rppd_ohm(1e-6, 5.34e-6, CORNERS["tt_3v3_27c"]) == pytest.approx(1458.4)
    assert rppd_ohm(1e-6, 5.34e-6, CORNERS["ss_3v0_85c"]) == \
        pytest.approx(1458.4 * 1.1 * (1 + 170e-6 * 58))
    assert rppd_ohm(1e-6, 5.34e-6, CORNERS["ff_3v6_m40c"]) < 1458.4 * 0.9


def test_rhigh_sheet_corner_and_temperature():
    # 1360 x 1.71 / 10 + 160 / 10 = 248.56 ohm; falls when hot, rises with the sheet
    assert rhigh_ohm(10e-6, 1.71e-6, CORNERS["tt_3v3_27c"]) == pytest.approx(248.56)
    hot = 1.25 * (1 - 2300e-6 * 58 + 2.1e-6 * 58 ** 2)
    assert rhigh_ohm(10e-6, 1.71e-6, CORNERS["ss_3v0_85c"]) == pytest.approx(248.56 * hot)
    cold = 0.75 * (1 + 2300e-6 * 67 + 2.1e-6 * 67 ** 2)
    assert rhigh_ohm(10e-6, 1.71e-6, CORNERS["ff_3v6_m40c"]) == pytest.approx(248.56 * cold)


def test_bridge_sums_each_sheet(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "NETLIST_DIR", tmp_path)
    (tmp_path / "hb_stage3.spice").write_text(
        "**.subckt hb_stage3 sp sn vss\n"
        "XR3 sp ra vss rppd w=1u l=5.34u m=1 b=0\n"
        "XR8 ra sn vss rhigh w=10u l=1.71u m=1 b=0\n"
        "XR5 sp sn vss rsil w=1u l=2u m=1 b=0\n"
        "XR6 sp sn\n"
        "**.ends\n.end\n")
    tt = CORNERS["tt_3v3_27c"]
    assert characterise.bridge_ohm("hb_stage3", ("XR3", "XR8"), tt) == pytest.approx(1458.4 + 248.56)
    assert characterise.bridge_ohm("hb_stage3", ("XR8", "XR3"), tt) == pytest.approx(1458.4 + 248.56)
    with pytest.raises(CharacteriseError, match="not rppd or rhigh"):
        characterise.bridge_ohm("hb_stage3", ("XR3", "XR5"), tt)
    with pytest.raises(CharacteriseError, match="garbled"):
        characterise.bridge_ohm("hb_stage3", ("XR6",), tt)
    with pytest.raises(CharacteriseError, match="no device XR9"):
        characterise.bridge_ohm("hb_stage3", ("XR3", "XR9"), tt)
    with pytest.raises(CharacteriseError, match="no resistor"):
        characterise.bridge_ohm("hb_stage3", (), tt)


def test_noise_extra_floored_at_zero():
    model = 1.0e-17
    assert noise_extra(math.sqrt(3.0e-17), model) == (pytest.approx(2.0e-17), False)
    assert noise_extra(math.sqrt(0.5e-17), model) == (0.0, True)


# -----------------------------------------------------------------------------
# Simulator logs
# -----------------------------------------------------------------------------

def test_log_line():
    assert parse_figure("stage1_gm = 5.934601e-03") == ("stage1_gm", 5.934601e-03)
    assert parse_figure("Doing analysis at TEMP = 27.000000") is None


def test_log_reads_the_last_value(tmp_path):
    log = tmp_path / "chain.log"
    log.write_text("stage1_gm = 1.0e-03\nNo. of Data Rows : 1\nstage1_gm = 5.5e-03\n")
    assert read_figures(log, ["stage1_gm"]) == {"stage1_gm": 5.5e-03}


@pytest.mark.parametrize("line", ["stage1_gm = 5.93x-03", "stage1_gm = nan", "stage1_gm =",
                                  "stage1_gm = 5.9e-03 S"])
def test_log_garbled_line(tmp_path, line):
    log = tmp_path / "chain.log"
    log.write_text(line + "\n")
    with pytest.raises(CharacteriseError, match="garbled"):
        read_figures(log, ["stage1_gm"])


def test_log_missing_figure(tmp_path):
    log = tmp_path / "chain.log"
    log.write_text("stage1_gm = 5.9e-03\n")
    with pytest.raises(CharacteriseError, match="missing stage1_cgs"):
        read_figures(log, ["stage1_gm", "stage1_cgs"])
    with pytest.raises(CharacteriseError, match="no such log"):
        read_figures(tmp_path / "absent.log", ["stage1_gm"])


# -----------------------------------------------------------------------------
# Netlists and simulator
# -----------------------------------------------------------------------------

def test_netlist_restored_or_missing(tmp_path, monkeypatch):
    monkeypatch.setattr(characterise, "NETLIST_DIR", tmp_path)
    (tmp_path / "hb_stage1.spice").write_text(
        "**.subckt hb_stage1 vdd vss\nXR1 vdd vss vss rppd w=1u l=2u\n**.ends\n.end\n")
    assert characterise.cell_text("hb_stage1").splitlines() == [
        ".subckt hb_stage1 vdd vss", "XR1 vdd vss vss rppd w=1u l=2u", ".ends"]
    assert characterise.device_geometry("hb_stage1", "XR1") == (1e-6, 2e-6, 1.0)
    with pytest.raises(CharacteriseError, match="run make netlist"):
        characterise.cell_text("hb_stage2")


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_simulator_error_fails(tmp_path):
    deck = tmp_path / "broken.sp"
    deck.write_text("* broken\nv1 a 0 1\nr1 a 0 1k\n.control\nop\n"
                    "let x = nosuchvector + 1\nprint x\n.endc\n.end\n")
    with pytest.raises(CharacteriseError, match="ngspice failed"):
        characterise.run_deck(deck)
