import math
from pathlib import Path

import pytest

from coldtrim import blocks, model

ROOT = Path(__file__).resolve().parent.parent
TYPICAL = ROOT / "model" / "typical.params"


def read_params(path):
    rows = []
    for line in Path(path).read_text().splitlines():
        if line and not line.startswith("#"):
            name, value = line.split()
            rows.append((name, float(value)))
    return rows


def equations(rows, temp_c, code=32):
    """mu of a conversion from the parameter file, each state held for a quarter of it."""
    values = iter(rows)
    t0 = next(values)[1]
    kelvin = temp_c + blocks.KELVIN
    x = kelvin - t0
    thermal = blocks.BOLTZMANN_Q * kelvin
    states = []
    for _ in range(4):
        n, vos, g, vbe, r2 = ([next(values)[1] for _ in range(3)] for _ in range(5))
        quad = lambda c: c[0] + c[1] * x + c[2] * x * x
        dvbe = quad(n) * thermal * math.log(5)
        iptat = (dvbe + quad(vos)) * quad(g)
        vbe3 = vbe[0] - (vbe[0] - vbe[1]) * kelvin / t0 - (vbe[2] - 1) * thermal * math.log(kelvin / t0)
        states.append((iptat, vbe3, quad(r2)))
    next(values), next(values)
    segments = [next(values)[1] for _ in range(12)]
    ladder = model.ladder((segments[0::2], segments[1::2]), code)
    # each quarter balances its own charge
    return sum(iptat / (iptat + vbe3 / (r2 * ladder)) for iptat, vbe3, r2 in states) / 4


@pytest.fixture(scope="module")
def binary(tmp_path_factory):
    return model.compile(tmp_path_factory.mktemp("model"))


@pytest.mark.parametrize("temp_c, code", [(-40.0, 32), (27.0, 32), (105.0, 32), (27.0, 0), (27.0, 63)])
def test_count_follows_the_equations(binary, tmp_path, temp_c, code):
    lines = model.simulate(binary, TYPICAL, tmp_path, "run", temp=temp_c, cycles=4096, code=code)
    (_, _, count, _), = model.conversions(lines)
    expected = equations(read_params(TYPICAL), temp_c, code)
    # a first-order loop's count lies within one cycle of the charge balance
    assert count / 4096 == pytest.approx(expected, abs=1.5 / 4096)


def test_higher_code_reads_higher(binary, tmp_path):
    counts = []
    for code in (0, 32, 63):
        lines = model.simulate(binary, TYPICAL, tmp_path, f"code{code}", temp=27, cycles=4096, code=code)
        counts.append(model.conversions(lines)[0][2])
    assert counts[0] < counts[1] < counts[2]


def test_pins_follow_the_swap(binary, tmp_path):
    lines = model.simulate(binary, TYPICAL, tmp_path, "pins", temp=27, pins=True, cycles=256)
    swap0, swap1 = model.pins(lines)
    assert swap0 > 0 > swap1
    assert (swap0 - swap1) / 2 == pytest.approx(1.02 * blocks.BOLTZMANN_Q * 300.15 * math.log(5), rel=0.03)


def test_garbled_or_short_parameter_file_fails(binary, tmp_path):
    text = TYPICAL.read_text()
    garbled = tmp_path / "garbled.params"
    garbled.write_text(text.replace("vos_c1", "vos_cx", 1))
    with pytest.raises(model.ModelError, match="vos_c1"):
        model.simulate(binary, garbled, tmp_path, "garbled", temp=27, cycles=256)
    short = tmp_path / "short.params"
    short.write_text("\n".join(text.splitlines()[:30]) + "\n")
    with pytest.raises(model.ModelError):
        model.simulate(binary, short, tmp_path, "short", temp=27, cycles=256)


def test_vbe_form_recovers_its_parameters():
    vg0, vbe0, eta = 1.16, 0.64, 3.2
    kelvins = [233.15, 300.15, 378.15, 340.0]
    values = [vg0 - (vg0 - vbe0) * t / model.T0_K - (eta - 1) * blocks.BOLTZMANN_Q * t * math.log(t / model.T0_K)
              for t in kelvins]
    assert model.vbe_form(kelvins, values) == pytest.approx([vg0, vbe0, eta], rel=1e-9)


def test_ladder_ratio_at_codes():
    kept = [0.0012 * 2 ** k for k in range(6)]
    bypassed = [1e-5] * 6
    assert model.ladder((kept, bypassed), 32) == pytest.approx(1.0)
    assert model.ladder((kept, bypassed), 33) - 1.0 == pytest.approx(0.0012 - 1e-5)
    assert model.ladder((kept, bypassed), 31) - 1.0 == pytest.approx(sum(kept[:5]) - kept[5] - 5e-5 + 1e-5)
