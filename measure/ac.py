from measure.bandpass import gain_db_at, passband
from measure.raw import read
from measure.script import run

CODES = ("00", "01", "10", "11")


def transfer(folder, code):
    frequency, (out, inp) = read(folder / f"ac_{code}.raw", ["v(out)", "v(in)"])
    return frequency, out / inp


def measure(folder):
    responses = {code: transfer(folder, code) for code in CODES}
    band = passband(*responses["00"])
    fc = band.fc_hz
    gain_00 = gain_db_at(*responses["00"], fc)

    figures = [
        ("fc_hz", fc),
        ("flow_hz", band.flow_hz),
        ("fhigh_hz", band.fhigh_hz),
        ("peak_00_db", band.peak_db),
        ("gain_00_db", gain_00),
    ]
    for code in CODES[1:]:
        figures.append((f"step_{code}_db", gain_db_at(*responses[code], fc) - gain_00))
    return figures


def main():
    run("measure.ac", measure, count_fallbacks=True)


if __name__ == "__main__":
    main()
