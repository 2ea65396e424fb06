import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from measure.raw import MeasureError, read
from measure.script import run

# the loops that each version's bench writes, by the prefix of its raw files
LOOPS = {
    "stab": ("gm2", "twoint", "gm2_2", "twoint_2", "load", "vpr", "vpr2"),
    "stabfd": ("gm2", "twoint", "gm2_2", "twoint_2", "load", "vpr", "vpr2",
               "cm_bp1", "cm_lp1", "cm_bp2", "cm_lp2", "cm_out"),
}


class Opening(NamedTuple):
    gates: dict
    inside: tuple


# loops that close inside a cell open in the bench's copy of that cell: each
# device's gate moves from the node on the left to the node on the right, and
# the probes reach the nodes in inside as xINSTANCE.NODE
OPENINGS = {
    # replica loops, through the followers XPF and XPF2
    "issel_bias": Opening(
        gates={"xpf": ("rd", "rdf"), "xpf2": ("rd2", "rdf2")},
        inside=("rd", "rdf", "rd2", "rdf2"),
    ),
    # common-mode loop of the node pair NP and NN, at its sense gates
    "issel_cmfb": Opening(
        gates={"xa1": ("np", "snp"), "xb1": ("nn", "snn")},
        inside=("snp", "snn"),
    ),
}
DEFAULT_CELLS = ("issel_bias",)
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


def version(folder):
    # the prefix of the raw files names the bench, so that a run of either
    # version is read against its own list of loops
    found = [prefix for prefix in LOOPS if any(folder.glob(f"{prefix}_*.raw"))]
    if not found:
        raise MeasureError(f"{folder}: no loop files ({' or '.join(f'{prefix}_*.raw' for prefix in LOOPS)})")
    if len(found) > 1:
        raise MeasureError(f"{folder}: loop files of more than one bench ({', '.join(found)})")
    return found[0]


def measure(folder):
    prefix = version(folder)
    figures = []
    margins = []
    for loop in LOOPS[prefix]:
        voltage_run = read(folder / f"{prefix}_{loop}_v.raw", VECTORS)
        current_run = read(folder / f"{prefix}_{loop}_i.raw", VECTORS)
        frequency = voltage_run[0]
        if frequency.shape != current_run[0].shape or np.any(frequency != current_run[0]):
            raise MeasureError(f"{prefix}_{loop}: the two runs have different sweeps")
        crossing, margin = phase_margin(frequency, loop_gain(voltage_run, current_run))
        figures += [(f"pm_{loop}_deg", margin), (f"fu_{loop}_hz", crossing)]
        margins.append(margin)
    return [("pm_deg", min(margins))] + figures


def open_cells(lines, cells):
    # returns the lines with the listed gates of each cell moved, and how many
    # copies of each cell they held
    result = []
    copies = dict.fromkeys(cells, 0)
    cell = None
    for line in lines:
        words = line.split()
        key = words[0].lower() if words else ""
        if key == ".subckt" and len(words) > 1 and words[1].lower() in copies:
            cell = words[1].lower()
            gates = OPENINGS[cell].gates
            new_nodes = {new for _, new in gates.values()}
            moved = dict.fromkeys(gates, 0)
            # the bench reaches these nodes as xINSTANCE.NODE, a name that a
            # port does not have, so a port would leave the probes on a node
            # of their own
            ports = {word.lower() for word in words[2:]}
            named = sorted(ports & (new_nodes | set(OPENINGS[cell].inside)))
            if named:
                raise MeasureError(f"{cell}: {', '.join(node.upper() for node in named)} is a port")
            copies[cell] += 1
        elif key == ".ends" and cell:
            if any(count != 1 for count in moved.values()):
                raise MeasureError(f"{cell}: gates moved {moved} in one copy, once each expected")
            cell = None
        elif cell and any(word.lower() in new_nodes for word in words):
            raise MeasureError(f"{cell} already has a node of the opened loops: {line.strip()}")
        if cell and key in gates:
            old, new = gates[key]
            match = re.match(r"(\s*\S+\s+\S+\s+)(\S+)(\s.*)?$", line)
            if not match or match[2].lower() != old:
                raise MeasureError(f"{cell}: {words[0]} has its gate off {old.upper()}: {line.strip()}")
            line = match[1] + new.upper() + (match[3] or "")
            moved[key] += 1
        result.append(line)
    if cell:
        raise MeasureError(f"{cell} has no .ends")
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


def open_deck(deck_path, opened_path, cells=DEFAULT_CELLS):
    # writes a copy of the deck in which the loops inside the cells are open,
    # with each cell taken from whichever file the deck reads it from
    deck_path = Path(deck_path)
    opened_path = Path(opened_path)
    opened_path.unlink(missing_ok=True)
    cells = tuple(cell.lower() for cell in cells)
    unknown = [cell for cell in cells if cell not in OPENINGS]
    if unknown or not cells:
        raise MeasureError(f"no opening known for {', '.join(unknown) or 'an empty list of cells'}")
    if not deck_path.is_file():
        raise MeasureError(f"{deck_path}: deck not found")
    lines, copies = open_cells(deck_path.read_text().splitlines(), cells)

    result = []
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".include" and len(words) > 1:
            source = deck_path.parent / words[1].strip("'\"")
            if not source.is_file():
                raise MeasureError(f"{deck_path}: included file {source} not found")
            opened, found = open_cells(source.read_text(errors="replace").splitlines(), cells)
            if any(found.values()):
                copy = opened_path.with_suffix(f".{source.name}")
                copy.write_text("\n".join(opened) + "\n")
                line = f".include {copy.resolve()}"
                for cell, count in found.items():
                    copies[cell] += count
        result.append(line)
    for cell, count in copies.items():
        if count != 1:
            raise MeasureError(f"{deck_path}: {count} definitions of {cell}, not one")

    opened_path.write_text("\n".join(drop_launcher(result)) + "\n")


def main():
    if sys.argv[1:2] == ["open"]:
        if len(sys.argv) < 4:
            print("usage: python3 -m measure.stab open DECK OPENED [CELL ...]", file=sys.stderr)
            sys.exit(2)
        try:
            open_deck(sys.argv[2], sys.argv[3], sys.argv[4:] or DEFAULT_CELLS)
        except MeasureError as error:
            print(f"measure.stab: {error}", file=sys.stderr)
            sys.exit(1)
        return
    run("measure.stab", measure)


if __name__ == "__main__":
    main()
