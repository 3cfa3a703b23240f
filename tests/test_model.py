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


def slot_cycles(cycles):
    """Cycles of each mirror pair in one quarter, as ct_control cuts it."""
    quarter = cycles // 4
    return [sum(1 for c in range(quarter) if 6 * c // quarter == pair) for pair in range(blocks.PAIRS)]


def equations(rows, temp_c, code=32, cycles=4096, held=False):
    """mu of a conversion from the parameter file, each state held for a quarter and each pair for its slots."""
    values = iter(rows)
    t0 = next(values)[1]
    kelvin = temp_c + blocks.KELVIN
    x = kelvin - t0
    thermal = blocks.BOLTZMANN_Q * kelvin
    quad = lambda c: c[0] + c[1] * x + c[2] * x * x
    states = [[next(values)[1] for _ in range(15)] for _ in range(4)]
    [next(values) for _ in range(2 + 4)]    # pin errors of dVBE and of VBE
    segments = [next(values)[1] for _ in range(12)]
    shares = [quad([next(values)[1] for _ in range(3)]) for _ in range(blocks.PAIRS)]
    ladder = model.ladder((segments[0::2], segments[1::2]), code)
    ratio = [(sum(shares) - share) / share for share in shares]

    def balance(state, pair):
        n, vos, g, vbe, r2 = (state[3 * k:3 * k + 3] for k in range(5))
        dvbe = quad(n) * thermal * (math.log(5) + math.log(ratio[pair] / ratio[0]))
        iptat = (dvbe + quad(vos)) * quad(g) * shares[0] / shares[pair]
        held = (quad(n) * thermal * math.log(5) + quad(vos)) * quad(g)
        vbe3 = (vbe[0] - (vbe[0] - vbe[1]) * kelvin / t0 - (vbe[2] - 1) * thermal * math.log(kelvin / t0)
                + quad(n) * thermal * math.log(iptat / held))
        return iptat / (iptat + vbe3 / (quad(r2) * ladder))

    # each pair's slot balances its own charge
    weights = [1.0, 0, 0, 0, 0, 0] if held else [count / (cycles // 4) for count in slot_cycles(cycles)]
    return sum(weight * balance(state, pair) for state in states for pair, weight in enumerate(weights)) / 4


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
    assert len(swap0) == len(swap1) == blocks.PAIRS
    for high, low in zip(swap0, swap1):
        assert high > 0 > low
        assert (high - low) / 2 == pytest.approx(1.02 * blocks.BOLTZMANN_Q * 300.15 * math.log(5), rel=0.03)


def test_vbe_pins_follow_each_chop_and_swap_state(binary, tmp_path):
    # unequal VBE forms and pin errors in the four states, so a state read in the wrong place shows
    rows, state = [], -1
    offsets = [0.0, 1.5e-3, -2.5e-3, 4.0e-3]
    errors = iter([10e-6, -20e-6, 30e-6, -40e-6])
    for name, value in read_params(TYPICAL):
        state += name == "n_c0"
        if name == "vbe0":
            value += offsets[state]
        if name == "vbe_pin_error":
            value = next(errors)
        rows.append((name, value))
    params = tmp_path / "states.params"
    model.write(rows, params)
    readings = model.vbe_pins(model.simulate(binary, params, tmp_path, "vbe", temp=27, vbe_pins=True, cycles=256))
    kelvin = 27 + blocks.KELVIN
    forms = [[value for name, value in rows if name == key] for key in ("vg0", "vbe0", "eta")]
    for index, reading in enumerate(readings):
        vg0, vbe0, eta = (form[index] for form in forms)
        expected = (vg0 - (vg0 - vbe0) * kelvin / model.T0_K
                    - (eta - 1) * blocks.BOLTZMANN_Q * kelvin * math.log(kelvin / model.T0_K))
        assert reading == pytest.approx(expected + [10e-6, -20e-6, 30e-6, -40e-6][index], abs=0.1e-6)
    assert 0.5 < sum(readings) / 4 < 0.8


def test_vbe_pins_missing_fail():
    with pytest.raises(model.ModelError, match="pins_vbe_chop1_swap0"):
        model.vbe_pins(["pins_vbe_chop0_swap0 = 0.66", "pins_vbe_chop0_swap1 = 0.66", "pins_vbe_chop1_swap1 = 0.66"])


def mismatched_pairs(tmp_path):
    """The typical parameters with pair 2 strong by 0.6 % and the others weak, with no drift."""
    shares = [0.9988] * 6
    shares[2] = 1.006
    rows, pair = [], 0
    for name, value in read_params(TYPICAL):
        if name.startswith("pair_c"):
            value = shares[pair] if name == "pair_c0" else 0.0
            pair += name == "pair_c2"
        rows.append((name, value))
    params = tmp_path / "pairs.params"
    model.write(rows, params)
    return shares, rows, params


def test_pins_follow_the_mirror_pair(binary, tmp_path):
    shares, _, params = mismatched_pairs(tmp_path)
    swap0, swap1 = model.pins(model.simulate(binary, params, tmp_path, "pins", temp=27, pins=True, cycles=256))
    ratio = [(sum(shares) - share) / share for share in shares]
    n = read_params(TYPICAL)[1][1]
    for pair in range(6):
        expected = n * blocks.BOLTZMANN_Q * 300.15 * math.log(ratio[pair] / ratio[0])
        assert swap0[pair] - swap0[0] == pytest.approx(expected, abs=0.2e-6)
        assert -(swap1[pair] - swap1[0]) == pytest.approx(expected, abs=0.2e-6)
    assert swap0[2] < swap0[0] - 150e-6


@pytest.mark.parametrize("held", [False, True])
def test_count_with_mismatched_pairs(binary, tmp_path, held):
    _, rows, params = mismatched_pairs(tmp_path)
    lines = model.simulate(binary, params, tmp_path, "pairs", temp=27.0, cycles=4096, held_pair=held)
    (_, _, count, _), = model.conversions(lines)
    assert count / 4096 == pytest.approx(equations(rows, 27.0, held=held), abs=1.5 / 4096)
    if held:
        swap0, swap1 = model.pins(model.simulate(binary, params, tmp_path, "pins", temp=27, pins=True,
                                                 cycles=256, held_pair=True), pairs=1)
        assert len(swap0) == len(swap1) == 1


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
