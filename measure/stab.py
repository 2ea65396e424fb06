import re
import sys
from pathlib import Path

import numpy as np

from measure.raw import MeasureError, read
from measure.script import run

LOOPS = ("gm2", "twoint", "gm2_2", "twoint_2", "load", "vpr", "vpr2")

# the replica loops of issel_bias close through the followers XPF and XPF2,
# whose gates move to nodes of their own in the bench's copy of the cell
BIAS_CELL = "issel_bias"
BREAKS = {"xpf": ("rd", "rdf"), "xpf2": ("rd2", "rdf2")}
LAUNCHER = "measure.stab open"
VECTORS = ["v(va)", "v(vb)", "i(ivi)"]


def loop_gain(voltage_run, current_run):
    # Middlebrook's double injection: a is the return side of the break and
    # b the forward side, VI runs from a to b and II injects into b
    _, (a1, b1, _) = voltage_run
    _, (_, _, i2) = current_run
    tv = -a1 / b1
    returned = -i2
    forward = 1 - returned
    ti = returned / forward
    return (tv * ti - 1) / (tv + ti + 2)


def phase_margin(frequency, gain):
    # every crossing of unity counts, since a band-pass loop crosses twice
    magnitude = np.log10(np.abs(gain))
    phase = np.unwrap(np.angle(gain))
    crossings = np.nonzero(np.sign(magnitude[:-1]) != np.sign(magnitude[1:]))[0]
    if crossings.size == 0:
        raise MeasureError("loop gain never crosses 1 inside the sweep")

    worst = None
    for k in crossings:
        x = np.log10(frequency[k:k + 2])
        y = magnitude[k:k + 2]
        at = x[0] - y[0] * (x[1] - x[0]) / (y[1] - y[0])
        angle = np.interp(at, x, phase[k:k + 2])
        wrapped = np.degrees(np.angle(np.exp(1j * angle)))
        margin = 180.0 - abs(wrapped)
        if worst is None or margin < worst[1]:
            worst = (10 ** at, margin)
    return worst


def measure(folder):
    figures = []
    margins = []
    for loop in LOOPS:
        voltage_run = read(folder / f"stab_{loop}_v.raw", VECTORS)
        current_run = read(folder / f"stab_{loop}_i.raw", VECTORS)
        frequency = voltage_run[0]
        if frequency.shape != current_run[0].shape or np.any(frequency != current_run[0]):
            raise MeasureError(f"stab_{loop}: the two runs have different sweeps")
        crossing, margin = phase_margin(frequency, loop_gain(voltage_run, current_run))
        figures += [(f"pm_{loop}_deg", margin), (f"fu_{loop}_hz", crossing)]
        margins.append(margin)
    return [("pm_deg", min(margins))] + figures


def open_cell(lines):
    # returns the lines with every follower gate moved, and how many copies
    # of the cell they held
    result = []
    copies = 0
    inside = False
    moved = dict.fromkeys(BREAKS, 0)
    for line in lines:
        words = line.split()
        key = words[0].lower() if words else ""
        if key == ".subckt" and len(words) > 1 and words[1].lower() == BIAS_CELL:
            # the bench reaches the loop nodes as xbias.NODE, a name that a port
            # of the cell does not have, so a port would leave the probes on a
            # node of their own
            ports = {word.lower() for word in words[2:]}
            for old, new in BREAKS.values():
                if ports & {old, new}:
                    raise MeasureError(f"{BIAS_CELL}: {old.upper()} or {new.upper()} is a port")
            inside = True
            copies += 1
        elif key == ".ends" and inside:
            inside = False
        elif inside and any(word.lower() in {new for _, new in BREAKS.values()} for word in words):
            raise MeasureError(f"{BIAS_CELL} already has a node of the opened loops: {line.strip()}")
        if inside and key in BREAKS:
            old, new = BREAKS[key]
            match = re.match(r"(\s*\S+\s+\S+\s+)(\S+)(\s.*)?$", line)
            if not match or match[2].lower() != old:
                raise MeasureError(f"{BIAS_CELL}: {words[0]} has its gate off {old.upper()}: {line.strip()}")
            line = match[1] + new.upper() + (match[3] or "")
            moved[key] += 1
        result.append(line)
    if inside:
        raise MeasureError(f"{BIAS_CELL} has no .ends")
    if copies and any(count != copies for count in moved.values()):
        raise MeasureError(f"{BIAS_CELL}: follower gates moved {moved} in {copies} copies")
    return result, copies


def drop_launcher(lines):
    # the control block that wrote and sourced the opened copy must not run in it
    result = []
    block = []
    dropped = 0
    for line in lines:
        key = line.split()[0].lower() if line.split() else ""
        if key == ".control":
            block = [line]
        elif block:
            block.append(line)
            if key == ".endc":
                if any(LAUNCHER in entry for entry in block):
                    dropped += 1
                else:
                    result += block
                block = []
        else:
            result.append(line)
    if block:
        raise MeasureError("a .control block has no .endc")
    if dropped != 1:
        raise MeasureError(f"{dropped} control blocks run '{LAUNCHER}', not one")
    return result


def open_deck(deck_path, opened_path):
    # writes a copy of the deck in which the replica loops are open, with the
    # cell taken from whichever file the deck reads it from
    deck_path = Path(deck_path)
    opened_path = Path(opened_path)
    opened_path.unlink(missing_ok=True)
    if not deck_path.is_file():
        raise MeasureError(f"{deck_path}: deck not found")
    lines, copies = open_cell(deck_path.read_text().splitlines())

    result = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".include" and len(words) > 1:
            source = deck_path.parent / words[1].strip("'\"")
            if not source.is_file():
                raise MeasureError(f"{deck_path}: included file {source} not found")
            opened, found = open_cell(source.read_text(errors="replace").splitlines())
            if found:
                copy = opened_path.with_suffix(f".{source.name}")
                copy.write_text("\n".join(opened) + "\n")
                line = f".include {copy.resolve()}"
                copies += found
        result.append(line)
    if copies != 1:
        raise MeasureError(f"{deck_path}: {copies} definitions of {BIAS_CELL}, not one")

    opened_path.write_text("\n".join(drop_launcher(result)) + "\n")


def main():
    if sys.argv[1:2] == ["open"]:
        if len(sys.argv) != 4:
            print("usage: python3 -m measure.stab open DECK OPENED", file=sys.stderr)
            sys.exit(2)
        try:
            open_deck(sys.argv[2], sys.argv[3])
        except MeasureError as error:
            print(f"measure.stab: {error}", file=sys.stderr)
            sys.exit(1)
        return
    run("measure.stab", measure)


if __name__ == "__main__":
    main()
