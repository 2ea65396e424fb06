"""Records shaped like ngspice's output, shared by the test cases."""

import numpy as np


def uneven_time(stop, step, seed):
    # steps spread over a factor of 40, as ngspice does around breakpoints
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.05, 2.0, int(2 * stop / step) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def sine(frequency, time, phase=0.0):
    return np.sin(2 * np.pi * frequency * time + phase)
