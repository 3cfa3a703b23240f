"""Bitstream reading of the first-order current-mode modulator."""

from dataclasses import dataclass


class ReadingError(ValueError):
    """A waveform or a count that cannot give a reading."""


@dataclass(frozen=True)
class Reading:
    count: int          # ones in the conversion, n1
    cycles: int         # N
    v_start: float      # integrator output after reset is released
    v_end: float        # integrator output at the last edge
    step_ptat: float    # a, output step in a cycle with bs = 0 (Iptat into the summing node)
    step_be: float      # b, output step in a cycle with bs = 1 (Ibe out of the summing node)
    ptat_lowers: bool = True

    @property
    def residue(self):
        # With Iptat lowering the output, an end above the start means the count holds too many ones
        change = self.v_start - self.v_end if self.ptat_lowers else self.v_end - self.v_start
        return change / (self.step_ptat + self.step_be)

    @property
    def mu(self):
        return (self.count + self.residue) / self.cycles


def reading(count, cycles, v_start, v_end, step_ptat, step_be, ptat_lowers=True):
    if cycles <= 0 or not 0 <= count <= cycles:
        raise ReadingError(f"count {count} does not fit in {cycles} cycles")
    if not (step_ptat > 0 and step_be > 0):
        raise ReadingError(f"integrator steps must be positive, got a = {step_ptat}, b = {step_be}")
    return Reading(count, cycles, v_start, v_end, step_ptat, step_be, ptat_lowers)


def decisions(times, levels, edges, threshold, before=100e-9):
    """Level of a sampled waveform just before each edge time (bs holds the previous decision there)."""
    if len(times) != len(levels) or len(times) < 2:
        raise ReadingError("waveform is empty or its columns differ in length")
    bits = []
    for edge in edges:
        value = sample(times, levels, edge - before)
        bits.append(1 if value > threshold else 0)
    return bits


def sample(times, values, at):
    """Linear interpolation; a time outside the waveform is an error, never a clamp."""
    if not times[0] <= at <= times[-1]:
        raise ReadingError(f"time {at:.6g} s lies outside the waveform ({times[0]:.6g} to {times[-1]:.6g} s)")
    low, high = 0, len(times) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= at:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    if span <= 0:
        return values[low]
    return values[low] + (values[high] - values[low]) * (at - times[low]) / span


def rising_edges(times, values, threshold):
    edges = []
    for index in range(1, len(times)):
        if values[index - 1] < threshold <= values[index]:
            t0, t1 = times[index - 1], times[index]
            v0, v1 = values[index - 1], values[index]
            edges.append(t0 + (threshold - v0) * (t1 - t0) / (v1 - v0))
    return edges


def steps(bits, levels, ptat_lowers=True):
    """Mean Iptat step a over bs = 0 cycles and mean Ibe step b over bs = 1 cycles, from the output at each edge."""
    if len(levels) != len(bits) + 1:
        raise ReadingError("need the output at every edge of the conversion")
    sign = 1 if ptat_lowers else -1
    ptat = [sign * (levels[k] - levels[k + 1]) for k, bit in enumerate(bits) if bit == 0]
    be = [sign * (levels[k + 1] - levels[k]) for k, bit in enumerate(bits) if bit == 1]
    if not ptat or not be:
        raise ReadingError("the bitstream holds only one symbol, so a and b cannot both be measured")
    return sum(ptat) / len(ptat), sum(be) / len(be)
