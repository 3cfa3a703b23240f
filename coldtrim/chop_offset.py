"""Amplifier offset left in the reading after chopping and diode swapping."""

from dataclasses import dataclass


class OffsetError(ValueError):
    pass


@dataclass(frozen=True)
class HeldState:
    chop: int
    swap: int
    i_ptat: float     # Iptat copy into the integrator, A
    i_be: float       # Ibe copy out of the integrator, A
    v_input: float    # settled amplifier input: sensed 1I top minus sensed 5I diode node, V
    dvbe: float       # 5I diode node minus 1I diode node, V


def mu(i_ptat, i_be):
    return i_ptat / (i_ptat + i_be)


def residual(states, require_all=True):
    """Offset in the mean of the four held states, referred to dVBE, in V.

    In each state I*R1 = dVBE + v_input, so without the amplifier's input difference the
    PTAT current would be I*dVBE/(dVBE + v_input). The difference in mean mu is referred back
    through d(mu)/d(dVBE) = mu(1 - mu)/dVBE.
    """
    states = list(states)
    if require_all and sorted((state.chop, state.swap) for state in states) != [(0, 0), (0, 1), (1, 0), (1, 1)]:
        raise OffsetError("need exactly the four chop and swap states")
    if not states:
        raise OffsetError("no held states")
    with_offset, without_offset = [], []
    for state in states:
        if state.i_ptat <= 0 or state.i_be <= 0 or state.dvbe <= 0:
            raise OffsetError(f"state chop={state.chop} swap={state.swap} has a non-positive current or dVBE")
        ideal = state.i_ptat * state.dvbe / (state.dvbe + state.v_input)
        with_offset.append(mu(state.i_ptat, state.i_be))
        without_offset.append(mu(ideal, state.i_be))
    count = len(states)
    mean_mu = sum(with_offset) / count
    mean_dvbe = sum(state.dvbe for state in states) / count
    slope = mean_mu * (1 - mean_mu) / mean_dvbe
    return (mean_mu - sum(without_offset) / count) / slope


def even_order(states):
    """The residual that chopping leaves by design, -mu * mean(v_input^2) / dVBE, in V.

    This is the second-order term of mu(dVBE) over the four states. A residual far from it
    points at a first-order term that did not cancel.
    """
    states = list(states)
    if sorted((state.chop, state.swap) for state in states) != [(0, 0), (0, 1), (1, 0), (1, 1)]:
        raise OffsetError("need exactly the four chop and swap states")
    for state in states:
        if state.i_ptat <= 0 or state.i_be <= 0 or state.dvbe <= 0:
            raise OffsetError(f"state chop={state.chop} swap={state.swap} has a non-positive current or dVBE")
    count = len(states)
    mean_mu = sum(mu(state.i_ptat, state.i_be) for state in states) / count
    mean_dvbe = sum(state.dvbe for state in states) / count
    mean_square = sum(state.v_input ** 2 for state in states) / count
    return -mean_mu * mean_square / mean_dvbe
