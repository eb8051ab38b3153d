# -----------------------------------------------------------------------------
# test_allocation.py   Tests of the local feedback allocation
# -----------------------------------------------------------------------------

import copy
import json
import math
import subprocess
import sys
from pathlib import Path

import pytest

from hogback.allocation import (BOLTZMANN_J_K, Infeasible, SpecError, Stage, allocate,
                                load_spec, noise_parts, parse_spec)

ROOT = Path(__file__).resolve().parents[1]
EXAMPLE = ROOT / "tests" / "cases" / "stages_example.json"

KT_27C = BOLTZMANN_J_K * 300.15


def two_stages(first, second, **top):
    """Two stages at F = 2 on the bench (gm 5 mS, Rs 200 ohm)."""
    common = {"gm_s": 5e-3, "rs_ohm": 200.0, "gamma": 1.0, "spread": 0.0}
    spec = {
        "target_gain_db": 20.0,
        "noise_max_nv": 100.0,
        "c_max": 1e6,
        "spread_max": 1e6,
        "stages": [
            {"name": "first",  **common, "gain": 3.0, "alpha": 0.0, "t0_s": 0.2e-9, "t1_s": 1e-9},
            {"name": "second", **common, "gain": 2.5, "alpha": 0.0, "t0_s": 1e-9,   "t1_s": 0.0},
        ],
    }
    spec["stages"][0].update(first)
    spec["stages"][1].update(second)
    spec.update(top)
    return spec


def example():
    return json.loads(EXAMPLE.read_text())


# -----------------------------------------------------------------------------
# Known answers
# -----------------------------------------------------------------------------

def test_linearity_bound_matches_hand_solution():
    # Open loop a1 = 3 * 2 = 6, a2 = 2.5 * 2 = 5, alpha_open1 = 0.5 * 2^4 = 8,
    # stage two linear. The gain equality 6 * 5 / (F1 F2) = 10 fixes F1 F2 = 3.
    # The objective 0.2 + 1/F2 + 1 ns wants F2 high, so F1 falls until the cubic
    # (8/6) F1^-3 reaches c_max = 0.1:
    #   F1 = (13.333)^(1/3) = 2.3713, F2 = 3 / F1 = 1.2651,
    #   Rs1 = (F1 - 1) / 5 mS = 274.26 ohm, sum tau = 0.2 + 0.79045 + 1 = 1.99045 ns.
    spec = parse_spec(two_stages({"alpha": 0.5}, {}, c_max=0.1))
    result = allocate(spec)

    f1 = (8.0 / 6.0 / 0.1) ** (1.0 / 3.0)
    f2 = 3.0 / f1
    first, second = result.stages
    assert first.f == pytest.approx(f1, rel=1e-3)
    assert second.f == pytest.approx(f2, rel=1e-3)
    assert first.rs_ohm == pytest.approx((f1 - 1.0) / 5e-3, rel=1e-3)
    assert first.gain == pytest.approx(6.0 / f1, rel=1e-3)
    assert result.tau_sum_s == pytest.approx((0.2 + 1.0 / f2 + 1.0) * 1e-9, rel=1e-3)
    assert result.gain_db == pytest.approx(20.0, abs=1e-6)
    assert result.cubic == pytest.approx(0.1, rel=1e-3)
    assert result.active == ("linearity",)


def test_noise_parts_match_budget():
    # Stage 1 at gm 6 mS, Rs 100 ohm, A 4 (a = 6.4, F = 1.6), 27 C:
    #   pair 8kT/gm = 2.3506 nV, resistors 8kT Rs = 1.8208 nV,
    #   loads 8kT F^2 / (gm a) = 1.4867 nV (all per rtHz).
    stage = Stage(name="stage1", gm_s=6e-3, rs_ohm=100.0, gain=4.0, alpha=0.0,
                  t0_s=0.0, t1_s=0.0, gamma=1.0, spread=0.0)
    parts = noise_parts(stage, 1.6, KT_27C)
    assert math.sqrt(parts["pair"]) * 1e9 == pytest.approx(2.3506, rel=1e-3)
    assert math.sqrt(parts["degeneration"]) * 1e9 == pytest.approx(1.8208, rel=1e-3)
    assert math.sqrt(parts["loads"]) * 1e9 == pytest.approx(1.4867, rel=1e-3)


