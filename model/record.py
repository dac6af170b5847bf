import numpy as np

SEGMENT_S = 20e-6
CLOCK_HZ = (20e6, 50e6)
IDLE_SHARE = 0.2           # segments with the core clock gated
FLOOR_A = 0.1e-3           # clock tree and leakage
PEAK_A = 10e-3
RISE_SHARE = 0.25          # pulse peaks a quarter period after the clock edge
FALL_SHARE = 0.6


def load_record(seed, duration):
    """Core-clock current pulses whose height is the Hamming distance of a random state byte.

    The clock hops to a new frequency every segment, and some segments are idle. Returns the
    PWL corners (time, current), starting at the floor current.
    """
    generator = np.random.default_rng(seed)
    times = [0.0]
    currents = [FLOOR_A]
    state = int(generator.integers(256))
    start = 0.0
    while start < duration:
        stop = min(start + SEGMENT_S, duration)
        if generator.random() < IDLE_SHARE:
            times.append(stop)
            currents.append(FLOOR_A)
            start = stop
            continue
        period = 1 / generator.uniform(*CLOCK_HZ)
        edges = np.arange(start, stop - period, period)
        for edge in edges:
            new = int(generator.integers(256))
            distance = bin(state ^ new).count("1")
            state = new
            peak = FLOOR_A + (PEAK_A - FLOOR_A) * distance / 8
            times += [edge + RISE_SHARE * period, edge + FALL_SHARE * period, edge + period]
            currents += [peak, FLOOR_A, FLOOR_A]
        if times[-1] < stop:
            times.append(stop)
            currents.append(FLOOR_A)
        start = stop
    return np.array(times), np.array(currents)


def write_pwl(path, times, currents):
    """Time and current a line, for ngspice's filesource.

    An ngspice PWL source of this length searches its corners from the start at every step and
    took over ten minutes; filesource reads the file in order.
    """
    with open(path, "w") as output:
        for time, current in zip(times, currents):
            output.write(f"{time:.6e} {current:.6e}\n")
