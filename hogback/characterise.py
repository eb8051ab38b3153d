# -----------------------------------------------------------------------------
# characterise.py   Block benches of the three amplifier stages
# -----------------------------------------------------------------------------

import argparse
import json
import math
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from hogback import measure

ROOT        = Path(__file__).resolve().parents[1]
NETLIST_DIR = ROOT / "build" / "netlist"
HARNESS     = ROOT / "benches" / "harness.spice"
OUT_DIR     = ROOT / "build" / "characterise"

BOLTZMANN_J_K    = 1.380649e-23
ZERO_CELSIUS_K   = 273.15

MAX_SIMULATORS   = 2         # ngspice processes at once
GAIN_FREQUENCY   = 1e6       # Hz, stage gain A
NOISE_FREQUENCY  = 1e6       # Hz, input-referred density
SWEEP_LIMIT_V    = 0.1       # differential input of the DC transfer
SWEEP_STEP_V     = 0.25e-3
OUTPUT_PEAK_V    = 0.4       # 0.8 V p-p differential at the output
FIT_SPAN         = 1.5       # fit window over the stage's input amplitude
GAMMA            = 1.0       # channel noise factor of the model

TARGET_GAIN_DB   = 23.5
NOISE_MAX_NV     = 6.5       # 8 nV/rtHz at 1.2 x slow hot, less the input switches
SPREAD_MAX       = 0.036     # +/-0.31 dB, the rest of the +/-1 dB window for mismatch
IM3_MAX_DBC      = -50.0
TONE_OUTPUT_V    = 0.2       # each of two tones at the output

RPPD_SHEET_OHM   = 260.0     # typical, per square
RPPD_HEAD_OHM_M  = 70e-6     # contact heads, over the width
RPPD_TC1_K       = 170e-6
RPPD_NOMINAL_C   = 27.0
RPPD_FACTOR      = {"typ": 1.0, "wcs": 1.1, "bcs": 0.9}

# rhigh, from the kit's resistor models: sheet 1360 ohm (1020 and 1700 at
# the bcs and wcs corners), 80 ohm um a head, -2300 ppm/K and 2.1 ppm/K2
RHIGH_SHEET_OHM  = 1360.0
RHIGH_HEAD_OHM_M = 160e-6
RHIGH_TC1_K      = -2300e-6
RHIGH_TC2_K2     = 2.1e-6
RHIGH_FACTOR     = {"typ": 1.0, "wcs": 1700.0 / 1360.0, "bcs": 1020.0 / 1360.0}

CELLS = ("hb_bias", "hb_stage1", "hb_stage2", "hb_stage3", "hb_cmfb")


class CharacteriseError(Exception):
    """A failed simulation, a missing input or a measurement that cannot be made."""


# -----------------------------------------------------------------------------
# Corners and stages
# -----------------------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name: str
    mos: str
    res: str
    cap: str
    vdd: float
    temp_c: float

    @property
    def kt(self):
        return BOLTZMANN_J_K * (self.temp_c + ZERO_CELSIUS_K)


CORNERS = {corner.name: corner for corner in (
    Corner("tt_3v3_27c",  "tt", "typ", "typ", 3.3,  27.0),
    Corner("ss_3v0_m40c", "ss", "wcs", "wcs", 3.0, -40.0),
    Corner("ss_3v0_85c",  "ss", "wcs", "wcs", 3.0,  85.0),
    Corner("ff_3v6_m40c", "ff", "bcs", "bcs", 3.6, -40.0),
    Corner("sf_3v6_m40c", "sf", "typ", "typ", 3.6, -40.0),
)}
MAIN_CORNER = "tt_3v3_27c"


@dataclass(frozen=True)
class StageBench:
    name: str
    instance: str
    cell: str
    inputs: tuple       # nets on inp, inn
    outputs: tuple      # nets on outp, outn
    controls: str       # bias and control nets
    tail: str = None    # inner nets of a stage whose Rs carries DC
    load_top: str = None
    bridge: tuple = ()  # resistors in series between the two sources, read from the sheet

    @property
    def line(self):
        return instance_line(self.instance, ("vdd", "0", *self.inputs, *self.outputs,
                                             self.controls), self.cell)

    def device(self, quantity, names=("xm1",)):
        """Sum of a quantity over the devices of the pair's inp side."""
        return " + ".join(f"@n.{self.instance}.{name.lower()}.nsg13_hv_nmos[{quantity}]"
                          for name in names)

    def difference_in(self):
        return f"v({self.inputs[0]}) - v({self.inputs[1]})"

    def difference_out(self):
        # every stage inverts, so outn - outp is in phase with the input
        return f"v({self.outputs[1]}) - v({self.outputs[0]})"