def test_reported_figures_follow_their_equations():
    spec = example()
    result = allocate(parse_spec(spec))
    stages = spec["stages"]
    f = [stage.f for stage in result.stages]

    a = [record["gain"] * (1.0 + record["gm_s"] * record["rs_ohm"]) for record in stages]
    alpha_open = [record["alpha"] * (1.0 + record["gm_s"] * record["rs_ohm"]) ** 4
                  for record in stages]
    gains = [a[i] / f[i] for i in range(3)]
    ahead = [1.0, gains[0], gains[0] * gains[1]]

    noise = sum((8 * KT_27C * record["gamma"] / record["gm_s"]
                 + 8 * KT_27C * (f[i] - 1.0) / record["gm_s"]
                 + 8 * KT_27C * f[i] ** 2 / (record["gm_s"] * a[i])
                 + record["noise_extra_v2hz"]) / ahead[i] ** 2
                for i, record in enumerate(stages))
    cubic = sum(alpha_open[i] / a[i] / f[i] ** 3 * ahead[i] ** 2 for i in range(3))
    tau = sum(record["t0_s"] for record in stages) \
        + stages[0]["t1_s"] / f[1] + stages[1]["t1_s"] / f[2]

    assert result.gain_db == pytest.approx(20.0 * math.log10(gains[0] * gains[1] * gains[2]))
    assert result.noise_nv == pytest.approx(math.sqrt(noise) * 1e9, rel=1e-9)
    assert result.cubic == pytest.approx(cubic, rel=1e-9)
    assert result.tau_sum_s == pytest.approx(tau, rel=1e-9)
    assert result.spread == pytest.approx(sum(record["spread"] / f[i]
                                              for i, record in enumerate(stages)), rel=1e-9)
    assert [stage.rs_ohm for stage in result.stages] == pytest.approx(
        [(f[i] - 1.0) / record["gm_s"] for i, record in enumerate(stages)], rel=1e-9)


# -----------------------------------------------------------------------------
# Infeasible specifications
# -----------------------------------------------------------------------------

def test_unmeetable_noise_is_infeasible():
    spec = example()
    spec["noise_max_nv"] = 1.0
    spec["c_max"] = 100.0
    with pytest.raises(Infeasible) as caught:
        allocate(parse_spec(spec))
    assert "noise" in caught.value.binding
    assert "linearity" not in caught.value.binding
    assert caught.value.worst_ratio > 1.0


def test_unmeetable_linearity_is_infeasible():
    spec = example()
    spec["c_max"] = 0.3
    with pytest.raises(Infeasible) as caught:
        allocate(parse_spec(spec))
    assert caught.value.binding == ("linearity",)


def test_gain_out_of_reach_is_infeasible():
    spec = example()
    spec["target_gain_db"] = 60.0
    with pytest.raises(Infeasible) as caught:
        allocate(parse_spec(spec))
    assert "gain" in caught.value.binding


# -----------------------------------------------------------------------------
# Corner spread
# -----------------------------------------------------------------------------

def test_spread_bound_changes_answer():
    # Spreads s1 = 0.3, s2 = 0.05 with F1 F2 = 3 as in the linearity case.
    # Unbounded, F1 sits on F_min = 1 and F2 = 3 (spread 0.3167). With
    # spread_max = 0.2 the bound 0.3/F1 + (0.05/3) F1 = 0.2 takes the smaller root
    # of F1^2 - 12 F1 + 18 = 0:
    #   F1 = 6 - 3 sqrt(2) = 1.7574, F2 = 3 / F1 = 1 + 1/sqrt(2) = 1.7071.
    free = allocate(parse_spec(two_stages({"spread": 0.3}, {"spread": 0.05})))
    bound = allocate(parse_spec(two_stages({"spread": 0.3}, {"spread": 0.05}, spread_max=0.2)))

    assert [stage.f for stage in free.stages] == pytest.approx([1.0, 3.0], rel=1e-3)
    assert "spread" not in free.active
    assert free.spread == pytest.approx(0.3 + 0.05 / 3.0, rel=1e-3)

    assert bound.stages[0].f == pytest.approx(6.0 - 3.0 * math.sqrt(2.0), rel=1e-3)
    assert bound.stages[1].f == pytest.approx(1.0 + 1.0 / math.sqrt(2.0), rel=1e-3)
    assert bound.spread == pytest.approx(0.2, rel=1e-4)
    assert "spread" in bound.active


