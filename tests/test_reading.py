import pytest

from coldtrim import reading


def modulate(a, b, cycles, ptat_lowers=True, start=0.0):
    """Ideal first-order current-mode loop: the output at every edge and the decisions."""
    sign = 1 if ptat_lowers else -1
    levels, bits = [start], []
    for _ in range(cycles):
        below = sign * levels[-1] < 0
        bits.append(1 if below else 0)
        levels.append(levels[-1] + sign * (b if below else -a))
    return bits, levels


@pytest.mark.parametrize("ptat_lowers", [True, False])
@pytest.mark.parametrize("a, b", [(0.21, 0.29), (0.29, 0.21), (0.35, 0.12)])
def test_residue_recovers_mu_exactly(a, b, ptat_lowers):
    bits, levels = modulate(a, b, 256, ptat_lowers, start=0.013)
    step_ptat, step_be = reading.steps(bits, levels, ptat_lowers)
    assert step_ptat == pytest.approx(a)
    assert step_be == pytest.approx(b)
    result = reading.reading(sum(bits), 256, levels[0], levels[-1], step_ptat, step_be, ptat_lowers)
    assert result.mu == pytest.approx(a / (a + b), abs=1e-12)


def test_wrong_residue_sign_is_visible():
    bits, levels = modulate(0.21, 0.29, 256, start=0.2)
    right = reading.reading(sum(bits), 256, levels[0], levels[-1], 0.21, 0.29, ptat_lowers=True)
    wrong = reading.reading(sum(bits), 256, levels[0], levels[-1], 0.21, 0.29, ptat_lowers=False)
    assert abs(wrong.mu - right.mu) > 0.5 / 256


def test_count_alone_is_off_by_the_residue():
    bits, levels = modulate(0.21, 0.29, 256, start=0.2)
    exact = 0.21 / 0.5
    assert abs(sum(bits) / 256 - exact) > 1e-4
    assert reading.reading(sum(bits), 256, levels[0], levels[-1], 0.21, 0.29).mu == pytest.approx(exact)


def test_bad_count_and_steps_fail():
    with pytest.raises(reading.ReadingError):
        reading.reading(300, 256, 0, 0, 0.2, 0.3)
    with pytest.raises(reading.ReadingError):
        reading.reading(100, 256, 0, 0, -0.2, 0.3)
    with pytest.raises(reading.ReadingError):
        reading.steps([0, 0, 0], [0.0, -0.1, -0.2, -0.3])
    with pytest.raises(reading.ReadingError):
        reading.steps([0, 1], [0.0, 0.1])


def test_sampling_and_edges():
    times = [0.0, 1.0, 2.0, 3.0, 4.0]
    clock = [0.0, 1.2, 1.2, 0.0, 1.2]
    assert reading.rising_edges(times, clock, 0.6) == pytest.approx([0.5, 3.5])
    assert reading.sample(times, [0, 10, 20, 30, 40], 2.5) == pytest.approx(25)
    with pytest.raises(reading.ReadingError):
        reading.sample(times, clock, 4.5)
    assert reading.decisions(times, [0, 0, 1.2, 1.2, 1.2], [2.5, 4.0], 0.6, before=0.2) == [1, 1]
    assert reading.decisions(times, [1.2, 1.2, 0, 0, 0], [2.5, 4.0], 0.6, before=0.2) == [0, 0]
