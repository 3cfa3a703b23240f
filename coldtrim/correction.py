"""Host's reading corrected by the trim's spread c and gain k."""

from . import conversion


def temperature(mu, k=1.0, c=0.0, coefficients=None):
    """T = F(1/(1 + k X' - c)), with X' = 1/mu - 1 and F the fixed conversion."""
    if not 0.0 < mu < 1.0:
        raise conversion.ConversionError(f"bitstream mean {mu} lies outside (0, 1)")
    if not k * (1.0 - mu) - c * mu > 0.0:
        raise conversion.ConversionError(f"k = {k} and c = {c} leave no positive X at a mean of {mu}")

    # 1/(1 + k X' - c) rewritten over mu, so that k = 1 and c = 0 return mu bit for bit
    corrected = mu / (1.0 + (k - 1.0) * (1.0 - mu) - c * mu)
    return conversion.temperature(corrected, coefficients)
