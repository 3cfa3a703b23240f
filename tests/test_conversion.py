import json

import pytest

from coldtrim import conversion


def test_fit_recovers_a_known_quadratic():
    truth = [-262.0, 640.0, 35.0]
    mus = [0.40, 0.45, 0.50, 0.55, 0.60, 0.63]
    temperatures = [truth[0] + truth[1] * mu + truth[2] * mu * mu for mu in mus]
    assert conversion.fit(mus, temperatures) == pytest.approx(truth, rel=1e-9)
    assert conversion.temperature(0.5, truth) == pytest.approx(-262 + 320 + 8.75)


def test_temperature_rises_with_mu_in_the_committed_fit():
    coefficients = conversion.load()
    readings = [conversion.temperature(mu, coefficients) for mu in (0.40, 0.50, 0.62)]
    assert readings == sorted(readings)
    assert -60 < readings[0] < -20 and 90 < readings[-1] < 130


def test_out_of_range_and_bad_files_fail(tmp_path):
    with pytest.raises(conversion.ConversionError):
        conversion.temperature(1.2, [0, 1, 0])
    with pytest.raises(conversion.ConversionError):
        conversion.load(tmp_path / "missing.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{ coefficients: ")
    with pytest.raises(conversion.ConversionError):
        conversion.load(garbled)
    short = tmp_path / "short.json"
    short.write_text(json.dumps({"coefficients": [1, 2]}))
    with pytest.raises(conversion.ConversionError):
        conversion.load(short)
    with pytest.raises(conversion.ConversionError):
        conversion.fit([0.4, 0.5], [0, 1])
