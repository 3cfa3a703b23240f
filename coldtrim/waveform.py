"""Columns written by ngspice's wrdata."""

import math
from pathlib import Path


class WaveformError(ValueError):
    pass


def read(path, names):
    """Time and one column per name from a wrdata file of len(names) vectors (time, value pairs)."""
    path = Path(path)
    if not path.exists():
        raise WaveformError(f"simulator output {path} is missing")
    times, columns = [], [[] for _ in names]
    width = 2 * len(names)
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != width:
            raise WaveformError(f"{path}:{number}: expected {width} numbers, found {len(words)}")
        try:
            numbers = [float(word) for word in words]
        except ValueError as error:
            raise WaveformError(f"{path}:{number}: {error}") from error
        if not all(math.isfinite(value) for value in numbers):
            raise WaveformError(f"{path}:{number}: a value is not finite")
        times.append(numbers[0])
        for index in range(len(names)):
            columns[index].append(numbers[2 * index + 1])
    if len(times) < 2:
        raise WaveformError(f"{path} holds no waveform")
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise WaveformError(f"{path}: time runs backwards")
    return times, dict(zip(names, columns))