# Stage 1 outputs cross into stage 2, as in spice/hogback.spice.
STAGES = (
    StageBench("stage1", "xs1", "hb_stage1", ("ap", "an"),   ("s1n", "s1p"),   "ib1",
               tail="tail", load_top="cm1"),
    StageBench("stage2", "xs2", "hb_stage2", ("s1p", "s1n"), ("s2p", "s2n"),   "ib2 ibf",
               tail="tail", load_top="cm2"),
    StageBench("stage3", "xs3", "hb_stage3", ("s2p", "s2n"), ("outp", "outn"), "ib3 vctl",
               bridge=("XR3", "XR8", "XR9")),
)


# -----------------------------------------------------------------------------
# Netlists and decks
# -----------------------------------------------------------------------------

def cell_text(cell):
    """Leaf-cell netlist with its .subckt and .ends lines restored."""
    path = NETLIST_DIR / f"{cell}.spice"
    if not path.is_file():
        raise CharacteriseError(f"{path}: no netlist, run make netlist")

    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("**.subckt") or line.startswith("**.ends"):
            line = line[2:]
        if line.strip().lower() != ".end":
            lines.append(line)
    if not any(line.split()[:2] == [".subckt", cell] for line in lines if line.strip()):
        raise CharacteriseError(f"{path}: no subcircuit {cell}")
    return "\n".join(lines) + "\n"


def spice_number(text):
    suffixes = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3,
                "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    lowered = text.lower()
    for suffix in sorted(suffixes, key=len, reverse=True):
        if lowered.endswith(suffix):
            return float(lowered[:-len(suffix)]) * suffixes[suffix]
    return float(lowered)


def device_line(cell, name):
    """Words of one device line in a leaf-cell netlist."""
    for line in cell_text(cell).splitlines():
        words = line.split()
        if words and words[0] == name:
            return words
    raise CharacteriseError(f"{NETLIST_DIR / f'{cell}.spice'}: no device {name}")


def garbled(cell, words):
    return CharacteriseError(f"{NETLIST_DIR / f'{cell}.spice'}: garbled device line: {' '.join(words)}")


def device_geometry(cell, name):
    """w, l and m of one device line in a leaf-cell netlist."""
    words = device_line(cell, name)
    fields = dict(word.split("=", 1) for word in words if "=" in word)
    try:
        return (spice_number(fields["w"]), spice_number(fields["l"]),
                spice_number(fields.get("m", "1")))
    except (KeyError, ValueError):
        raise garbled(cell, words) from None


def device_model(cell, name):
    """Model name of one resistor line (XR name a b body model w= l=) in a leaf-cell netlist."""
    words = device_line(cell, name)
    if len(words) < 5 or "=" in words[4]:
        raise garbled(cell, words)
    return words[4]


def pair_devices(text, cell):
    """Devices of a cell's netlist with their gate on inp, the fingers of an extracted pair."""
    names, inside = [], False
    for line in text.splitlines():
        words = line.lower().split()
        if words[:2] == [".subckt", cell]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and len(words) > 5 and words[5] == "sg13_hv_nmos" and words[2] == "inp":
            names.append(words[0])
    if not names:
        raise CharacteriseError(f"{cell}: no device with its gate on inp")
    return names


def rppd_ohm(width_m, length_m, corner, count=1.0):
    """rppd resistance from the sheet, scaled to the corner and its temperature."""
    nominal = RPPD_SHEET_OHM * length_m / width_m + RPPD_HEAD_OHM_M / width_m
    scale = RPPD_FACTOR[corner.res] * (1.0 + RPPD_TC1_K * (corner.temp_c - RPPD_NOMINAL_C))
    return nominal * scale / count


def rhigh_ohm(width_m, length_m, corner, count=1.0):
    """rhigh resistance from the sheet, scaled to the corner and its temperature."""
    nominal = RHIGH_SHEET_OHM * length_m / width_m + RHIGH_HEAD_OHM_M / width_m
    rise = corner.temp_c - RPPD_NOMINAL_C
    scale = RHIGH_FACTOR[corner.res] * (1.0 + RHIGH_TC1_K * rise + RHIGH_TC2_K2 * rise ** 2)
    return nominal * scale / count


