# ----------------------------------------------------------------------------
# post.py : figures that the testbenches leave in files
# ----------------------------------------------------------------------------
"""Run after a deck: python3 -m hogback.post BENCH, reading the deck's files in $SIGNOFF_DIR."""

import math
import os
import re
import sys

import numpy as np

from hogback import measure

FSIG = 5e6
F1, F2 = 4.9e6, 5.1e6
POWERUP_BAND = 0.010
POWERUP_INPUT = 0.010
HOLD_TOLERANCE = 1e-3
STAGES = ("stage1", "stage2", "stage3")
ROLES = ("pair", "tail")
CMFB_ROLES = ("tail", "pair", "mirror")
BIAS_ROLES = ("copy",)
MARGIN_COLUMN = re.compile(r"(stage\d|cmfb|bias)_(pair|tail|mirror|copy)_\w+")
SWITCH_COLUMN = re.compile(r"switch_\w+")


def function(folder):
    time, (vin, vout) = measure.read_wrdata(os.path.join(folder, "function.dat"), 2)
    time, vin, vout = _last_periods(time, vin, vout, FSIG, 10)
    print(f"gain_db = {measure.gain_db(time, vin, vout, FSIG):.4f}")
    print(f"vout_pp = {2 * measure.tone(time, vout, FSIG):.4f}")


def im3(folder):
    time, (vout,) = measure.read_wrdata(os.path.join(folder, "im3.dat"), 1)
    start = _window_start(time, 10e-6)
    time, vout = measure.window(time, vout, start, time[-1])
    print(f"im3_dbc = {measure.im3_dbc(time, vout, F1, F2):.3f}")
    print(f"tone_v = {measure.tone(time, vout, F1):.4f}")


def powerup(folder):
    """Worse settling of the two supply orders, and the settled output step against the gain."""
    log = os.path.join(folder, "run.log")
    gain = measure.log_figure(log, "normal_gain_db")
    zero_input = measure.log_figure(log, "zero_input_vod")
    expected = POWERUP_INPUT * 10 ** (gain / 20)
    settle, error = [], []
    for order in ("vdd_first", "vddd_first"):
        time, (vdd, vcm, vod) = measure.read_wrdata(os.path.join(folder, f"powerup_{order}.dat"), 3)
        start = measure.crossing(time, vdd, 0.9 * vdd[-1])
        settle.append(max(measure.settle_time(time, vcm, vcm[-1], POWERUP_BAND, start),
                          measure.settle_time(time, vod, vod[-1], POWERUP_BAND, start)))
        print(f"settle_{order}_us = {settle[-1] * 1e6:.3f}")

        # The offset shows in both outputs and cancels in the step. A step of the
        # wrong sign (a reversed latch) is clamped far outside any limit.
        step = (vod[-1] - zero_input) / expected
        error.append(abs(20 * math.log10(max(step, 1e-9))))
    print(f"settle_us = {max(settle) * 1e6:.3f}")
    print(f"output_error_db = {max(error):.3f}")


def headroom(folder):
    """Smallest Vds - Vdsat of each group of devices, and the smallest switch overdrive, over both states.

    The deck sweeps the input through the trough and the crest; each state is
    read where the load voltage `held` crosses -swing and +swing, every column
    linear between the two rows around the crossing.
    """
    path = os.path.join(folder, "headroom.dat")
    columns = measure.read_columns(path)
    for name in ("held", "swing"):
        if name not in columns:
            raise measure.MeasureError(f"{path}: no column {name}")

    held, swing = columns.pop("held"), columns.pop("swing")
    sweep = columns.pop("v-sweep", None)
    if (swing <= 0).any() or np.ptp(swing) > 0:
        raise measure.MeasureError(f"{path}: the swing is {swing.min():g} to {swing.max():g} V, not one positive value")
    target = swing[0]
    trough = _held_state(path, held, -target)
    crest = _held_state(path, held, target)

    # PMOS columns arrive as Vsd - |Vdsat|, so every margin has the same sign
    groups = [(stage, role) for stage in STAGES for role in ROLES] + [("cmfb", role) for role in CMFB_ROLES] \
        + [("bias", role) for role in BIAS_ROLES]
    margins = {group: [] for group in groups}
    overdrive = []
    for name, values in columns.items():
        states = min(_at(values, trough), _at(values, crest))
        match = MARGIN_COLUMN.fullmatch(name)
        if match and match.groups() in margins:
            margins[match.groups()].append(states)
        elif SWITCH_COLUMN.fullmatch(name):
            overdrive.append(states)
        else:
            raise measure.MeasureError(f"{path}: unknown column {name}")
    for (group, role), found in margins.items():
        if not found:
            raise measure.MeasureError(f"{path}: no {role} device of {group}")
    if not overdrive:
        raise measure.MeasureError(f"{path}: no switch of the load")

    worst = {key: min(found) for key, found in margins.items()}
    for stage in STAGES:
        for role in ROLES:
            print(f"{stage}_{role}_v = {worst[stage, role]:.4f}")
    for role in ROLES:
        print(f"{role}_v = {min(worst[stage, role] for stage in STAGES):.4f}")
    for role in CMFB_ROLES:
        print(f"cmfb_{role}_v = {worst['cmfb', role]:.4f}")
    for role in BIAS_ROLES:
        print(f"bias_{role}_v = {worst['bias', role]:.4f}")
    print(f"switch_overdrive_v = {min(overdrive):.4f}")
    if sweep is not None:
        print(f"trough_input = {_at(sweep, trough):.6f}")
        print(f"crest_input = {_at(sweep, crest):.6f}")


def _held_state(path, held, target):
    """Row and fraction (k, f) where held crosses target once; a lone row within HOLD_TOLERANCE stands for itself."""
    side = np.sign(held - target)
    crossings = [k for k in range(len(held) - 1)
                 if side[k] * side[k + 1] < 0 or (side[k + 1] == 0 and side[k] != 0)]
    if len(crossings) > 1:
        raise measure.MeasureError(f"{path}: the load crosses {target:g} V {len(crossings)} times")
    if crossings:
        k = crossings[0]
        return k, (target - held[k]) / (held[k + 1] - held[k])
    k = int(np.argmin(abs(held - target)))
    if abs(held[k] - target) > HOLD_TOLERANCE:
        raise measure.MeasureError(f"{path}: the load is held at {held.min():.4f} to {held.max():.4f} V, "
                                   f"never at {target:g} V")
    return k, 0.0


def _at(values, state):
    k, f = state
    return values[k] if f == 0 else values[k] + f * (values[k + 1] - values[k])


def _last_periods(time, first, second, frequency, periods):
    keep = time >= _window_start(time, periods / frequency)
    return time[keep], first[keep], second[keep]


def _window_start(time, span):
    """Start of the last `span` seconds of the run, half a step in."""
    # Leave out the sample at the start, because it repeats the phase of the last sample
    # and leaks into every DFT bin (about 2 dB on im3_dbc near -50 dBc).
    step = time[-1] - time[-2]
    start = time[-1] - span
    if start < time[0] - 0.5 * step:
        raise measure.MeasureError(f"the run covers {time[-1] - time[0]:g} s, shorter than the {span:g} s window")
    return start + 0.5 * step


BENCHES = {"function": function, "im3": im3, "powerup": powerup, "headroom": headroom}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 -m hogback.post {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        BENCHES[argv[1]](folder)
    except measure.MeasureError as error:
        print(f"{argv[1]}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
