#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# model.py   Model bench: block benches, model and whole-amplifier noise
# -----------------------------------------------------------------------------

import json
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from hogback import characterise as blocks                      # noqa: E402
from hogback.model import Cascade, ModelError, report           # noqa: E402
from hogback.model import stage_from_record                     # noqa: E402

TOPLEVEL = ROOT / "spice" / "hogback.spice"
NOISE_BENCH = ROOT / "benches" / "noise.sp"
ENVIRONMENT = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
               "SIGNOFF_PROCESS", "SIGNOFF_RES", "SIGNOFF_CAP", "SIGNOFF_VDD", "SIGNOFF_TEMP",
               "SIGNOFF_VDDD")


# -----------------------------------------------------------------------------
# Decks
# -----------------------------------------------------------------------------

def front_deck(corner, folder, sources):
    """Input switches, hold, attenuator and tap in normal mode, loaded by the chain."""
    return (blocks.deck_header(f"front.sp : input network at {corner.name}", corner, folder,
                               sources) + f"""
* 100 ohm source on one side, as in the whole-amplifier bench
vcm   cm   0    {corner.vdd / 2:g}
vsp   sp   cm   dc 0 ac 1
rsp   sp   inp  100 noisy=0
rsn   cm   inn  100 noisy=0

* switch enables as the level shifters hold them in normal mode
von   on   0    {corner.vdd:g}
voff  off  0    0

xswn  vdd 0 inp inn ap an on off                hb_inswitch
xswt  vdd 0 attp attn ap an off on              hb_inswitch
xatt  vdd 0 tin attp attn off                   hb_atten
xhold vdd 0 ap an                               hb_inhold
xtap0 vdd 0 ap an busp busn off on              hb_tap
rtin  tin cm 1k
cbp   busp 0 100p
cbn   busn 0 100p

{blocks.assembly(0)}
.control
set num_threads=1
noise v(ap, an) vsp lin 1 {blocks.NOISE_FREQUENCY:g} {blocks.NOISE_FREQUENCY:g}
setplot noise1
let output_v = onoise_spectrum
print output_v
let gain = onoise_spectrum / inoise_spectrum
print gain
.endc

.end
""")


def whole_deck(corner, sources):
    """The whole amplifier's .noise from the source to the load, on the noise bench's circuit."""
    includes = "".join(f".include {path}\n" for path in (*sources, TOPLEVEL, blocks.HARNESS))
    bench = NOISE_BENCH.read_text()
    if ".control" not in bench:
        raise blocks.CharacteriseError(f"{NOISE_BENCH}: no .control section")
    circuit = [line for line in bench[:bench.index(".control")].splitlines()[1:]
               if not line.lower().startswith(".include")]
    return f"""* whole.sp : whole-amplifier input noise at {corner.name}

{includes}""" + "\n".join(circuit) + f"""
.control
set num_threads=1
noise v(lp, ln) vsp lin 1 {blocks.NOISE_FREQUENCY:g} {blocks.NOISE_FREQUENCY:g}
setplot noise1
let noise_v = inoise_spectrum
print noise_v
.endc

.end
"""


# -----------------------------------------------------------------------------
# One corner
# -----------------------------------------------------------------------------

def signoff_corner():
    missing = [name for name in ENVIRONMENT if not os.environ.get(name)]
    if missing:
        raise blocks.CharacteriseError(f"not run by signoff: {', '.join(missing)} unset")
    try:
        return blocks.Corner(os.environ["SIGNOFF_CORNER"], os.environ["SIGNOFF_PROCESS"],
                             os.environ["SIGNOFF_RES"], os.environ["SIGNOFF_CAP"],
                             float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]))
    except ValueError as error:
        raise blocks.CharacteriseError(f"corner from signoff: {error}") from None


def stage_records(corner, folder, sources):
    """Closed-loop figures of the input network and the three stages."""
    chain = folder / "chain.sp"
    netlist = Path(sources[1]).read_text(errors="replace")
    pairs = {stage.name: blocks.pair_devices(netlist, stage.cell) for stage in blocks.STAGES}
    chain.write_text(blocks.chain_deck(corner, folder, sources, pairs))
    blocks.run_deck(chain, ("ac.dat", "dc.dat"))
    stages, transfer = blocks.read_chain(corner, folder)

    # stage noise, input network and whole amplifier
    jobs = []
    for index, stage in enumerate(stages):
        deck = folder / f"noise_{stage['name']}.sp"
        deck.write_text(blocks.noise_deck(corner, folder, index, stage["inputs_v"], sources))
        jobs.append((deck, ()))
    (folder / "front.sp").write_text(front_deck(corner, folder, sources))
    (folder / "whole.sp").write_text(whole_deck(corner, sources))
    jobs += [(folder / "front.sp", ()), (folder / "whole.sp", ())]
    blocks.run_decks(jobs)

    stages = blocks.finish_corner(corner, folder, stages, transfer)
    front = blocks.read_figures(folder / "front.log", ["output_v", "gain"])
    records = [{"name": "input", "gain": front["gain"], "f": 1.0, "alpha": 0.0,
                "tau_s": 0.0, "noise_out_v": front["output_v"]}]
    for stage in stages:
        output = blocks.read_figures(folder / f"noise_{stage['name']}.log", ["output_v"])
        records.append({"name": stage["name"], "gain": stage["gain"], "f": stage["f"],
                        "alpha": stage["alpha"], "tau_s": stage["tau_s"],
                        "noise_out_v": output["output_v"]})
    whole = blocks.read_figures(folder / "whole.log", ["noise_v"])["noise_v"]
    return records, whole


def stage_table(cascade):
    lines = [f"{'stage':<8}{'A':>8}{'F':>7}{'a':>8}{'tau/ps':>9}{'alpha/V^-2':>12}"
             f"{'out nV/rtHz':>13}"]
    for stage in cascade.stages:
        lines.append(f"{stage.name:<8}{stage.gain:>8.3f}{stage.f:>7.3f}{stage.gain_open:>8.3f}"
                     f"{stage.tau * 1e12:>9.1f}{stage.alpha:>12.4g}{stage.noise_out * 1e9:>13.3f}")
    return lines


def main():
    try:
        corner = signoff_corner()
        folder = Path(os.environ["SIGNOFF_DIR"])
        sources = (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        records, whole_v = stage_records(corner, folder, sources)
        (folder / "stages.json").write_text(json.dumps(records, indent=2) + "\n")

        cascade = Cascade(stage_from_record(record) for record in records)
        model_v = float(cascade.input_noise())
        if not (math.isfinite(whole_v) and whole_v > 0 and model_v > 0):
            raise ModelError(f"noise cannot be compared: model {model_v:g}, "
                             f"transistors {whole_v:g} V/rtHz")
        lines = stage_table(cascade) + report(cascade) + [
            f"transistor_noise_nv = {whole_v * 1e9:.4f}",
            f"noise_error_db = {abs(20.0 * math.log10(model_v / whole_v)):.4f}",
        ]
    except (blocks.CharacteriseError, ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