POLY_OHM = {"rppd": rppd_ohm, "rhigh": rhigh_ohm}


def bridge_ohm(cell, names, corner):
    """Series resistance of a cell's poly resistors, each from its own sheet."""
    if not names:
        raise CharacteriseError(f"{cell}: no resistor between the sources")
    total = 0.0
    for name in names:
        model = device_model(cell, name)
        if model not in POLY_OHM:
            raise CharacteriseError(f"{cell}: {name} is a {model}, not rppd or rhigh")
        width, length, count = device_geometry(cell, name)
        total += POLY_OHM[model](width, length, corner, count)
    return total


def deck_header(title, corner, folder, sources=None):
    """Title, models, cells and supplies; sources holds signoff's header and netlist."""
    harness = os.path.relpath(HARNESS, folder)
    if sources:
        models = "".join(f".include {path}\n" for path in sources)
    else:
        models = (f".lib cornerMOShv.lib mos_{corner.mos}\n"
                  f".lib cornerMOSlv.lib mos_{corner.mos}\n"
                  f".lib cornerRES.lib   res_{corner.res}\n"
                  f".lib cornerCAP.lib   cap_{corner.cap}\n"
                  f".lib cornerHBT.lib   hbt_{corner.res}\n"
                  ".include cells.spice\n")
    return f"""* {title}

{models}.include {harness}
.temp {corner.temp_c:g}

vdd   vdd  0    {corner.vdd:g}
iref  vdd  iref 50u
"""


def instance_line(name, nets, cell):
    return f"{name:<6}{' '.join(nets):<40}{cell}"


def assembly(first):
    """Bias, the stages from `first` on, output common-mode loop and switch quad."""
    lines = [instance_line("xbias", ("vdd", "0", "iref", "ib1", "ib2", "ib3", "ibcm", "ibf", "bgo", "bgo"), "hb_bias")]
    lines += [stage.line for stage in STAGES[first:]]
    lines += [instance_line("xcmfb", ("vdd", "0", "outp", "outn", "vctl", "ibcm"), "hb_cmfb"),
              instance_line("xload", ("vdd", "0", "outp", "outn", "lp", "ln"), "hb_quad")]
    return "\n".join(lines) + "\n"


def chain_deck(corner, folder, sources=None, pairs=None):
    """Whole chain from the 100 ohm source: operating point, gains, DC transfer."""
    control = ["set num_threads=1", "", "op"]
    for stage in STAGES:
        names = (pairs or {}).get(stage.name, ("xm1",))
        probes = {
            "gm":   stage.device("gm", names),
            "gmb":  stage.device("gmb", names),
            "cgs":  stage.device("cgs", names),
            "ids":  stage.device("ids", names),
            "vinp": f"v({stage.inputs[0]})",
            "vinn": f"v({stage.inputs[1]})",
        }
        if stage.tail:
            probes["vsource"] = f"v({stage.instance}.sp)"
            probes["vtail"]   = f"v({stage.instance}.{stage.tail})"
            probes["vtop"]    = f"v({stage.instance}.{stage.load_top})"
            probes["vdrain"]  = f"v({stage.outputs[0]})"
        for key, probe in probes.items():
            control += [f"let {stage.name}_{key} = {probe}", f"print {stage.name}_{key}"]

    control += ["", "ac dec 40 100k 10g"]
    for stage in STAGES:
        ratio = f"({stage.difference_out()}) / ({stage.difference_in()})"
        control.append(f"let gain_{stage.name} = mag({ratio})")
    control.append("wrdata ac.dat " + " ".join(f"gain_{stage.name}" for stage in STAGES))

    control += ["", f"dc vd {-SWEEP_LIMIT_V:g} {SWEEP_LIMIT_V:g} {SWEEP_STEP_V:g}"]
    for stage in STAGES:
        control += [f"let in_{stage.name} = {stage.difference_in()}",
                    f"let out_{stage.name} = {stage.difference_out()}"]
    control.append("wrdata dc.dat " + " ".join(f"in_{stage.name} out_{stage.name}"
                                               for stage in STAGES))

    return (deck_header(f"chain.sp : stage chain at {corner.name}", corner, folder, sources) + f"""
* source, 100 ohm per side about vdd/2
vcm   cm   0    {corner.vdd / 2:g}
vd    d    0    dc 0 ac 1
esp   sp   cm   d 0 0.5
esn   sn   cm   d 0 -0.5
rsp   sp   ap   100 noisy=0
rsn   sn   an   100 noisy=0

{assembly(0)}
.control
""" + "\n".join(control) + "\n.endc\n\n.end\n")


