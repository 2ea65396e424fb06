from measure.raw import read
from measure.reset import WINDOW_S
from measure.reset import measure as reset_measure
from measure.script import run
from measure.windows import window_mean


def measure(folder):
    # OUTP - OUTN is zero by symmetry on the nominal netlist, so the reset
    # figure of the fully differential core is its common mode: OUT's pair
    # against VCM over the same last window, after the CMFBs have recovered
    figures = reset_measure(folder)
    time, (outp, outn, vcm) = read(folder / "reset.raw", ["v(outp)", "v(outn)", "v(vcm)"])
    stop = float(time[-1])
    common = (outp + outn) / 2 - vcm
    figures.append(("out_cm_reset_mv", abs(window_mean(time, common, stop - WINDOW_S, stop)) * 1e3))
    return figures


def main():
    run("measure.resetfd", measure)


if __name__ == "__main__":
    main()
