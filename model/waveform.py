import math
from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    pass


class NoBracket(WaveformError):
    pass


def read_wrdata(path, names, scale="time"):
    """The scale and the named vectors from an ngspice wrdata file with a single scale and names."""
    path = Path(path)
    if not path.is_file():
        raise WaveformError(f"no waveform file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise WaveformError(f"{path}: fewer than two points")
    heading = [word.lower() for word in lines[0]]
    columns = {}
    if heading[0] != scale:
        raise WaveformError(f"{path}: the scale is {heading[0]}, not {scale}")
    for name in [scale, *names]:
        if name.lower() not in heading:
            raise WaveformError(f"{path}: no column {name}")
        columns[name] = heading.index(name.lower())
    try:
        table = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError as error:
        raise WaveformError(f"{path}: unreadable number") from error
    if table.ndim != 2 or table.shape[1] != len(heading):
        raise WaveformError(f"{path}: rows of unequal length")
    if not np.all(np.isfinite(table)):
        raise WaveformError(f"{path}: a value is not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise WaveformError(f"{path}: the scale runs backwards")
    return {name: table[:, column] for name, column in columns.items()}


def value_at(time, values, instant):
    if not time[0] <= instant <= time[-1]:
        raise WaveformError(f"{instant:g} s lies outside the waveform")
    return float(np.interp(instant, time, values))


def crossings(time, values, level, rising):
    """Interpolated instants at which the waveform crosses level in one direction."""
    above = values >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    start, end = values[index], values[index + 1]
    share = (level - start) / (end - start)
    return time[index] + share * (time[index + 1] - time[index])


def logic_level(time, values, instant, vdd):
    """0 or 1 at an instant, which must be within a tenth of the swing from a rail."""
    value = value_at(time, values, instant)
    if value <= 0.1 * vdd:
        return 0
    if value >= 0.9 * vdd:
        return 1
    raise WaveformError(f"{value:.3f} V at {instant:g} s is no logic level")


def access_time(time, clock, q, vdd, after, expect, period=10e-9):
    """Clock edge to valid Q: from the first rising clock edge after `after` to the last
    crossing of Q toward `expect` before the next edge, both at half the supply."""
    edges = crossings(time, clock, vdd / 2, rising=True)
    edges = edges[edges >= after]
    if not len(edges):
        raise WaveformError(f"no rising clock edge after {after:g} s")
    edge = edges[0]
    window_end = edge + period
    moves = crossings(time, q, vdd / 2, rising=bool(expect))
    moves = moves[(moves > edge) & (moves < window_end)]
    if not len(moves):
        raise WaveformError(f"Q does not move to {expect} within the cycle from {edge:g} s")
    settled = moves[-1]
    if logic_level(time, q, min(window_end, time[-1]), vdd) != expect:
        raise WaveformError(f"Q does not hold {expect} at the end of the cycle from {edge:g} s")
    return settled - edge


def worst_access(times):
    if not times:
        raise WaveformError("no access times")
    return max(times)


def retention_bracket(results):
    """The longest hold that read correctly and is shorter than every hold that failed,
    and the shortest failing hold, from (hold, correct) pairs."""
    passed = [hold for hold, correct in results if correct]
    failed = [hold for hold, correct in results if not correct]
    if not passed or not failed:
        raise NoBracket("the holds do not bracket the retention")
    first_fail = min(failed)
    below = [hold for hold in passed if hold < first_fail]
    if not below:
        raise NoBracket("the shortest hold already failed")
    return max(below), first_fail


def bisect_hold(reads_correctly, shortest, longest, steps):
    """Search the retention on a logarithmic scale between two holds in a fixed number of runs."""
    results = [(shortest, reads_correctly(shortest)), (longest, reads_correctly(longest))]
    low, high = retention_bracket(results)
    for _ in range(steps):
        middle = math.sqrt(low * high)
        correct = reads_correctly(middle)
        results.append((middle, correct))
        if correct:
            low = middle
        else:
            high = middle
    low, high = retention_bracket(results)
    return low, high, results
