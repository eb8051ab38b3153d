# -----------------------------------------------------------------------------
# model.py   Behavioural model of the stage cascade
# -----------------------------------------------------------------------------
# Each stage is an open loop a (gm RL) with a cubic term and one pole, closed
# by its source degeneration with return difference F = 1 + gm Rs, as in
# "Feedback Linearization of RF Power Amplifiers", chapter 2:
#
#   A     = a / F
#   alpha = alpha_open / F^4
#   tau   = tau_open / F
#
# The stage is taken as its polynomial followed by its pole. Its output noise
# density is measured with its real next stage as load, so it enters as it is.

import math
from dataclasses import dataclass

import numpy as np

NOISE_FREQUENCY   = 1e6           # Hz
NOISE_BAND        = (0.1e6, 20e6) # Hz, integrated input noise
TWO_TONES         = (4.9e6, 5.1e6)
ONE_TONE          = 5e6
SFDR_LEVEL_PP     = 0.2           # V p-p differential at the load
IM3_LEVELS_PP     = (0.1, 0.2, 0.4, 0.8, 1.0)
BAND_POINTS       = 2001


class ModelError(Exception):
    """A stage record that is missing, garbled or outside the model's range."""


# -----------------------------------------------------------------------------
# One stage
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Stage:
    name: str
    gain_open: float     # a
    f: float             # F = 1 + gm Rs
    alpha_open: float    # V^-2, on the stage's own error voltage
    tau_open: float      # s
    noise_out: float     # V/rtHz at NOISE_FREQUENCY, at the output

    def __post_init__(self):
        for key in ("gain_open", "f", "alpha_open", "tau_open", "noise_out"):
            value = getattr(self, key)
            if not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"stage {self.name}: {key} is not a finite number ({value!r})")
        if self.gain_open <= 0 or self.f < 1 or self.tau_open < 0 or self.noise_out < 0:
            raise ModelError(f"stage {self.name}: a = {self.gain_open:g}, F = {self.f:g}, "
                             f"tau = {self.tau_open:g} s, noise = {self.noise_out:g} V/rtHz "
                             "is not a stage")

    @classmethod
    def from_closed(cls, name, gain, f, alpha, tau, noise_out):
        """A stage from what its block bench measures with the loop closed."""
        return cls(name, gain * f, f, alpha * f ** 4, tau * f, noise_out)

    @property
    def gain(self):
        return self.gain_open / self.f

    @property
    def alpha(self):
        return self.alpha_open / self.f ** 4

    @property
    def tau(self):
        return self.tau_open / self.f

    def pole(self, frequency):
        return 1.0 / (1.0 + 2j * math.pi * np.asarray(frequency) * self.tau)

    def response(self, frequency):
        return self.gain * self.pole(frequency)

    def noise(self, frequency):
        """Output noise density, white behind the stage's own pole."""
        shape = np.abs(self.pole(frequency)) / abs(self.pole(NOISE_FREQUENCY))
        return self.noise_out * shape


# -----------------------------------------------------------------------------
# Cascade
# -----------------------------------------------------------------------------

class Cascade:
    def __init__(self, stages):
        self.stages = tuple(stages)
        if not self.stages:
            raise ModelError("the cascade has no stage")

    def response(self, frequency, first=0, last=None):
        """Transfer of stages first to last - 1."""
        total = np.ones_like(np.asarray(frequency, dtype=float), dtype=complex)
        for stage in self.stages[first:last]:
            total = total * stage.response(frequency)
        return total

    def gain_db(self, frequency=NOISE_FREQUENCY):
        return float(20.0 * np.log10(np.abs(self.response(frequency))))

    # noise

    def input_noise(self, frequency=NOISE_FREQUENCY):
        """Input-referred density: each stage's output noise over the gain up to it."""
        power = 0.0
        for index, stage in enumerate(self.stages):
            gain = np.abs(self.response(frequency, 0, index + 1))
            power = power + (stage.noise(frequency) / gain) ** 2
        return np.sqrt(power)

    def integrated_noise(self, band=NOISE_BAND, points=BAND_POINTS):
        frequency = np.linspace(band[0], band[1], points)
        density = self.input_noise(frequency)
        return float(np.sqrt(np.trapezoid(density ** 2, frequency)))

    # distortion

    def third_order(self, output_peak, tones, product, weights):
        """Fundamental and third-order product at the load, in volts peak.

        tones are the frequencies of the fundamentals, all of output_peak at
        the load; weights turns the tone phasors at a stage's input into its
        cubic's product.
        """
        phasors = [output_peak / self.response(tone) for tone in tones]
        spur = 0.0j
        for stage in self.stages:
            spur = (stage.gain * spur + stage.alpha * weights(*phasors)) * stage.pole(product)
            phasors = [phasor * stage.response(tone) for phasor, tone in zip(phasors, tones)]
        return abs(phasors[-1]), abs(spur)

    def im3_dbc(self, output_pp, tones=TWO_TONES):
        """Lower IM3 product of two equal tones; output_pp is the p-p of their sum."""
        low, high = tones
        fundamental, spur = self.third_order(
            output_pp / 4.0, tones, 2 * low - high,
            lambda first, second: 0.75 * first ** 2 * np.conj(second))
        return 20.0 * math.log10(max(spur, 1e-30) / fundamental)

    def sfdr_db(self, output_pp=SFDR_LEVEL_PP, tone=ONE_TONE):
        """One tone against its third harmonic, the spur a differential chain leaves."""
        fundamental, spur = self.third_order(
            output_pp / 2.0, (tone,), 3 * tone, lambda first: 0.25 * first ** 3)
        return 20.0 * math.log10(fundamental / max(spur, 1e-30))


# -----------------------------------------------------------------------------
# Stage records
# -----------------------------------------------------------------------------

RECORD_KEYS = ("name", "gain", "f", "alpha", "tau_s", "noise_out_v")


def stage_from_record(record):
    """A stage from a block-bench record of closed-loop figures."""
    if not isinstance(record, dict):
        raise ModelError(f"stage record is not a table: {record!r}")
    missing = [key for key in RECORD_KEYS if key not in record]
    if missing:
        raise ModelError(f"stage record {record.get('name', '?')}: missing {', '.join(missing)}")
    values = {}
    for key in RECORD_KEYS[1:]:
        try:
            values[key] = float(record[key])
        except (TypeError, ValueError):
            raise ModelError(f"stage record {record['name']}: {key} is not a number "
                             f"({record[key]!r})") from None
    return Stage.from_closed(record["name"], values["gain"], values["f"], values["alpha"],
                             values["tau_s"], values["noise_out_v"])


def report(cascade):
    """Figures of the cascade as `name = number` lines."""
    lines = [
        f"gain_db = {cascade.gain_db():.4f}",
        f"noise_nv = {cascade.input_noise() * 1e9:.4f}",
        f"noise_uv_rms = {cascade.integrated_noise() * 1e6:.4f}",
    ]
    for level in IM3_LEVELS_PP:
        lines.append(f"im3_{round(level * 1000)}mv_dbc = {cascade.im3_dbc(level):.3f}")
    lines.append(f"sfdr_db = {cascade.sfdr_db():.3f}")
    return lines
