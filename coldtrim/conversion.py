"""Fixed second-order map from bitstream mean to temperature."""

import json
import math
from pathlib import Path

FIT_FILE = Path(__file__).with_name("conversion_fit.json")


class ConversionError(ValueError):
    pass


def load(path=FIT_FILE):
    try:
        data = json.loads(Path(path).read_text())
        coefficients = [float(value) for value in data["coefficients"]]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ConversionError(f"cannot read the conversion fit {path}: {error}") from error
    if len(coefficients) != 3:
        raise ConversionError(f"{path}: a second-order fit has three coefficients, found {len(coefficients)}")
    return coefficients


def temperature(mu, coefficients=None):
    c0, c1, c2 = coefficients if coefficients is not None else load()
    if not 0.0 < mu < 1.0:
        raise ConversionError(f"bitstream mean {mu} lies outside (0, 1)")
    return c0 + c1 * mu + c2 * mu * mu


def mu_of(celsius, coefficients=None):
    """The mean in (0, 1) that reads celsius.

    Where the quadratic folds inside (0, 1), the root nearer 0.5 is taken, on the side of the fold that
    holds the fit's points.
    """
    c0, c1, c2 = coefficients if coefficients is not None else load()
    if not math.isfinite(celsius):
        raise ConversionError(f"temperature {celsius} C has no bitstream mean")
    constant = c0 - celsius
    if c2 == 0.0:
        roots = [-constant / c1] if c1 != 0.0 else []
    else:
        discriminant = c1 * c1 - 4.0 * c2 * constant
        if discriminant < 0.0:
            roots = []
        else:
            # cancellation-free pair of roots
            half = -0.5 * (c1 + math.copysign(math.sqrt(discriminant), c1))
            roots = [half / c2] + ([constant / half] if half != 0.0 else [])
    inside = [root for root in roots if 0.0 < root < 1.0]
    if not inside:
        raise ConversionError(f"no bitstream mean in (0, 1) reads {celsius} C")
    return min(inside, key=lambda root: abs(root - 0.5))


def fit(mus, temperatures):
    """Least-squares T = c0 + c1 mu + c2 mu^2 through the points."""
    if len(mus) != len(temperatures) or len(mus) < 3:
        raise ConversionError("a second-order fit needs three points or more")
    sums = [sum(mu ** power for mu in mus) for power in range(5)]
    rhs = [sum(t * mu ** power for mu, t in zip(mus, temperatures)) for power in range(3)]
    matrix = [[sums[row + column] for column in range(3)] for row in range(3)]
    return solve(matrix, rhs)


def solve(matrix, rhs):
    """Gauss-Jordan with partial pivoting; degenerate points raise."""
    size = len(rhs)
    rows = [list(matrix[i]) + [rhs[i]] for i in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise ConversionError("fit points are degenerate")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(size):
            if row != column:
                factor = rows[row][column] / rows[column][column]
                rows[row] = [a - factor * b for a, b in zip(rows[row], rows[column])]
    return [rows[i][size] / rows[i][i] for i in range(size)]