def noise_deck(corner, folder, index, inputs_v, sources=None):
    """One stage and everything after it, driven by ideal sources at its operating point."""
    stage = STAGES[index]
    outp, outn = stage.outputs
    return (deck_header(f"noise_{stage.name}.sp : {stage.name} alone at {corner.name}",
                        corner, folder, sources) + f"""
* ideal differential source at the operating point
vinp  {stage.inputs[0]:<4} 0    dc {inputs_v[0]:.6f} ac 1
vinn  {stage.inputs[1]:<4} 0    dc {inputs_v[1]:.6f}

{assembly(index)}
.control
set num_threads=1
noise v({outn}, {outp}) vinp lin 1 {NOISE_FREQUENCY:g} {NOISE_FREQUENCY:g}
setplot noise1
let noise_v = inoise_spectrum
print noise_v
let output_v = onoise_spectrum
print output_v
.endc

.end
""")


# -----------------------------------------------------------------------------
# Simulator
# -----------------------------------------------------------------------------

def simulator_environment():
    environment = dict(os.environ)
    environment.setdefault("PDK_ROOT", "/opt/pdk")
    environment["PDK"] = "ihp-sg13g2"
    return environment


def prepare_folder(corner):
    folder = OUT_DIR / corner.name
    folder.mkdir(parents=True, exist_ok=True)

    kit = Path(simulator_environment()["PDK_ROOT"]) / "ihp-sg13g2"
    spiceinit = kit / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise CharacteriseError(f"{spiceinit}: no ngspice start-up file, check PDK_ROOT")
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "cells.spice").write_text("".join(cell_text(cell) + "\n" for cell in CELLS))
    return folder


def run_deck(deck, outputs=()):
    """Run one deck in its folder; stale results are removed first."""
    log = deck.with_suffix(".log")
    for path in (log, *[deck.parent / name for name in outputs]):
        path.unlink(missing_ok=True)

    try:
        result = subprocess.run(["ngspice", "-b", deck.name, "-o", log.name], cwd=deck.parent,
                                env=simulator_environment(), capture_output=True, text=True)
    except FileNotFoundError:
        raise CharacteriseError("ngspice is not on the PATH") from None

    text = log.read_text(errors="replace") if log.is_file() else ""
    errors = [line for line in text.splitlines() if line.lower().startswith("error")]
    if result.returncode != 0 or errors:
        detail = (errors or (text + result.stderr).strip().splitlines()[-5:] or ["no output"])
        raise CharacteriseError(f"{deck}: ngspice failed (exit {result.returncode}): "
                                + " | ".join(detail[:5]))
    return log


def run_decks(jobs):
    """Run (deck, outputs) jobs, at most MAX_SIMULATORS at once."""
    with ThreadPoolExecutor(max_workers=MAX_SIMULATORS) as pool:
        futures = [pool.submit(run_deck, deck, outputs) for deck, outputs in jobs]
        return [future.result() for future in futures]


# -----------------------------------------------------------------------------
# Reading results
# -----------------------------------------------------------------------------

def parse_figure(line):
    """(name, value) of a log line `name = number`, None for any other line."""
    words = line.split()
    if len(words) < 2 or words[1] != "=":
        return None
    try:
        value = float(words[2])
    except (IndexError, ValueError):
        raise CharacteriseError(f"garbled line: {line.strip()}") from None
    if len(words) != 3 or not math.isfinite(value):
        raise CharacteriseError(f"garbled line: {line.strip()}")
    return words[0], value


def read_figures(path, names):
    """The last value of every named figure in a simulator log."""
    path = Path(path)
    if not path.is_file():
        raise CharacteriseError(f"{path}: no such log")

    found = {}
    for line in path.read_text(errors="replace").splitlines():
        if line.split()[:1] and line.split()[0] in names:
            try:
                figure = parse_figure(line)
            except CharacteriseError as error:
                raise CharacteriseError(f"{path}: {error}") from None
            if figure:
                found[figure[0]] = figure[1]

    missing = [name for name in names if name not in found]
    if missing:
        raise CharacteriseError(f"{path}: missing {', '.join(missing)}")
    return found


