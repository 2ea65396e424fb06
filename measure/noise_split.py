import math

from measure.raw import MeasureError, read_summary
from measure.script import run

FILE = "noise_split.raw"
TOTAL = "inoise_total"
BLOCKS = {
    "bias": (".xdut.xbias.",),
    "bq1": (".xdut.xbq1.", ".xdut.xgm1b."),
    "bq2": (".xdut.xbq2.",),
    "gain": (".xdut.xgain.",),
}
PSEUDO_RESISTORS = (".xrpa.", ".xrpb.", ".xrna.", ".xrnb.")
DEVICE_KINDS = {"1overf", "id", "igb", "igd", "igs", "rbdb", "rbpb", "rbpd", "rbps", "rbsb", "rd", "rg", "rs"}
AGREEMENT = 0.02


def split(values):
    if TOTAL not in values:
        raise MeasureError(f"{FILE}: no vector {TOTAL}")
    total = values[TOTAL]

    blocks = dict.fromkeys(list(BLOCKS) + ["other"], 0.0)
    kinds = {"white": 0.0, "flicker": 0.0, "pr": 0.0}
    for name, value in values.items():
        if name == TOTAL:
            continue
        power = value ** 2
        last = name.rsplit(".", 1)[-1]
        is_part = last in DEVICE_KINDS or name.endswith(("_thermal", "_1overf", "_shot"))

        if is_part:
            if any(tag in name for tag in PSEUDO_RESISTORS):
                kinds["pr"] += power
            elif last == "1overf" or name.endswith("_1overf"):
                kinds["flicker"] += power
            else:
                kinds["white"] += power
        else:
            block = next((key for key, tags in BLOCKS.items() if any(tag in name for tag in tags)), "other")
            blocks[block] += power

    for label, parts in (("blocks", blocks), ("kinds", kinds)):
        summed = math.sqrt(sum(parts.values()))
        if abs(summed - total) > AGREEMENT * total:
            raise MeasureError(f"{FILE}: the {label} add up to {summed:.4g} V, the total is {total:.4g} V")

    figures = [(f"noise_{key}_uv", math.sqrt(power) * 1e6) for key, power in blocks.items()]
    figures += [(f"noise_{key}_uv", math.sqrt(power) * 1e6) for key, power in kinds.items()]
    return figures


def measure(folder):
    return split(read_summary(folder / FILE, "inoise_total"))


def main():
    run("measure.noise_split", measure)


if __name__ == "__main__":
    main()
