# ngspice reads the output through backquotes (benches/floating_wells.inc),
# so it is one line of device names, and nothing at all on a failure
import sys


def mosfets(lines):
    # "  2796 : m.x1.msky130_fd_pr__pfet_01v8_lvt d g s b model l=..."
    for line in lines:
        _, colon, card = line.partition(":")
        words = card.split()
        if colon and len(words) >= 6 and words[0].lower().startswith("m."):
            yield words[0], [word.lower() for word in words[1:5]]


def floating_well_devices(lines, supply):
    # a floating well is a body node that no device of another body reaches
    # by its drain, gate or source; a cascode whose well sits on its source
    # shares that node with the pair units' drains, so it is not one
    devices = list(mosfets(lines))
    reached = {}
    for _, (drain, gate, source, body) in devices:
        for node in (drain, gate, source):
            reached.setdefault(node, set()).add(body)
    floating = {body for _, (*_, body) in devices
                if body != supply.lower() and reached.get(body, {body}) <= {body}}
    return [name for name, (*_, body) in devices if "pfet" in name.lower() and body in floating]


def main():
    if len(sys.argv) != 3:
        print("usage: wells.py LISTING SUPPLY", file=sys.stderr)
        sys.exit(2)
    with open(sys.argv[1], errors="replace") as listing:
        devices = floating_well_devices(listing, sys.argv[2])
    print(" ".join(devices))


if __name__ == "__main__":
    main()