def read_columns(path, count):
    try:
        return measure.read_wrdata(str(path), count)
    except measure.MeasureError as error:
        raise CharacteriseError(str(error)) from None


# -----------------------------------------------------------------------------
# Measurements
# -----------------------------------------------------------------------------

def gain_at(frequency, gain, target):
    if not frequency[0] <= target <= frequency[-1]:
        raise CharacteriseError(f"{target:g} Hz is outside the sweep")
    return float(np.exp(np.interp(np.log(target), np.log(frequency), np.log(gain))))


def corner_frequency(frequency, gain, reference_hz):
    """First frequency above reference_hz where the gain falls 3 dB below its value there."""
    edge = gain_at(frequency, gain, reference_hz) / math.sqrt(2.0)
    above = np.nonzero((frequency > reference_hz) & (gain < edge))[0]
    if above.size == 0:
        raise CharacteriseError(f"no -3 dB point below {frequency[-1]:g} Hz")
    k = above[0]
    log_f = np.interp(np.log(edge), np.log(gain[[k, k - 1]]), np.log(frequency[[k, k - 1]]))
    return float(np.exp(log_f))


def fit_odd(x, y):
    """A, alpha and beta of y = A x + alpha x^3 + beta x^5 by least squares."""
    if len(x) < 8:
        raise CharacteriseError(f"{len(x)} points are too few for the cubic fit")
    scale = np.max(np.abs(x))
    u = x / scale
    basis = np.column_stack([u, u ** 3, u ** 5])
    (c1, c3, c5), *_ = np.linalg.lstsq(basis, y, rcond=None)
    return float(c1 / scale), float(c3 / scale ** 3), float(c5 / scale ** 5)


def stage_cubics(sweep, inputs, outputs, output_peak=OUTPUT_PEAK_V, span=FIT_SPAN):
    """Cubic fit of every stage over span times its input amplitude at the output peak.

    inputs and outputs hold each stage's differential input and output along one
    sweep of the amplifier input, the last output being the amplifier's own in
    either polarity.
    """
    rest = int(np.argmin(np.abs(sweep)))
    final = outputs[-1] - outputs[-1][rest]
    final = final * np.sign(final[-1] - final[0])
    if np.any(np.diff(final) <= 0):
        raise CharacteriseError("the amplifier's DC transfer is not monotonic")
    if not (final[0] < -output_peak and output_peak < final[-1]):
        raise CharacteriseError(f"the sweep does not reach {output_peak:g} V at the output")

    fits = []
    for number, (x, y) in enumerate(zip(inputs, outputs), 1):
        x = x - x[rest]
        y = y - y[rest]
        amplitude = 0.5 * (abs(np.interp(output_peak, final, x)) +
                           abs(np.interp(-output_peak, final, x)))
        window = span * amplitude
        if x.min() > -window or x.max() < window:
            raise CharacteriseError(f"the sweep does not reach {window * 1e3:.1f} mV "
                                    f"at the input of stage {number}")
        keep = np.abs(x) <= window
        gain, alpha, beta = fit_odd(x[keep], y[keep])
        fits.append({"gain": gain, "alpha": alpha, "beta": beta,
                     "amplitude_v": float(amplitude), "window_v": float(window)})
    return fits


def spread(values):
    """Relative spread (max - min) / (max + min)."""
    high, low = max(values), min(values)
    return (high - low) / (high + low)


def noise_model_v2hz(kt, gm, f, gain_open, gamma=GAMMA):
    """Pair, degeneration and loads referred to the input, both sides."""
    return (8.0 * kt * gamma / gm
            + 8.0 * kt * (f - 1.0) / gm
            + 8.0 * kt * f ** 2 / (gm * gain_open))


def noise_extra(measured_v, model_v2hz):
    """Measured density squared less the model, floored at zero, and whether it was floored."""
    extra = measured_v ** 2 - model_v2hz
    return max(extra, 0.0), extra < 0.0


# -----------------------------------------------------------------------------
# One corner
# -----------------------------------------------------------------------------