# -----------------------------------------------------------------------------
# Degeneration noise by condensation
# -----------------------------------------------------------------------------

def test_condensed_noise_matches_exact():
    # A heavier load on stage 1 pulls F2 up against the noise bound.
    spec = example()
    spec["stages"][0]["t1_s"] = 2e-9
    spec["noise_max_nv"] = 5.2
    result = allocate(parse_spec(spec))
    assert "noise" in result.active
    assert result.condensations > 1
    assert result.noise_nv <= 5.2 * (1.0 + 1e-6)

    for stage, record in zip(result.stages, spec["stages"]):
        exact = 2.0 * 4.0 * KT_27C * (stage.f - 1.0) / record["gm_s"]
        assert stage.f > 1.05
        assert stage.noise_v2hz["degeneration"] == pytest.approx(exact, rel=1e-9)
        assert stage.degeneration_fit_v2hz == pytest.approx(exact, rel=0.01)
    assert result.noise_fit_nv == pytest.approx(result.noise_nv, rel=0.01)


# -----------------------------------------------------------------------------
# Input errors
# -----------------------------------------------------------------------------

def test_missing_file_fails_clearly(tmp_path):
    with pytest.raises(SpecError, match="cannot read"):
        load_spec(tmp_path / "absent.json")


def test_garbled_json_fails_clearly(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text(EXAMPLE.read_text()[:-40])
    with pytest.raises(SpecError, match="not valid JSON"):
        load_spec(path)


@pytest.mark.parametrize("edit, message", [
    (lambda spec: spec.pop("noise_max_nv"),                   "missing field 'noise_max_nv'"),
    (lambda spec: spec["stages"][1].pop("gm_s"),              "stage2.*missing field 'gm_s'"),
    (lambda spec: spec["stages"][0].update(gm_s="6m"),        "'gm_s' must be a finite number"),
    (lambda spec: spec["stages"][0].update(gain=-4.0),        "'gain' must be above 0"),
    (lambda spec: spec["stages"][2].update(gm=7e-3),          "unknown field 'gm'"),
    (lambda spec: spec["stages"][2].update(t1_s=1e-9),        "last stage"),
    (lambda spec: spec["stages"][2].update(name="stage1"),    "name repeated"),
    (lambda spec: spec.update(temperature=300.15),            "'temperature' must be at most"),
    (lambda spec: spec.update(stages=[]),                     "non-empty list"),
])
def test_bad_field_fails_clearly(edit, message):
    spec = copy.deepcopy(example())
    edit(spec)
    with pytest.raises(SpecError, match=message):
        parse_spec(spec)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def run_command(*args):
    return subprocess.run([sys.executable, "-m", "hogback.allocation", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_writes_result(tmp_path):
    out = tmp_path / "result.json"
    run = run_command(EXAMPLE, "--out", out)
    assert run.returncode == 0, run.stderr
    assert "stage1" in run.stdout and "active" in run.stdout

    result = json.loads(out.read_text())
    assert result["gain_db"] == pytest.approx(23.5, abs=1e-6)
    assert [stage["name"] for stage in result["stages"]] == ["stage1", "stage2", "stage3"]
    assert result["noise_nv"] <= 6.0


def test_command_fails_on_garbled_file(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text("{\"stages\": [")
    run = run_command(path)
    assert run.returncode != 0
    assert "not valid JSON" in run.stderr
