import math

import pytest

from coldtrim import chop_offset

DVBE = 42.3e-3
R1 = 41.2e3
ALPHA = 15.0
VBE3 = 0.61


def held(chop, swap, offset, diode_error=0.0, scheme="quarters"):
    """A state of an ideal loop: I*R1 = dVBE + the amplifier's settled input difference."""
    sign_chop = 1 if chop else -1
    sign_swap = 1 if swap else -1
    dvbe = DVBE + sign_swap * diode_error
    v_input = offset if scheme == "unchopped" else sign_chop * offset
    i_ptat = (dvbe + v_input) / R1
    i_be = VBE3 / (ALPHA * R1)
    return chop_offset.HeldState(chop, swap, i_ptat, i_be, v_input, dvbe)


def quarters(offset, diode_error=0.0, scheme="quarters"):
    return [held(c, s, offset, diode_error, scheme) for c, s in ((0, 0), (0, 1), (1, 1), (1, 0))]


def test_unchopped_offset_is_read_back():
    assert chop_offset.residual(quarters(1e-3, scheme="unchopped")) == pytest.approx(1e-3, rel=0.05)
    assert chop_offset.residual(quarters(-1e-3, scheme="unchopped")) == pytest.approx(-1e-3, rel=0.05)


def test_chopped_offset_cancels_to_second_order():
    assert abs(chop_offset.residual(quarters(1e-3))) < 20e-6


def test_quarters_cancel_the_swap_cross_term():
    # R8: swap toggled with the chop keeps a cross term of 2 mu delta Vos / dVBE
    four = chop_offset.residual(quarters(1e-3, diode_error=7.9e-3))
    paired = chop_offset.residual([held(0, 0, 1e-3, 7.9e-3), held(1, 1, 1e-3, 7.9e-3)] * 2, require_all=False)
    assert abs(four) < 20e-6
    assert abs(paired) > 100e-6


@pytest.mark.parametrize("order", [1, -1])
def test_order_of_states_does_not_matter(order):
    states = quarters(0.7e-3, 3e-3)
    assert chop_offset.residual(states[::order]) == pytest.approx(chop_offset.residual(states), abs=1e-12)


def test_missing_or_bad_states_fail():
    states = quarters(1e-3)
    with pytest.raises(chop_offset.OffsetError):
        chop_offset.residual(states[:3])
    with pytest.raises(chop_offset.OffsetError):
        chop_offset.residual(states[:3] + [states[0]])
    bad = chop_offset.HeldState(1, 0, 0.0, 1e-6, 0.0, DVBE)
    with pytest.raises(chop_offset.OffsetError):
        chop_offset.residual(states[:3] + [bad])
    assert math.isfinite(chop_offset.residual(states))


@pytest.mark.parametrize("offset", [2.1e-3, -1.5e-3])
def test_even_order_term_matches_the_residual(offset):
    states = quarters(offset)
    mean_mu = sum(chop_offset.mu(state.i_ptat, state.i_be) for state in states) / 4
    expected = -mean_mu * offset ** 2 / DVBE
    assert expected < 0
    assert chop_offset.even_order(states) == pytest.approx(expected, rel=1e-9)
    assert chop_offset.residual(states) == pytest.approx(expected, rel=0.05)


def test_even_order_term_grows_as_the_square():
    small = chop_offset.even_order(quarters(1e-3))
    large = chop_offset.even_order(quarters(2e-3))
    assert large == pytest.approx(4 * small, rel=0.02)


def test_even_order_needs_four_good_states():
    states = quarters(1e-3)
    with pytest.raises(chop_offset.OffsetError):
        chop_offset.even_order(states[:3])
    bad = chop_offset.HeldState(1, 0, 1e-6, 1e-6, 0.0, -DVBE)
    with pytest.raises(chop_offset.OffsetError):
        chop_offset.even_order(states[:3] + [bad])