def chain_names():
    names = []
    for stage in STAGES:
        keys = ["gm", "gmb", "cgs", "ids", "vinp", "vinn"]
        if stage.tail:
            keys += ["vsource", "vtail", "vtop", "vdrain"]
        names += [f"{stage.name}_{key}" for key in keys]
    return names


def read_chain(corner, folder):
    """Gain, pole, return difference and DC transfer of every stage in the chain."""
    op = read_figures(folder / "chain.log", chain_names())
    frequency, gains = read_columns(folder / "ac.dat", len(STAGES))
    sweep, columns = read_columns(folder / "dc.dat", 2 * len(STAGES))

    stages = []
    for stage, gain in zip(STAGES, gains):
        value = {key[len(stage.name) + 1:]: number
                 for key, number in op.items() if key.startswith(stage.name + "_")}
        gm_eff = value["gm"] + value["gmb"]
        if stage.tail:
            rs = (value["vsource"] - value["vtail"]) / value["ids"]
            rl = (value["vtop"] - value["vdrain"]) / value["ids"]
        else:
            rs = bridge_ohm(stage.cell, stage.bridge, corner) / 2.0
            rl = None
        f = 1.0 + gm_eff * rs
        a_closed = gain_at(frequency, gain, GAIN_FREQUENCY)
        f3db = corner_frequency(frequency, gain, GAIN_FREQUENCY)

        stages.append({
            "name":       stage.name,
            "gm_gate_s":  value["gm"],
            "gmb_s":      value["gmb"],
            "gm_eff_s":   gm_eff,
            "ids_a":      value["ids"],
            "cgs_f":      value["cgs"],
            "rs_ohm":     rs,
            "rs_from":    "DC" if stage.tail else "sheet",
            "rl_ohm":     rl,
            "f":          f,
            "gain":       a_closed,
            "gain_open":  a_closed * f,
            "f3db_hz":    f3db,
            "tau_s":      1.0 / (2.0 * math.pi * f3db),
            "inputs_v":   (value["vinp"], value["vinn"]),
        })

    # pole split by the next stage's Cgs
    for stage, after in zip(stages, stages[1:] + [None]):
        stage["t1_s"] = stage["rl_ohm"] * after["cgs_f"] if after else 0.0
        stage["t0_s"] = stage["tau_s"] - (stage["t1_s"] / after["f"] if after else 0.0)

    transfer = {"sweep": sweep, "inputs": columns[0::2], "outputs": columns[1::2]}
    return stages, transfer


def finish_corner(corner, folder, stages, transfer):
    """Cubic fits and noise of a fully characterised corner."""
    fits = stage_cubics(transfer["sweep"], transfer["inputs"], transfer["outputs"])
    for stage, fit in zip(stages, fits):
        stage["alpha"] = fit["alpha"]
        stage["cubic_fit"] = fit

    for stage in stages:
        measured = read_figures(folder / f"noise_{stage['name']}.log", ["noise_v"])["noise_v"]
        model = noise_model_v2hz(corner.kt, stage["gm_eff_s"], stage["f"], stage["gain_open"])
        extra, floored = noise_extra(measured, model)
        stage["noise_nv"] = measured * 1e9
        stage["noise_model_nv"] = math.sqrt(model) * 1e9
        stage["noise_extra_v2hz"] = extra
        stage["noise_extra_floored"] = floored
    return stages


# -----------------------------------------------------------------------------
# Outputs
# -----------------------------------------------------------------------------

def c_max():
    """Normalised cascade cubic that gives the IM3 limit with two tones at the output."""
    tone_in = TONE_OUTPUT_V / 10.0 ** (TARGET_GAIN_DB / 20.0)
    return 10.0 ** (IM3_MAX_DBC / 20.0) / (0.75 * tone_in ** 2)


def allocation_input(corner, stages, spreads):
    # The allocation input defines alpha by out = A in - alpha in^3, so the fitted
    # coefficient, negative when compressive, enters with its sign turned.
    records = [{
        "name":             stage["name"],
        "gm_s":             stage["gm_eff_s"],
        "rs_ohm":           stage["rs_ohm"],
        "gain":             stage["gain"],
        "alpha":            -stage["alpha"],
        "t0_s":             stage["t0_s"],
        "t1_s":             stage["t1_s"],
        "gamma":            GAMMA,
        "noise_extra_v2hz": stage["noise_extra_v2hz"],
        "spread":           spreads[stage["name"]],
    } for stage in stages]

    return {
        "target_gain_db": TARGET_GAIN_DB,
        "noise_max_nv":   NOISE_MAX_NV,
        "c_max":          c_max(),
        "spread_max":     SPREAD_MAX,
        "temperature":    corner.temp_c,
        "stages":         records,
    }


