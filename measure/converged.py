from measure.script import run


def measure(folder):
    return []


def main():
    run("measure.converged", measure)


if __name__ == "__main__":
    main()
