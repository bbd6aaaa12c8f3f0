"""Leg and trim enables of gain_ctrl against the code schedule."""
import numpy as np

from .table import MeasureError, read_columns, rising_pair

ENABLES = ("leg_on0", "leg_on1", "leg_on2", "trim_on0", "trim_on1", "trim_on2")
LEGS_FOR_GAIN = {3: (0, 0, 0), 2: (1, 0, 0), 1: (1, 1, 0), 0: (1, 1, 1)}
LATENCY_EDGES = 4
TOLERANCE = 0.1


def enable_levels(gain, trim):
    """Each enable's logic level for a gain and a trim code."""
    if gain not in LEGS_FOR_GAIN or trim not in range(8):
        raise MeasureError(f"no gain code {gain} with trim code {trim}")
    trims = tuple((trim >> bit) & 1 for bit in range(3))
    return dict(zip(ENABLES, LEGS_FOR_GAIN[gain] + trims))


def read_enables(path):
    """Time, clock, supply and the six enables from a wrdata table of those eight vectors."""
    columns = read_columns(path, 2 * (2 + len(ENABLES)))
    time = columns[0]
    for number in range(2, columns.shape[0], 2):
        if not np.array_equal(columns[number], time):
            raise MeasureError(f"{path}: column {number + 1} is not the time of column 1")
    values = columns[1::2]
    return time, values[0], values[1], dict(zip(ENABLES, values[2:]))


def clock_edges(time, clock, threshold):
    """Rising and falling crossings of `threshold`, interpolated."""
    time, clock = rising_pair(time, clock, 2, "clock")
    above = clock > threshold
    crossings = np.flatnonzero(above[1:] != above[:-1])
    times = time[crossings] + (threshold - clock[crossings]) * (time[crossings + 1] - time[crossings]) \
        / (clock[crossings + 1] - clock[crossings])
    rising = above[crossings + 1]
    return times[rising], times[~rising]


def code_at(schedule, moment):
    """The pin code that the schedule sets at `moment`."""
    code = None
    for start, scheduled in schedule:
        if start <= moment:
            code = scheduled
    if code is None:
        raise MeasureError(f"the schedule sets no code at {moment:.4g} s")
    return code


def check_enables(time, clock, vdd, enables, schedule, release, reset_code, guard):
    """Samples of every enable a `guard` before each clock edge, against the level that they must hold.

    The enables hold the reset code until the release of reset, and from the fourth rising edge
    after the pins change they hold the new code. `schedule` lists (start time, (gain, trim)) in
    order, each code held for longer than the latency. Returns the failures as lines of text and
    the number of samples checked.
    """
    missing = [name for name in ENABLES if name not in enables]
    if missing:
        raise MeasureError(f"no waveform of {', '.join(missing)}")
    time, vdd = rising_pair(time, vdd, 2, "supply")
    supply = float(np.median(vdd))
    if supply <= 0:
        raise MeasureError("the supply is not positive")
    rising, falling = clock_edges(time, clock, supply / 2)
    if rising.size < 2 or falling.size < 2:
        raise MeasureError("the clock has too few edges to sample")
    period = float(np.median(np.diff(rising)))
    starts = [start for start, _ in schedule]
    if any(later - earlier <= LATENCY_EDGES * period for earlier, later in zip(starts, starts[1:])):
        raise MeasureError("codes of the schedule change faster than the latency")

    # expected code after each rising edge: the pins at the third edge before it, or the reset code
    def held_after(index):
        if index < 0:
            return reset_code
        sampled = index - (LATENCY_EDGES - 1)
        if rising[index] <= release or sampled < 0 or rising[sampled] <= release:
            return reset_code
        return code_at(schedule, rising[sampled])

    # sample a guard before each edge, where the enables have settled since the last rising edge
    samples = []
    for index, edge in enumerate(rising):
        samples.append((edge - guard, "rising", held_after(index - 1)))
    for edge in falling:
        samples.append((edge - guard, "falling", held_after(int(np.searchsorted(rising, edge)) - 1)))
    samples = sorted(sample for sample in samples if time[0] <= sample[0] <= time[-1])

    # every scheduled code must be checked, so a short run fails
    checked = {code for _, _, code in samples}
    unchecked = [code for _, code in schedule if code not in checked]
    if unchecked:
        raise MeasureError(f"the run holds no settled sample of code {unchecked[0]}")

    failures = []
    for moment, kind, code in samples:
        wanted = enable_levels(*code)
        for name in ENABLES:
            level = float(np.interp(moment, time, enables[name]))
            if abs(level - wanted[name] * supply) > TOLERANCE * supply:
                failures.append(f"{name} at {moment * 1e6:.3f} us before a {kind} edge: {level:.3f} V, "
                                f"expected {wanted[name] * supply:.3f} V for gain {code[0]} trim {code[1]}")
    return failures, len(samples) * len(ENABLES)