def corner_table(results, spreads):
    return {
        "corners": {
            name: {stage["name"]: {"gain": stage["gain"], "f": stage["f"],
                                   "gain_open": stage["gain_open"]}
                   for stage in stages}
            for name, stages in results.items()
        },
        "spread": spreads,
    }


def write_json(path, data):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(data, indent=2) + "\n")


def format_stages(corner, stages):
    lines = [f"{corner.name}",
             f"{'stage':<8}{'A':>7}{'f3dB/MHz':>10}{'gm_eff/mS':>11}{'Rs/ohm':>8}{'F':>7}"
             f"{'a':>7}{'t1/ps':>8}{'t0/ps':>8}{'alpha/V^-2':>12}{'nV/rtHz':>9}{'model':>7}"]
    for stage in stages:
        lines.append(
            f"{stage['name']:<8}{stage['gain']:>7.3f}{stage['f3db_hz'] / 1e6:>10.1f}"
            f"{stage['gm_eff_s'] * 1e3:>11.3f}{stage['rs_ohm']:>8.1f}{stage['f']:>7.3f}"
            f"{stage['gain_open']:>7.3f}{stage['t1_s'] * 1e12:>8.1f}{stage['t0_s'] * 1e12:>8.1f}"
            f"{stage['alpha']:>12.4g}{stage['noise_nv']:>9.3f}{stage['noise_model_nv']:>7.3f}")
    return "\n".join(lines)


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def characterise(main_corner, full_names, out_path):
    for cell in CELLS:
        cell_text(cell)
    if not HARNESS.is_file():
        raise CharacteriseError(f"{HARNESS}: no such file")

    # chain decks at every corner
    folders = {name: prepare_folder(corner) for name, corner in CORNERS.items()}
    jobs = []
    for name, corner in CORNERS.items():
        deck = folders[name] / "chain.sp"
        deck.write_text(chain_deck(corner, folders[name]))
        jobs.append((deck, ("ac.dat", "dc.dat")))
    run_decks(jobs)
    chains = {name: read_chain(CORNERS[name], folders[name]) for name in CORNERS}

    # stage noise at the fully characterised corners
    jobs = []
    for name in full_names:
        for index, stage in enumerate(chains[name][0]):
            deck = folders[name] / f"noise_{stage['name']}.sp"
            deck.write_text(noise_deck(CORNERS[name], folders[name], index, stage["inputs_v"]))
            jobs.append((deck, ()))
    run_decks(jobs)

    results = {name: stages for name, (stages, _) in chains.items()}
    spreads = {stage.name: spread([results[name][index]["gain_open"] for name in CORNERS])
               for index, stage in enumerate(STAGES)}

    reports = []
    for name in full_names:
        corner = CORNERS[name]
        stages = finish_corner(corner, folders[name], *chains[name])
        write_json(folders[name] / "measured.json", {"corner": name, "stages": stages})
        path = out_path if name == main_corner and out_path else \
            OUT_DIR / f"stages_{name}.json"
        write_json(path, allocation_input(corner, stages, spreads))
        reports.append(format_stages(corner, stages))

    write_json(OUT_DIR / "corners.json", corner_table(results, spreads))
    reports.append("spread   " + "  ".join(f"{name} {value:.4f}"
                                           for name, value in spreads.items()))
    return "\n\n".join(reports)


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m hogback.characterise",
        description="Characterise the amplifier's stages for the feedback allocation.")
    parser.add_argument("--corner", default=MAIN_CORNER, choices=sorted(CORNERS),
                        help="corner of the stage record (default %(default)s)")
    parser.add_argument("--corners", choices=["all"],
                        help="write a full stage record at every corner")
    parser.add_argument("--out", help="stage record of --corner "
                        "(default build/characterise/stages_CORNER.json)")
    args = parser.parse_args(argv)

    full_names = list(CORNERS) if args.corners == "all" else [args.corner]
    try:
        print(characterise(args.corner, full_names, args.out))
    except CharacteriseError as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
