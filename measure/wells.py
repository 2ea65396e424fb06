# ngspice reads the output through backquotes (benches/floating_wells.inc),
# so it is one line of device names, and nothing at all on a failure
import sys


def floating_well_devices(lines, supply):
    devices = []
    for line in lines:
        # "  2796 : m.x1.msky130_fd_pr__pfet_01v8_lvt d g s b model l=..."
        _, colon, card = line.partition(":")
        words = card.split()
        if not colon or len(words) < 6:
            continue
        name = words[0].lower()
        if not name.startswith("m.") or "pfet" not in name:
            continue
        if words[4].lower() != supply.lower():
            devices.append(words[0])
    return devices


def main():
    if len(sys.argv) != 3:
        print("usage: wells.py LISTING SUPPLY", file=sys.stderr)
        sys.exit(2)
    with open(sys.argv[1], errors="replace") as listing:
        devices = floating_well_devices(listing, sys.argv[2])
    print(" ".join(devices))


if __name__ == "__main__":
    main()
