from measure import noise, noise_split
from measure.script import run


def measure(folder):
    return list(noise.measure(folder)) + list(noise_split.measure(folder))


def main():
    run("measure.noise_bench", measure)


if __name__ == "__main__":
    main()
