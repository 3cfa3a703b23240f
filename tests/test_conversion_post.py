import os
import subprocess
import sys
from pathlib import Path

import pytest

from coldtrim import conversion

ROOT = Path(__file__).resolve().parent.parent
PERIOD = 10e-6


def synthetic_run(folder, a, b, cycles=256, start=55e-6, glitches=(), count_error=0):
    """An ideal modulator written as wrdata columns (clk, bs, rst_int, out, vcm, sum) and ct_control's count."""
    ones = 0
    rows = []
    level, vcm = 1.40, 1.40
    bit = 0
    time = 0.0
    edges = [start + k * PERIOD for k in range(cycles + 1)]
    samples = []
    for k, edge in enumerate(edges[:-1]):
        bit = 1 if level < vcm else 0
        ones += bit
        step = b if bit else -a
        for fraction in (0.0, 1e-4, 0.01, 0.02, 0.5, 0.51, 0.99, 1 - 1e-4):
            if k == 0 and fraction < 0.01:
                continue
            t = edge + fraction * PERIOD
            clock = 1.2 if 0 < fraction < 0.5 else 0.0
            samples.append((t, clock, 1.2 * bit, 0.0, level + step * fraction, vcm, vcm))
        level += step
    samples.insert(0, (start - PERIOD, 0.0, 0.0, 1.2, vcm, vcm, vcm))
    samples.insert(1, (start - 1e-9, 0.0, 0.0, 1.2, vcm, vcm, vcm))
    samples.insert(2, (start + 2e-9, 1.2, 0.0, 1.2, vcm, vcm, vcm))
    samples.insert(3, (start + 4e-9, 1.2, 0.0, 0.0, vcm, vcm, vcm))
    samples.append((edges[-1], 1.2, 1.2 * bit, 0.0, level, vcm, vcm))
    samples.append((edges[-1] + 1e-6, 1.2, 1.2 * bit, 1.2, level, vcm, vcm))
    for t, value in glitches:
        earlier = max(sample for sample in samples if sample[0] < t)
        samples.append((t, earlier[1], value, *earlier[3:]))
    samples.sort()
    with open(folder / "conversion.dat", "w") as stream:
        for t, *values in samples:
            stream.write(" ".join(f"{t:.12e} {value:.12e}" for value in values) + "\n")
    (folder / "run.log").write_text(f"rtl_count = {ones + count_error}\nrtl_done = 1\n")


def run_post(folder, temperature):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_TEMP=str(temperature))
    result = subprocess.run([sys.executable, str(ROOT / "benches" / "conversion_post.py")], cwd=ROOT,
                            env=environment, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result, figures


@pytest.mark.parametrize("a, b", [(0.24, 0.26), (0.27, 0.21)])
def test_known_mu_and_error(tmp_path, a, b):
    synthetic_run(tmp_path, a, b)
    mu = a / (a + b)
    truth = conversion.temperature(mu)
    result, figures = run_post(tmp_path, 20.0)
    assert result.returncode == 0, result.stderr
    assert figures["mu"] == pytest.approx(mu, abs=2e-5)
    assert figures["step_a_v"] == pytest.approx(a, rel=1e-3)
    assert figures["step_b_v"] == pytest.approx(b, rel=1e-3)
    assert figures["error_c"] == pytest.approx(truth - 20.0, abs=0.02)


def test_bs_extremes_within_the_window(tmp_path):
    edge = 55e-6 + 40 * PERIOD
    synthetic_run(tmp_path, 0.24, 0.26, glitches=[(edge + 0.2e-9, 1.37), (edge + 5e-6 + 0.2e-9, -0.11),
                                                  (50e-6, 2.5)])
    result, figures = run_post(tmp_path, 27.0)
    assert result.returncode == 0, result.stderr
    assert figures["bs_max_v"] == pytest.approx(1.37)
    assert figures["bs_min_v"] == pytest.approx(-0.11)


def test_bs_that_is_not_a_number_fails(tmp_path):
    synthetic_run(tmp_path, 0.24, 0.26, glitches=[(55e-6 + 40 * PERIOD + 0.2e-9, float("nan"))])
    result, figures = run_post(tmp_path, 27.0)
    assert result.returncode != 0
    assert "not finite" in result.stderr
    assert not figures


def test_conversion_that_never_ends_fails(tmp_path):
    synthetic_run(tmp_path, 0.24, 0.26, cycles=100)
    result, _ = run_post(tmp_path, 27.0)
    assert result.returncode != 0
    assert "cycles" in result.stderr


@pytest.mark.parametrize("count_error", [1, -1])
def test_counter_that_disagrees_with_bs_fails(tmp_path, count_error):
    synthetic_run(tmp_path, 0.24, 0.26, count_error=count_error)
    result, figures = run_post(tmp_path, 27.0)
    assert result.returncode != 0
    assert "ct_control counted" in result.stderr
    assert not figures


def test_missing_counter_fails(tmp_path):
    synthetic_run(tmp_path, 0.24, 0.26)
    (tmp_path / "run.log").write_text("rtl_done = 1\n")
    result, _ = run_post(tmp_path, 27.0)
    assert result.returncode != 0
    assert "rtl_count" in result.stderr
