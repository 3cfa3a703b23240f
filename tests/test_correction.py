import math
import random

import pytest

from coldtrim import conversion, correction

LINEAR = [0.0, 100.0, 0.0]


def test_no_correction_reads_exactly_as_the_fixed_conversion():
    coefficients = conversion.load()
    generator = random.Random(7)
    mus = [0.001, 0.4085805858466719, 0.5, 0.6245786216990428, 0.999] + [generator.uniform(1e-6, 1 - 1e-6)
                                                                          for _ in range(200)]
    for mu in mus:
        assert correction.temperature(mu, coefficients=coefficients) == conversion.temperature(mu, coefficients)
        assert correction.temperature(mu, 1.0, 0.0, coefficients) == conversion.temperature(mu, coefficients)


def test_known_corrections_on_a_linear_map():
    # X' = 1 at mu = 0.5, so k X' - c = 1.01 and mu' = 1/2.01
    assert correction.temperature(0.5, 1.02, 0.01, LINEAR) == pytest.approx(100 / 2.01, abs=1e-12)
    # X' = 1.5 at mu = 0.4, so k X' - c = 1.47 + 0.02
    assert correction.temperature(0.4, 0.98, -0.02, LINEAR) == pytest.approx(100 / 2.49, abs=1e-12)
    assert correction.temperature(0.4, 1.0, 0.0, LINEAR) == pytest.approx(40.0, abs=1e-12)


@pytest.mark.parametrize("celsius", [-40.0, 31.5, 105.0])
@pytest.mark.parametrize("k, c", [(1.0, 0.0), (1.025, 0.008), (0.975, -0.008), (1.01, -0.02)])
def test_a_die_with_k_and_c_reads_its_temperature(celsius, k, c):
    # a die whose X' is (X_typ + c)/k reads exactly the typical die's temperature
    coefficients = conversion.load()
    typical = 1 / conversion.mu_of(celsius, coefficients) - 1
    mu = 1 / (1 + (typical + c) / k)
    assert correction.temperature(mu, k, c, coefficients) == pytest.approx(celsius, abs=1e-9)
    if (k, c) != (1.0, 0.0):
        assert abs(conversion.temperature(mu, coefficients) - celsius) > 0.5


@pytest.mark.parametrize("mu", [0.0, 1.0, -0.1, 1.2, math.nan])
def test_mean_outside_the_open_interval_fails(mu):
    with pytest.raises(conversion.ConversionError, match="outside"):
        correction.temperature(mu, 1.0, 0.0, LINEAR)


@pytest.mark.parametrize("k, c", [(1.0, 1.0), (1.0, 1.5), (-1.0, 0.0), (0.0, 0.0), (math.nan, 0.0), (1.0, math.nan)])
def test_no_positive_corrected_x_fails(k, c):
    # at mu = 0.5, X' = 1
    with pytest.raises(conversion.ConversionError, match="no positive X"):
        correction.temperature(0.5, k, c, LINEAR)


@pytest.mark.parametrize("celsius", [-40.0, -10.0, 27.0, 31.5, 85.0, 105.0])
def test_mu_of_inverts_the_committed_conversion(celsius):
    coefficients = conversion.load()
    mu = conversion.mu_of(celsius, coefficients)
    assert 0.35 < mu < 0.65
    assert conversion.temperature(mu, coefficients) == pytest.approx(celsius, abs=1e-9)


def test_mu_of_matches_the_fit_points():
    coefficients = conversion.load()
    assert conversion.mu_of(-40.0, coefficients) == pytest.approx(0.4085805858466719, abs=1e-5)
    assert conversion.mu_of(105.0, coefficients) == pytest.approx(0.6245786216990428, abs=1e-5)
    for mu in (0.05, 0.3, 0.5, 0.7, 0.95):
        assert conversion.mu_of(conversion.temperature(mu, coefficients), coefficients) == pytest.approx(mu, abs=1e-12)


def test_mu_of_linear_and_folded_maps():
    assert conversion.mu_of(50.0, LINEAR) == pytest.approx(0.5, abs=1e-15)
    # T = 400 mu - 300 mu^2 folds at mu = 2/3, and 120 C is read at 0.4558 and 0.8775
    folded = [0.0, 400.0, -300.0]
    assert conversion.mu_of(120.0, folded) == pytest.approx((400 - math.sqrt(16000)) / 600, abs=1e-12)


@pytest.mark.parametrize("coefficients, celsius", [
    (None, -280.0),
    (None, 400.0),
    (None, math.nan),
    (None, math.inf),
    (LINEAR, 100.0),
    (LINEAR, 0.0),
    (LINEAR, -5.0),
    ([0.0, 400.0, -300.0], 140.0),
    ([20.0, 0.0, 0.0], 20.0),
])
def test_mu_of_fails_where_no_mean_in_the_interval_reads_the_temperature(coefficients, celsius):
    with pytest.raises(conversion.ConversionError):
        conversion.mu_of(celsius, coefficients if coefficients is not None else conversion.load())
