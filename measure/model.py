import math
import os
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from measure.bandpass import passband
from measure.raw import MeasureError, read, read_columns
from measure.script import report

OSDI = Path("build/model/issel.osdi")
LEVELS = ["spice/issel_biquad.spice", "spice/issel_biquad_caps.spice", "spice/issel_gain.spice",
          "spice/issel_core.spice"]
CELL_LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"

# what every deck of the kit needs, as the sign-off decks get it
SPICEINIT = ["set ngbehavior=hsa", "set ng_nomodcheck", "set num_threads=1"]

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")
ERROR = re.compile(r"^\s*error\b.*$", re.IGNORECASE | re.MULTILINE)

# the transconductor under test of benches/model_cells.sp for each kind, and the
# kind's suffix in the model; the two loads of the gain stage share their tail
# and inputs, so they are measured together and act in the model as one
DUTS = {
    "ota": ("", ["XDUT vdd 0 t1 inp vcm vcm vbpc vbnc vpr vpr2 vdd out issel_ota"]),
    "load": ("_load", ["XDUT vdd 0 t9 inp vcm vcm vbpc vbnc vpr vpr2 vdd out issel_ota",
                       "XDUT2 vdd 0 t9 inp vcm vcm vbpc vbnc vpr vpr2 vdd out issel_ota"]),
    "gmsw": ("_sw", ["XDUT vdd 0 t8 inp vcm vcm vbpc vbnc vpr vpr2 vdd out 0 0 0 issel_gmsw"]),
}


@dataclass(frozen=True)
class Transconductor:
    gm: float
    alpha: float
    ca: float
    rpr: float
    gout: float
    cout: float
    nut: float

    def card(self, suffix):
        values = {"gm": self.gm, "alpha": self.alpha, "ca": self.ca, "rpr": self.rpr,
                  "gout": self.gout, "cout": self.cout, "nut": self.nut}
        return " ".join(f"{name}{suffix}={value:.6g}" for name, value in values.items())


def figures(text):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                found[match.group(1)] = float(match.group(2))
            except ValueError as error:
                raise MeasureError(f"unreadable figure: {line.strip()}") from error
    return found


def _get(found, name):
    if name not in found:
        raise MeasureError(f"{name} is missing from the characterisation")
    value = found[name]
    if not math.isfinite(value):
        raise MeasureError(f"{name} is not finite")
    return value


def tanh_fit(volts, amps):
    """Largest current and n U_T of i = isat tanh(v / (2 n U_T)), least squares."""
    volts, amps = np.asarray(volts, dtype=float), np.asarray(amps, dtype=float)
    if volts.size < 5 or volts.max() < 0.1:
        raise MeasureError("the DC sweep holds too few points or ends below 100 mV")
    best = None
    for nut in np.linspace(0.01, 0.2, 1901):
        shape = np.tanh(volts / (2 * nut))
        isat = float(shape @ amps / (shape @ shape))
        error = float(np.sum((amps - isat * shape) ** 2))
        if best is None or error < best[0]:
            best = (error, isat, float(nut))
    _, isat, nut = best
    if isat <= 0 or nut in (0.01, 0.2):
        raise MeasureError(f"no tanh fits the DC sweep (isat {isat:g}, n U_T {nut:g})")
    return isat, nut


def transconductor(found, sweep, parallel=1):
    gm, alpha, cin, rpr = (_get(found, name) for name in ("gm", "alpha", "cin", "rpr"))
    if gm <= 0 or not 0 < alpha < 1 or cin <= 0 or rpr <= 0:
        raise MeasureError(f"transconductor out of range: gm {gm:g}, alpha {alpha:g}, "
                           f"cin {cin:g}, rpr {rpr:g}")

    # at DC the floating gates follow the inputs, so the sweep is the pair's own
    # tanh; gates in parallel add their capacitance and halve the pseudo-resistor
    _, nut = tanh_fit(*sweep)
    return Transconductor(gm=gm, alpha=alpha, ca=cin / (1 - alpha), rpr=rpr / parallel,
                          gout=max(_get(found, "gout"), 0.0), cout=max(_get(found, "cout"), 0.0), nut=nut)


def model_card(parts, capacitors, code=0):
    c1, c2 = _get(capacitors, "c1"), _get(capacitors, "c2")
    if c1 <= 0 or c2 <= 0:
        raise MeasureError(f"capacitors out of range: c1 {c1:g}, c2 {c2:g}")
    lines = [f".model filter issel code={code} c1={c1:.6g} c2={c2:.6g}"]
    for kind, (suffix, _) in DUTS.items():
        lines.append("+ " + parts[kind].card(suffix))
    return "\n".join(lines) + "\n"


