# ----------------------------------------------------------------------------
# post.py : figures that the testbenches leave in files
# ----------------------------------------------------------------------------
"""Run after a deck: python3 -m hogback.post BENCH, reading the deck's files in $SIGNOFF_DIR."""

import math
import os
import re
import sys

from hogback import measure

FSIG = 5e6
F1, F2 = 4.9e6, 5.1e6
POWERUP_BAND = 0.010
POWERUP_INPUT = 0.010
HOLD_TOLERANCE = 1e-3
STAGES = ("stage1", "stage2", "stage3")
ROLES = ("pair", "tail")
CMFB_ROLES = ("tail", "pair", "mirror")
MARGIN_COLUMN = re.compile(r"(stage\d|cmfb)_(pair|tail|mirror)_\w+")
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
    """Smallest Vds - Vdsat of each group of devices, and the smallest switch overdrive, over both states."""
    path = os.path.join(folder, "headroom.dat")
    columns = measure.read_columns(path)
    for name in ("held", "swing"):
        if name not in columns:
            raise measure.MeasureError(f"{path}: no column {name}")

    held, swing = columns.pop("held"), columns.pop("swing")
    columns.pop("v-sweep", None)
    if len(held) != 2:
        raise measure.MeasureError(f"{path}: {len(held)} states, not a crest and a trough")
    trough, crest = held.argmin(), held.argmax()
    if (swing <= 0).any() or abs(held[crest] - swing[crest]) > HOLD_TOLERANCE \
            or abs(held[trough] + swing[trough]) > HOLD_TOLERANCE:
        raise measure.MeasureError(f"{path}: the load is held at {held[trough]:.4f} and {held[crest]:.4f} V, "
                                   f"not at -{swing[trough]:g} and {swing[crest]:g} V")

    # PMOS columns arrive as Vsd - |Vdsat|, so every margin has the same sign
    groups = [(stage, role) for stage in STAGES for role in ROLES] + [("cmfb", role) for role in CMFB_ROLES]
    margins = {group: [] for group in groups}
    overdrive = []
    for name, values in columns.items():
        match = MARGIN_COLUMN.fullmatch(name)
        if match and match.groups() in margins:
            margins[match.groups()].append(values.min())
        elif SWITCH_COLUMN.fullmatch(name):
            overdrive.append(values.min())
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
    print(f"switch_overdrive_v = {min(overdrive):.4f}")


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
