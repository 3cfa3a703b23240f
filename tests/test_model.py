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


def currents(rows, temp_c, code=32):
    """Iptat and Ibe copies of each chop and swap state and mirror pair, from the parameter file."""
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

    flows = {}
    for index, state in enumerate(states):
        n, vos, g, vbe, r2 = (state[3 * k:3 * k + 3] for k in range(5))
        held = (quad(n) * thermal * math.log(5) + quad(vos)) * quad(g)
        for pair in range(blocks.PAIRS):
            dvbe = quad(n) * thermal * (math.log(5) + math.log(ratio[pair] / ratio[0]))
            iptat = (dvbe + quad(vos)) * quad(g) * shares[0] / shares[pair]
            vbe3 = (vbe[0] - (vbe[0] - vbe[1]) * kelvin / t0 - (vbe[2] - 1) * thermal * math.log(kelvin / t0)
                    + quad(n) * thermal * math.log(iptat / held))
            flows[index, pair] = (iptat, vbe3 / (quad(r2) * ladder))
    return flows


def equations(rows, temp_c, code=32, cycles=4096, held=False):
    """mu of a conversion from the parameter file, each state held for a quarter and each pair for its slots."""
    flows = currents(rows, temp_c, code)

    # each pair's slot balances its own charge
    weights = [1.0, 0, 0, 0, 0, 0] if held else [count / (cycles // 4) for count in slot_cycles(cycles)]
    return sum(weights[pair] * iptat / (iptat + ibe) for (_, pair), (iptat, ibe) in flows.items()) / 4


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


def with_moves(tmp_path, ptat, be):
    """The typical parameters with each copy's change in the cycles after a DEM move, flat in temperature."""
    rows, seen = [], {"move_ptat": 0, "move_be": 0}
    for name, value in read_params(TYPICAL):
        for kind, changes in (("move_ptat", ptat), ("move_be", be)):
            if name.startswith(kind + "_c"):
                value = changes[seen[kind] // 3] if name.endswith("_c0") else 0.0
                seen[kind] += 1
        rows.append((name, value))
    assert seen == {"move_ptat": 3 * blocks.MOVE_CYCLES, "move_be": 3 * blocks.MOVE_CYCLES}
    params = tmp_path / "moves.params"
    model.write(rows, params)
    return rows, params


@pytest.mark.parametrize("temp_c, held", [(-40.0, False), (105.0, False), (105.0, True)])
def test_move_changes_land_in_the_cycles_after_each_move(binary, tmp_path, temp_c, held):
    # unequal changes in each cycle, so a change in the wrong cycle or on the wrong copy shows
    ptat, be = [-0.05, 0.03, -0.01], [0.02, -0.04, 0.015]
    rows, params = with_moves(tmp_path, ptat, be)
    bits, levels = model.edges(model.simulate(binary, params, tmp_path, "moves", temp=temp_c, cycles=256,
                                              edges=True, held_pair=held))
    assert len(bits) == 256
    levels = [0.0] + levels
    flows = currents(rows, temp_c)
    quarter, decision_s = 64, 2e-9
    position = [0 if held else 6 * (cycle % quarter) // quarter for cycle in range(256)]
    since, moves = blocks.MOVE_CYCLES, 0
    for cycle in range(1, 256):
        if position[cycle] != position[cycle - 1]:
            since, moves = 0, moves + 1
        else:
            since = min(since + 1, blocks.MOVE_CYCLES)
        state = 2 * (cycle >= 2 * quarter) + (quarter <= cycle < 3 * quarter)
        iptat, ibe = flows[state, position[cycle]]
        change_ptat, change_be = (ptat[since], be[since]) if since < blocks.MOVE_CYCLES else (0.0, 0.0)
        slope = lambda bit: (ibe * (1 + change_be) if bit else -iptat * (1 + change_ptat)) / model.CAP_F
        # the decision of this cycle's first edge lands 2 ns after it
        expected = decision_s * slope(bits[cycle - 1]) + (blocks.CYCLE - decision_s) * slope(bits[cycle])
        assert levels[cycle + 1] - levels[cycle] == pytest.approx(expected, rel=1e-6), f"cycle {cycle}"
    assert moves == (0 if held else 4 * 5 + 3)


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


def held_entry(pairs, moved):
    entry = blocks.Held(27.0, 0, 0, 1e-6, 1e-6, 0.0, 0.07, 0.65, 0.65, 0.65)
    entry.pairs, entry.moved = pairs, moved
    return entry


@pytest.mark.parametrize("strong", [0, 1])
def test_shares_at_the_5i_node_from_both_positions(strong):
    # true shares on the 5I node, a drain step of 100 ppm on the 1I node, and pg 0.3 % apart in the two positions
    truth = [0.998, 0.999, 1.0015, 1.0005, 0.9995, 1.0015]
    truth[strong] += 0.004
    step, first, second = 1.0e-4, 1.3e-6, 1.3e-6 * 1.003
    pairs = [first * share * (1 + step if pair == 0 else 1) for pair, share in enumerate(truth)]
    moved = [second * share * (1 + step if pair == 1 else 1) for pair, share in enumerate(truth)]
    entry = held_entry(pairs, moved)
    mean = sum(truth) / len(truth)
    assert model.pair_shares(entry) == pytest.approx([share / mean for share in truth], rel=1e-12)
    assert model.drain_step(entry) == pytest.approx((step, step), rel=1e-9)

    # one position alone carries the drain step into pair 0's share, as the block runs once read it
    alone = [current * blocks.PAIRS / sum(pairs) for current in pairs]
    assert alone[0] / (truth[0] / mean) - 1 == pytest.approx(step * 5 / 6, rel=0.01)


def test_parameters_carry_the_move_and_the_shares():
    entries = []
    for temp, change in ((-40.0, -1.6e-3), (27.0, -1.75e-3), (105.0, -1.8e-3)):
        for state in blocks.STATES:
            entry = held_entry([1.0e-6 * (1 + 1e-4)] + [1.0e-6] * 5, [1.0e-6, 1.0e-6 * (1 + 1e-4)] + [1.0e-6] * 4)
            entry.temp_c, entry.chop, entry.swap = temp, int(state[0]), int(state[1])
            entry.ladder = {"32": (1e-6, [1e-3] * 6), "31": (1e-6, [1e-3] * 6)}
            entry.move_ptat, entry.move_be = [change, 2e-4, -3e-5], [1e-5, -1e-4, 2e-5]
            entries.append(entry)
    lines = model.parameters(entries)
    names = [name for name, _ in lines]
    assert names.count("pair_c0") == blocks.PAIRS
    assert names.count("move_ptat_c0") == names.count("move_be_c0") == blocks.MOVE_CYCLES
    assert names.index("move_ptat_c0") > max(index for index, name in enumerate(names) if name == "pair_c2")
    assert names[-2:] == ["cap_f", "comparator_offset"]
    shares = [value for name, value in lines if name == "pair_c0"]
    assert shares == pytest.approx([1.0] * blocks.PAIRS, abs=1e-12)
    first = [value for name, value in lines if name == "move_ptat_c0"]
    assert first[0] == pytest.approx(-1.75e-3, rel=1e-9)
    assert first[1:] == pytest.approx([2e-4, -3e-5], rel=1e-9)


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