def centre_error_pct(model_hz, transistor_hz):
    if transistor_hz <= 0 or model_hz <= 0:
        raise MeasureError("centre frequency not positive")
    return 100 * abs(model_hz - transistor_hz) / transistor_hz


def _body(deck):
    lines = Path(deck).read_text().splitlines(keepends=True)
    return lines[0], "".join(lines[1:])


def _inline(body, root):
    # the project's own control includes are inlined with $ROOT filled in,
    # as signoff does for its decks, since this deck runs in another folder
    def expand(match):
        return (root / match.group(1)).read_text()

    body = re.sub(r"^\.include (benches/\S+\.inc)\s*$", expand, body, flags=re.MULTILINE)
    return body.replace("$ROOT", str(root))


def _write_deck(folder, name, source, includes, root):
    title, body = _body(source)
    text = title + "".join(f".include {path}\n" for path in includes) + _inline(body, root)
    (folder / name).write_text(text)


def _ngspice(folder, deck):
    log = folder / (Path(deck).stem + ".log")
    result = subprocess.run(["ngspice", "-b", "-o", log.name, deck], cwd=folder,
                            stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace") if log.is_file() else ""
    if result.returncode != 0 or not text:
        raise MeasureError(f"ngspice failed on {deck} (exit {result.returncode}), see {log}")
    check_log(deck, text)
    return text


def check_log(deck, text):
    # ngspice carries on after an error in the control section, and a
    # command that failed leaves the vectors of the one before it
    if "Transient op started" in text:
        raise MeasureError(f"{deck}: operating point fell back to the transient op")
    error = ERROR.search(text)
    if error:
        raise MeasureError(f"{deck}: {error.group(0).strip()}")
    if "no convergence" in text.lower():
        raise MeasureError(f"{deck} did not converge")


def _sweep(run):
    inp, out = read_columns(run / "dc_pos.raw", ["v(inp)", "i(vout)"])
    return inp - 0.45, out


def _fc(path):
    frequency, (out, inp) = read(path, ["v(out)", "v(in)"])
    return passband(frequency, out / inp).fc_hz


def bench(folder, root, header, netlist, pdk_root):
    osdi = (root / OSDI).resolve()
    if not osdi.is_file():
        raise MeasureError(f"{osdi} is missing (make model)")
    (folder / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")

    # block characterisation at this corner, one run a kind
    parts, found = {}, {}
    for kind, (_, instances) in DUTS.items():
        run = folder / kind
        run.mkdir(exist_ok=True)
        (run / ".spiceinit").write_text("\n".join(SPICEINIT) + "\n")
        (run / "dut.spice").write_text("\n".join(instances) + "\n")
        _write_deck(run, "cells.sp", root / "benches/model_cells.sp",
                    [header, netlist, root / "spice/issel_biquad_caps.spice"], root)
        found = figures(_ngspice(run, "cells.sp"))
        parts[kind] = transconductor(found, _sweep(run), len(instances))
    (folder / "model_card.spice").write_text(model_card(parts, found))

    # the transistor filter
    levels = [root / level for level in LEVELS] + [Path(pdk_root) / CELL_LIBRARY]
    _write_deck(folder, "filter.sp", root / "benches/model_filter.sp", [header, netlist] + levels, root)
    _ngspice(folder, "filter.sp")

    # the model, from the card just written
    _write_deck(folder, "model.sp", root / "benches/model_ac.sp", ["model_card.spice"], root)
    text = (folder / "model.sp").read_text().replace(".control\n", f".control\npre_osdi {osdi}\n", 1)
    (folder / "model.sp").write_text(text)
    _ngspice(folder, "model.sp")

    transistor_hz = _fc(folder / "filter.raw")
    model_hz = _fc(folder / "model.raw")
    result = [("fc_hz", transistor_hz), ("fc_model_hz", model_hz),
              ("fc_error_pct", centre_error_pct(model_hz, transistor_hz))]
    for kind, part in parts.items():
        result += [(f"gm_{kind}_nav", 1e9 * part.gm), (f"alpha_{kind}", part.alpha),
                   (f"rpr_{kind}_tohm", 1e-12 * part.rpr), (f"nut_{kind}_mv", 1e3 * part.nut)]
    result += [("c1_pf", 1e12 * _get(found, "c1")), ("c2_pf", 1e12 * _get(found, "c2"))]
    return result


def main():
    def compute():
        env = {name: os.environ.get(name) for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST",
                                                      "PDK_ROOT")}
        missing = [name for name, value in env.items() if not value]
        if missing:
            raise MeasureError(f"{', '.join(missing)} not set")
        return bench(Path(env["SIGNOFF_DIR"]), Path.cwd(), env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"],
                     env["PDK_ROOT"])

    report("measure.model", compute)


if __name__ == "__main__":
    main()
