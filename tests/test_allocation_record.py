# ----------------------------------------------------------------------------
# test_allocation_record.py : schematic Rs against the allocation record
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RPPD_SHEET_OHM = 260.0
RPPD_HEADS_OHM_M = 70e-6

# stage, degeneration instance, resistors in one Rs (stage 3 spans both sides)
DEGENERATION = [("hb_stage1", "R3", 1.0), ("hb_stage2", "R3", 1.0), ("hb_stage3", "R3", 2.0)]


def rppd_ohm(width, length):
    return RPPD_SHEET_OHM * length / (width + 6e-9) + RPPD_HEADS_OHM_M / width


def si(text):
    scale = {"u": 1e-6, "n": 1e-9}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


def schematic_resistor(cell, name):
    text = (ROOT / "xschem" / f"{cell}.sch").read_text()
    match = re.search(rf"rppd\.sym\}}[^{{]*\{{name={name} w=(\S+) l=(\S+)", text)
    if not match:
        raise AssertionError(f"{cell}: no rppd named {name}")
    return rppd_ohm(si(match.group(1)), si(match.group(2)))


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
    cell, name, count = DEGENERATION[stage - 1]
    drawn = schematic_resistor(cell, name) / count
    assert drawn == pytest.approx(recorded_rs()[stage], rel=0.01)


def test_rppd_value_known_answer():
    assert rppd_ohm(1e-6, 4.295e-6) == pytest.approx(1180.6, rel=1e-3)
