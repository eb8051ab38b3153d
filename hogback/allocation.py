# -----------------------------------------------------------------------------
# allocation.py   Local feedback allocation by geometric programming
# -----------------------------------------------------------------------------

import argparse
import json
import math
import sys
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import minimize, nnls
from scipy.special import logsumexp

BOLTZMANN_J_K         = 1.380649e-23
ZERO_CELSIUS_K        = 273.15

FEASIBILITY_TOLERANCE = 1e-6    # ratio of a constraint to its bound, above 1
ACTIVE_MARGIN         = 1e-4    # log ratio counted as active
BINDING_MARGIN        = 1e-3    # log ratio counted as binding in phase one
BOUND_MARGIN          = 1e-6    # log F counted as sitting on F_min
KKT_TOLERANCE         = 1e-6    # stationarity residual in log variables
SETTLE_STEP           = 0.01    # condensation ends once every F moves less
MAX_CONDENSATIONS     = 50
DEGENERATION_FLOOR    = 0.05    # smallest F - 1 used as a fit point
SOLVER_OPTIONS        = {"ftol": 1e-10, "maxiter": 500}


class SpecError(ValueError):
    """Missing, garbled or inconsistent allocation input."""


class Infeasible(Exception):
    """No return differences meet the specification."""

    def __init__(self, binding, worst_ratio):
        self.binding = tuple(binding)
        self.worst_ratio = worst_ratio
        super().__init__(
            f"specification cannot be met, binding: {', '.join(self.binding)} "
            f"(best reachable: {worst_ratio:.4g} times its bound)")


# -----------------------------------------------------------------------------
# Stage and specification
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Stage:
    name: str
    gm_s: float
    rs_ohm: float
    gain: float
    alpha: float
    t0_s: float
    t1_s: float
    gamma: float
    spread: float
    noise_extra_v2hz: float = 0.0
    f_min: float = 1.0

    @property
    def f_bench(self):
        return 1.0 + self.gm_s * self.rs_ohm

    @property
    def gain_open(self):
        return self.gain * self.f_bench

    @property
    def alpha_open(self):
        return self.alpha * self.f_bench ** 4


@dataclass(frozen=True)
class Spec:
    stages: tuple
    target_gain_db: float
    noise_max_nv: float
    c_max: float
    spread_max: float
    tau_max_s: float = None
    temperature_c: float = 27.0

    @property
    def kt(self):
        return BOLTZMANN_J_K * (self.temperature_c + ZERO_CELSIUS_K)

    @property
    def target_gain(self):
        return 10.0 ** (self.target_gain_db / 20.0)

    @property
    def noise_max_v2hz(self):
        return (self.noise_max_nv * 1e-9) ** 2


# -----------------------------------------------------------------------------
# Input file
# -----------------------------------------------------------------------------
# One JSON object. Every stage is measured at one corner by its block bench,
# loaded by its real next stage. Fields without a default are required, and
# any other field is refused.
#
#   field              unit     default  meaning
#   stages             list              stage records, input first
#   target_gain_db     dB                closed-loop gain of the cascade
#   noise_max_nv       nV/rtHz           input-referred noise density bound
#   c_max              V^-2              bound on the normalised cascade cubic
#   spread_max         1                 bound on the relative gain spread
#   tau_max_s          s        none     bound on the sum of time constants
#   temperature        C        27       noise temperature
#
#   stage field        unit     default  meaning
#   name               text              unique stage name
#   gm_s               S                 transconductance of one side
#   rs_ohm             ohm               degeneration of one side at the bench
#   gain               V/V               closed-loop gain A at the bench
#   alpha              V^-2              closed-loop cubic, out = A in - alpha in^3
#   t0_s               s                 fixed part of the output time constant
#   t1_s               s                 part set by the next stage's Cgs/F (0 last)
#   gamma              1                 channel noise factor of the pair
#   noise_extra_v2hz   V^2/Hz   0        fixed noise referred to the stage input
#   spread             1                 relative gm R spread over the corners
#   f_min              1        1        lowest return difference allowed

_REQUIRED = object()

