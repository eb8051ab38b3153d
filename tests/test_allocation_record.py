# ----------------------------------------------------------------------------
# test_allocation_record.py : schematic Rs against the allocation record
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RPPD_SHEET_OHM = 260.0
RPPD_HEADS_OHM_M = 70e-6
RHIGH_SHEET_OHM = 1360.0
RHIGH_HEADS_OHM_M = 160e-6

# stage, degeneration instances in series, resistors in one Rs (stage 3 spans
# both sides), and the deliberate trim of the drawn Rs against the program's:
# stage 3's Rs stands 2.7% under the record, with 16% of it in rhigh, which
# centres the gain over the fifteen corners (datasheet, gain over the crossed
# corners)
DEGENERATION = [("hb_stage1", ("R3",), 1.0, 1.0), ("hb_stage2", ("R3",), 1.0, 1.0),
                ("hb_stage3", ("R3", "R8", "R9"), 2.0, 0.973)]


def rppd_ohm(width, length):
    return RPPD_SHEET_OHM * length / (width + 6e-9) + RPPD_HEADS_OHM_M / width


def rhigh_ohm(width, length):
    return RHIGH_SHEET_OHM * length / (width - 40e-9) + RHIGH_HEADS_OHM_M / width


RESISTOR_OHM = {"rppd": rppd_ohm, "rhigh": rhigh_ohm}


def si(text):
    scale = {"u": 1e-6, "n": 1e-9}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def schematic_resistor(cell, name):
    text = (ROOT / "xschem" / f"{cell}.sch").read_text()
    match = re.search(rf"(rppd|rhigh)\.sym\}}[^{{]*\{{name={name} w=(\S+) l=(\S+)", text)
    if not match:
        raise AssertionError(f"{cell}: no rppd or rhigh named {name}")
    return RESISTOR_OHM[match.group(1)](si(match.group(2)), si(match.group(3)))


def recorded_rs():
    """Rs column of the output table in the allocation record."""
    text = (ROOT / "doc" / "allocation.rst").read_text()
    outputs = text.split("The program's outputs are listed below")[1]
    rows = re.findall(r"\* - (\d)\n\s+- ([\d.]+)\n\s+- ([\d.]+)\n", outputs)
    return {int(stage): float(rs) for stage, _, rs in rows}


def test_record_lists_three_stages():
    assert sorted(recorded_rs()) == [1, 2, 3]


@pytest.mark.parametrize("stage", [1, 2, 3])
def test_schematic_matches_record(stage):
    cell, names, count, trim = DEGENERATION[stage - 1]
    drawn = sum(schematic_resistor(cell, name) for name in names) / count
    assert drawn == pytest.approx(trim * recorded_rs()[stage], rel=0.01)


def test_rppd_value_known_answer():
    assert rppd_ohm(1e-6, 4.295e-6) == pytest.approx(1180.6, rel=1e-3)


def test_rhigh_value_known_answer():
    # 1360 x 1.71 / 9.96 + 160 / 10 = 249.5 ohm
    assert rhigh_ohm(10e-6, 1.71e-6) == pytest.approx(249.5, rel=1e-3)