_TOP_FIELDS   = {"stages", "target_gain_db", "noise_max_nv", "c_max", "spread_max",
                 "tau_max_s", "temperature"}
_STAGE_FIELDS = {"name", "gm_s", "rs_ohm", "gain", "alpha", "t0_s", "t1_s", "gamma",
                 "noise_extra_v2hz", "spread", "f_min"}


def _check_fields(record, known, where):
    if not isinstance(record, dict):
        raise SpecError(f"{where}: expected an object, got {type(record).__name__}")
    unknown = sorted(set(record) - known)
    if unknown:
        raise SpecError(f"{where}: unknown field {', '.join(map(repr, unknown))}")


def _number(record, key, where, low=None, strict=False, high=None, default=_REQUIRED):
    value = record.get(key, default)
    if value is _REQUIRED:
        raise SpecError(f"{where}: missing field '{key}'")
    if value is None and default is None:
        return None
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value):
        raise SpecError(f"{where}: '{key}' must be a finite number, got {value!r}")
    if low is not None and (value < low or (strict and value == low)):
        relation = "above" if strict else "at least"
        raise SpecError(f"{where}: '{key}' must be {relation} {low:g}, got {value:g}")
    if high is not None and value > high:
        raise SpecError(f"{where}: '{key}' must be at most {high:g}, got {value:g}")
    return float(value)


def _parse_stage(record, index):
    where = f"stage {index}"
    _check_fields(record, _STAGE_FIELDS, where)

    name = record.get("name")
    if not isinstance(name, str) or not name.strip():
        raise SpecError(f"{where}: 'name' must be a non-empty string")
    where = f"stage '{name}'"

    return Stage(
        name             = name,
        gm_s             = _number(record, "gm_s", where, low=0.0, strict=True),
        rs_ohm           = _number(record, "rs_ohm", where, low=0.0),
        gain             = _number(record, "gain", where, low=0.0, strict=True),
        alpha            = _number(record, "alpha", where),
        t0_s             = _number(record, "t0_s", where, low=0.0),
        t1_s             = _number(record, "t1_s", where, low=0.0),
        gamma            = _number(record, "gamma", where, low=0.0, strict=True),
        spread           = _number(record, "spread", where, low=0.0),
        noise_extra_v2hz = _number(record, "noise_extra_v2hz", where, low=0.0, default=0.0),
        f_min            = _number(record, "f_min", where, low=1.0, default=1.0),
    )


def _temperature(data):
    # Kelvin typed by mistake would nearly double every noise term
    return _number(data, "temperature", "input", low=-60.0, high=200.0, default=27.0)


def parse_spec(data):
    _check_fields(data, _TOP_FIELDS, "input")

    records = data.get("stages")
    if not isinstance(records, list) or not records:
        raise SpecError("input: 'stages' must be a non-empty list")
    stages = tuple(_parse_stage(record, index) for index, record in enumerate(records, 1))

    names = [stage.name for stage in stages]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise SpecError(f"input: stage name repeated: {', '.join(repeated)}")
    if stages[-1].t1_s != 0.0:
        raise SpecError(f"stage '{stages[-1].name}': 't1_s' must be 0 for the last stage, "
                        "which loads no further stage")

    return Spec(
        stages         = stages,
        target_gain_db = _number(data, "target_gain_db", "input"),
        noise_max_nv   = _number(data, "noise_max_nv", "input", low=0.0, strict=True),
        c_max          = _number(data, "c_max", "input", low=0.0, strict=True),
        spread_max     = _number(data, "spread_max", "input", low=0.0, strict=True),
        tau_max_s      = _number(data, "tau_max_s", "input", low=0.0, strict=True,
                                 default=None),
        temperature_c  = _temperature(data),
    )


def load_spec(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SpecError(f"{path}: cannot read input: {error.strerror}") from None
    try:
        data = json.loads(text)
    except json.JSONDecodeError as error:
        raise SpecError(f"{path}: not valid JSON: {error}") from None
    try:
        return parse_spec(data)
    except SpecError as error:
        raise SpecError(f"{path}: {error}") from None


# -----------------------------------------------------------------------------
# Posynomials in log variables
# -----------------------------------------------------------------------------

class Posynomial:
    """Sum of terms c * prod F_i^e_i, evaluated at x = log F."""

    def __init__(self):
        self.log_coeffs = []
        self.exponents = []

    def add(self, coeff, exponent):
        if coeff > 0.0:
            self.log_coeffs.append(math.log(coeff))
            self.exponents.append(np.asarray(exponent, dtype=float))

    def __bool__(self):
        return bool(self.log_coeffs)

    def _powers(self, x):
        return np.array(self.exponents) @ x + np.array(self.log_coeffs)

    def log_value(self, x):
        return float(logsumexp(self._powers(x)))

    def log_gradient(self, x):
        powers = self._powers(x)
        weights = np.exp(powers - logsumexp(powers))
        return weights @ np.array(self.exponents)


def _unit(size, index):
    vector = np.zeros(size)
    vector[index] = 1.0
    return vector


def degeneration_fit(f0):
    """Monomial (coeff, exponent) tangent to F - 1 at F0 in log-log terms."""
    # Below the floor the fit is taken at the floor. It still lies above F - 1,
    # while a fit closer to F = 1 grows so steeply that the solver stalls.
    f0 = max(f0, 1.0 + DEGENERATION_FLOOR)
    exponent = f0 / (f0 - 1.0)
    return (f0 - 1.0) * f0 ** -exponent, exponent


def noise_parts(stage, f, kt):
    """Noise density at the stage's own input, both sides, in V^2/Hz."""
    return {
        "pair":         8.0 * kt * stage.gamma / stage.gm_s,
        "degeneration": 8.0 * kt * (f - 1.0) / stage.gm_s,
        "loads":        8.0 * kt * f ** 2 / (stage.gm_s * stage.gain_open),
        "extra":        stage.noise_extra_v2hz,
    }


# -----------------------------------------------------------------------------
# Geometric program
# -----------------------------------------------------------------------------
# Models and return differences follow Feedback Linearization of RF Power
# Amplifiers, chapter 2: the gain, cubic and noise of the cascade in
# section 2.2, their geometric-program form in section 2.4, and the loading
# of each output pole by the next stage's Cgs/F in section 2.7.3.

@dataclass
class Program:
    objective: Posynomial
    constraints: list
    gain_rhs: float
    lower: np.ndarray
    upper: np.ndarray
    fit_f: np.ndarray


def build_program(spec, fit_f):
    stages = spec.stages
    size = len(stages)
    zero = np.zeros(size)
    kt8 = 8.0 * spec.kt

    tau = Posynomial()
    cubic = Posynomial()
    noise = Posynomial()
    spread = Posynomial()

    # gain of the earlier stages, prod a_j / F_j
    prefix_gain = 1.0
    prefix_exp = zero.copy()

    for i, stage in enumerate(stages):
        a = stage.gain_open
        unit = _unit(size, i)

        # output pole loaded by the next stage
        tau.add(stage.t0_s, zero)
        if i + 1 < size:
            tau.add(stage.t1_s, -_unit(size, i + 1))

        # cubic referred to the amplifier input
        cubic.add(abs(stage.alpha_open) / a * prefix_gain ** 2, -3.0 * unit + 2.0 * prefix_exp)

        # noise referred to the amplifier input
        refer = prefix_gain ** -2
        refer_exp = -2.0 * prefix_exp
        fit_coeff, fit_exp = degeneration_fit(fit_f[i])
        noise.add(refer * kt8 * stage.gamma / stage.gm_s,     refer_exp)
        noise.add(refer * kt8 * fit_coeff / stage.gm_s,       refer_exp + fit_exp * unit)
        noise.add(refer * kt8 / (stage.gm_s * a),             refer_exp + 2.0 * unit)
        noise.add(refer * stage.noise_extra_v2hz,             refer_exp)

        # gain spread, sensitivity 1/F
        spread.add(stage.spread, -unit)

        prefix_gain *= a
        prefix_exp = prefix_exp - unit

    constraints = [
        ("noise",     noise,  spec.noise_max_v2hz),
        ("linearity", cubic,  spec.c_max),
        ("spread",    spread, spec.spread_max),
    ]
    if spec.tau_max_s is not None:
        constraints.append(("tau", tau, spec.tau_max_s))
    constraints = [entry for entry in constraints if entry[1]]

    # sum log F is fixed by the gain, which also caps each F
    gain_rhs = sum(math.log(stage.gain_open) for stage in stages) - math.log(spec.target_gain)
    lower = np.array([math.log(stage.f_min) for stage in stages])
    upper = gain_rhs - (lower.sum() - lower)

    return Program(tau, constraints, gain_rhs, lower, upper, np.asarray(fit_f, dtype=float))


def _log_ratios(program, x):
    return np.array([poly.log_value(x) - math.log(bound)
                     for _, poly, bound in program.constraints])


def _log_ratio_gradients(program, x):
    return np.array([poly.log_gradient(x) for _, poly, _ in program.constraints])


def _start_point(program, x):
    x = x + (program.gain_rhs - x.sum()) / len(x)
    return np.clip(x, program.lower, program.upper)


def _settled(x_new, x_old):
    return np.max(np.abs(np.expm1(x_new - x_old))) < SETTLE_STEP


def _kkt_residual(x, jac, bounds, constraints):
    """Distance of -grad f from the cone of the active constraint gradients."""
    columns = []
    for index, (low, high) in enumerate(bounds):
        if low is not None and x[index] <= low + ACTIVE_MARGIN:
            columns.append(-_unit(len(x), index))
        if high is not None and x[index] >= high - ACTIVE_MARGIN:
            columns.append(_unit(len(x), index))
    for constraint in constraints:
        rows = np.atleast_2d(constraint["jac"](x))
        if constraint["type"] == "eq":
            columns += list(rows) + list(-rows)
        else:
            values = np.atleast_1d(constraint["fun"](x))
            columns += [-row for row, value in zip(rows, values) if value <= ACTIVE_MARGIN]

    gradient = jac(x)
    if not columns:
        return float(np.linalg.norm(gradient))
    _, residual = nnls(np.array(columns).T, -gradient)
    return residual


def _feasible(x, bounds, constraints):
    for value, (low, high) in zip(x, bounds):
        if (low is not None and value < low - BOUND_MARGIN) or \
                (high is not None and value > high + BOUND_MARGIN):
            return False
    for constraint in constraints:
        values = np.atleast_1d(constraint["fun"](x))
        if constraint["type"] == "eq" and np.max(np.abs(values)) > FEASIBILITY_TOLERANCE:
            return False
        if constraint["type"] == "ineq" and np.min(values) < -FEASIBILITY_TOLERANCE:
            return False
    return True


def _slsqp(step, objective, x_start, jac, bounds, constraints):
    # SLSQP often ends in mode 8 (line search) when it starts at or next to the
    # optimum, as late condensation steps do. Such a point is kept only when it
    # is feasible and meets the KKT conditions, which suffice for a convex program.
    result = minimize(objective, x_start, jac=jac, bounds=bounds, constraints=constraints,
                      method="SLSQP", options=SOLVER_OPTIONS)
    if not _feasible(result.x, bounds, constraints):
        raise RuntimeError(f"{step} ended at an infeasible point: {result.message}")
    if not result.success and _kkt_residual(result.x, jac, bounds, constraints) > KKT_TOLERANCE:
        raise RuntimeError(f"{step} did not converge: {result.message}")
    return result


def _at_f_min(program, x, stages):
    return [f"f_min {stage.name}"
            for stage, value, low in zip(stages, x, program.lower)
            if value <= low + BOUND_MARGIN]


# -----------------------------------------------------------------------------
# Phase one: smallest worst violation
# -----------------------------------------------------------------------------

def _phase_one(program, x_start):
    size = len(x_start)

    def gain_residual(z):
        return z[:size].sum() - program.gain_rhs

    def gain_jacobian(z):
        return np.append(np.ones(size), 0.0)

    def slack(z):
        return z[size] - _log_ratios(program, z[:size])

    def slack_jacobian(z):
        rows = -_log_ratio_gradients(program, z[:size])
        return np.hstack([rows, np.ones((len(rows), 1))])

    # The worst violation is floored at zero, so phase one stops at the first
    # feasible point near the start instead of the deepest one.
    x0 = _start_point(program, x_start)
    z0 = np.append(x0, max(_log_ratios(program, x0).max(), 0.0) + 1.0)
    result = _slsqp(
        "phase one",
        lambda z: z[size], z0,
        jac=lambda z: _unit(size + 1, size),
        bounds=list(zip(program.lower, program.upper)) + [(0.0, None)],
        constraints=[
            {"type": "eq", "fun": gain_residual, "jac": gain_jacobian},
            {"type": "ineq", "fun": slack, "jac": slack_jacobian},
        ],
    )

    x = result.x[:size]
    return x, _log_ratios(program, x).max()


def find_feasible(spec, x_start):
    """Feasible log F for the exact noise, or Infeasible naming what binds."""
    stages = spec.stages

    # gain out of reach even at the lowest F
    reachable = sum(math.log(stage.gain_open / stage.f_min) for stage in stages)
    if reachable < math.log(spec.target_gain):
        raise Infeasible(["gain"] + [f"f_min {stage.name}" for stage in stages],
                         spec.target_gain / math.exp(reachable))

    # The fit lies above F - 1 everywhere, so each condensed phase one can only
    # lower the exact worst violation, and a condensed feasible point is exact.
    fit = x_start
    for _ in range(MAX_CONDENSATIONS):
        program = build_program(spec, np.exp(fit))
        x, worst = _phase_one(program, fit)
        if worst <= math.log1p(FEASIBILITY_TOLERANCE):
            return x
        if _settled(x, fit):
            break
        fit = x
    else:
        raise RuntimeError(f"phase one did not settle in {MAX_CONDENSATIONS} condensations")

    ratios = _log_ratios(program, x)
    binding = [name for (name, _, _), ratio in zip(program.constraints, ratios)
               if ratio >= worst - BINDING_MARGIN]
    raise Infeasible(binding + _at_f_min(program, x, stages), math.exp(worst))


# -----------------------------------------------------------------------------
# Phase two: shortest time constants
# -----------------------------------------------------------------------------

def _phase_two(program, x_start):
    size = len(x_start)
    result = _slsqp(
        "allocation",
        program.objective.log_value, x_start,
        jac=program.objective.log_gradient,
        bounds=list(zip(program.lower, program.upper)),
        constraints=[
            {"type": "eq", "fun": lambda x: x.sum() - program.gain_rhs,
             "jac": lambda x: np.ones(size)},
            {"type": "ineq", "fun": lambda x: -_log_ratios(program, x),
             "jac": lambda x: -_log_ratio_gradients(program, x)},
        ],
    )
    return result.x


# -----------------------------------------------------------------------------
# Allocation
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class StageResult:
    name: str
    f: float
    rs_ohm: float
    gain: float
    alpha: float
    tau_s: float
    noise_v2hz: dict
    degeneration_fit_v2hz: float
    noise_referred_v2hz: float


@dataclass(frozen=True)
class Allocation:
    stages: tuple
    gain_db: float
    tau_sum_s: float
    noise_nv: float
    noise_fit_nv: float
    cubic: float
    spread: float
    active: tuple
    condensations: int

    def to_dict(self):
        return asdict(self)


def _report(spec, program, x, condensations):
    stages = spec.stages
    f = np.exp(x)
    kt = spec.kt

    results = []
    prefix_gain = 1.0
    noise = noise_fit = cubic = spread = tau_sum = 0.0
    for i, stage in enumerate(stages):
        gain = stage.gain_open / f[i]
        alpha = stage.alpha_open / f[i] ** 4
        tau = stage.t0_s + (stage.t1_s / f[i + 1] if i + 1 < len(stages) else 0.0)

        # exact and condensed degeneration noise
        parts = noise_parts(stage, f[i], kt)
        fit_coeff, fit_exp = degeneration_fit(program.fit_f[i])
        degeneration_fit_v2hz = 8.0 * kt * fit_coeff * f[i] ** fit_exp / stage.gm_s
        referred = sum(parts.values()) / prefix_gain ** 2

        noise += referred
        noise_fit += referred + (degeneration_fit_v2hz - parts["degeneration"]) / prefix_gain ** 2
        cubic += abs(alpha) / gain * prefix_gain ** 2
        spread += stage.spread / f[i]
        tau_sum += tau

        results.append(StageResult(
            name                  = stage.name,
            f                     = float(f[i]),
            rs_ohm                = float((f[i] - 1.0) / stage.gm_s),
            gain                  = float(gain),
            alpha                 = float(alpha),
            tau_s                 = float(tau),
            noise_v2hz            = {key: float(value) for key, value in parts.items()},
            degeneration_fit_v2hz = float(degeneration_fit_v2hz),
            noise_referred_v2hz   = float(referred),
        ))
        prefix_gain *= gain

    ratios = _log_ratios(program, x)
    active = [name for (name, _, _), ratio in zip(program.constraints, ratios)
              if ratio >= -ACTIVE_MARGIN]

    return Allocation(
        stages        = tuple(results),
        gain_db       = 20.0 * math.log10(prefix_gain),
        tau_sum_s     = tau_sum,
        noise_nv      = math.sqrt(noise) * 1e9,
        noise_fit_nv  = math.sqrt(noise_fit) * 1e9,
        cubic         = cubic,
        spread        = spread,
        active        = tuple(active + _at_f_min(program, x, stages)),
        condensations = condensations,
    )


def allocate(spec):
    """Return differences of least total time constant that meet the spec."""
    x = find_feasible(spec, np.log([stage.f_bench for stage in spec.stages]))

    # condensation of the degeneration noise, each solve feasible for the next
    for step in range(1, MAX_CONDENSATIONS + 1):
        program = build_program(spec, np.exp(x))
        x_new = _phase_two(program, x)
        if _settled(x_new, x):
            return _report(spec, program, x_new, step)
        x = x_new

    raise RuntimeError(f"condensation did not settle in {MAX_CONDENSATIONS} solves")


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def format_table(allocation):
    lines = [f"{'stage':<12}{'F':>8}{'Rs/ohm':>10}{'gain':>8}{'tau/ns':>9}"
             f"{'Rs nV exact':>13}{'condensed':>11}"]
    for stage in allocation.stages:
        exact_nv = math.sqrt(stage.noise_v2hz["degeneration"]) * 1e9
        fit_nv = math.sqrt(stage.degeneration_fit_v2hz) * 1e9
        lines.append(f"{stage.name:<12}{stage.f:>8.3f}{stage.rs_ohm:>10.1f}{stage.gain:>8.3f}"
                     f"{stage.tau_s * 1e9:>9.3f}{exact_nv:>13.3f}{fit_nv:>11.3f}")
    lines += [
        "",
        f"gain         {allocation.gain_db:.3f} dB",
        f"tau sum      {allocation.tau_sum_s * 1e9:.3f} ns",
        f"noise        {allocation.noise_nv:.3f} nV/rtHz exact, "
        f"{allocation.noise_fit_nv:.3f} condensed",
        f"cubic        {allocation.cubic:.4g} V^-2",
        f"spread       {allocation.spread:.4f}",
        f"active       {', '.join(allocation.active) or 'none'}",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m hogback.allocation",
        description="Allocate the stages' return differences by geometric programming.")
    parser.add_argument("input", help="stage and specification JSON")
    parser.add_argument("--out", help="write the result as JSON")
    args = parser.parse_args(argv)

    try:
        allocation = allocate(load_spec(args.input))
    except SpecError as error:
        print(f"allocation: input error: {error}", file=sys.stderr)
        return 1
    except (Infeasible, RuntimeError) as error:
        print(f"allocation: {error}", file=sys.stderr)
        return 1

    print(format_table(allocation))
    if args.out:
        Path(args.out).write_text(json.dumps(allocation.to_dict(), indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
