import re

import pytest

from coldtrim import blocks

TEMPERATURES = [-40, 27, 105]
I_PTAT, I_BE = 6.5e-7, 3.9e-7


def block_log(ptat=(-1.8e-3, 2.2e-4, -2.6e-5), be=(6.3e-5, -1.7e-4, 1.7e-5), leave_out=None):
    """The lines that the block runs print, with a known change of each copy in the cycles after the move."""
    lines = []
    for index, _ in enumerate(TEMPERATURES):
        for state in blocks.STATES:
            key = f"{index}_{state}"
            lines += [f"i_ptat_{key} = {I_PTAT}", f"i_be_{key} = {I_BE}", f"v_input_{key} = 1e-6",
                      f"dvbe_{key} = 0.07", f"vbe3_{key} = 0.55", f"r2_top_{key} = 0.55", f"vbe_pins_{key} = 0.55"]
        for code in ("32", "31"):
            lines.append(f"i_ladder_{code}_{index} = 1e-6")
            lines += [f"segment{segment}_{code}_{index} = 1e-3" for segment in range(blocks.SEGMENTS)]
        for pair in range(blocks.PAIRS):
            lines += [f"pair{pair}_{index} = 1.3e-6", f"moved{pair}_{index} = 1.3e-6"]
        # i(vdump) carries Ibe out of the dump, so its integral is negative
        for cycle in range(blocks.MOVE_CYCLES):
            lines += [f"move_ptat{cycle}_{index} = {I_PTAT * blocks.CYCLE * (1 + ptat[cycle]):.12e}",
                      f"move_be{cycle}_{index} = {-I_BE * blocks.CYCLE * (1 + be[cycle]):.12e}"]
    return "\n".join(line for line in lines if leave_out is None or not line.startswith(leave_out)) + "\n"


def test_move_changes_from_the_copies_charge():
    ptat, be = (-1.8e-3, 2.2e-4, -2.6e-5), (6.3e-5, -1.7e-4, 1.7e-5)
    held = blocks.parse(block_log(ptat, be), TEMPERATURES)
    assert len(held) == 4 * len(TEMPERATURES)
    for entry in held:
        assert entry.move_ptat == pytest.approx(list(ptat), abs=1e-12)
        assert entry.move_be == pytest.approx(list(be), abs=1e-12)
        assert entry.moved == [1.3e-6] * blocks.PAIRS


@pytest.mark.parametrize("missing", ["move_ptat1_2 ", "move_be0_0 ", "moved3_1 "])
def test_missing_move_or_position_fails(missing):
    with pytest.raises(blocks.BlockError, match=missing.strip()):
        blocks.parse(block_log(leave_out=missing), TEMPERATURES)


def test_unsettled_move_fails():
    with pytest.raises(blocks.BlockError, match="Iptat"):
        blocks.parse(block_log(ptat=(-0.2, 0.0, 0.0)), TEMPERATURES)
    with pytest.raises(blocks.BlockError, match="Ibe"):
        blocks.parse(block_log(be=(0.0, 0.0, float("nan"))), TEMPERATURES)


def test_schedule_moves_pair_1_to_pair_0_three_cycles_before_the_first_read():
    assert blocks.MOVE + blocks.MOVE_CYCLES * blocks.CYCLE == pytest.approx(blocks.HOLDS[0][2] - blocks.READ_BEFORE_END)
    lines = blocks.schedule().splitlines()
    zero = next(line for line in lines if line.startswith("Vdemlogic0 "))
    one = next(line for line in lines if line.startswith("Vdemlogic1 "))
    # the output cells invert, so pair 0's line is high until the move
    assert zero == "Vdemlogic0 dem_logic0 0 pwl(0 {1*vdd_lo} 49.5u {1*vdd_lo} 49.5003u {0*vdd_lo})"
    assert one == "Vdemlogic1 dem_logic1 0 pwl(0 {0*vdd_lo} 49.5u {0*vdd_lo} 49.5003u {1*vdd_lo})"


def test_move_is_measured_over_each_cycle_after_it():
    text = blocks.control([27], [[f"xa{pair}", f"xb{pair}"] for pair in range(blocks.PAIRS)])
    measures = re.findall(r"meas tran (move_\w+) integ (\S+) from=(\S+) to=(\S+)", text)
    assert len(measures) == 2 * blocks.MOVE_CYCLES
    for name, vector, start, end in measures:
        cycle = int(name.split("_")[1][-1])
        assert vector == ("i(vsum)" if name.startswith("move_ptat") else "i(vdump)")
        assert float(start) == pytest.approx(blocks.MOVE + cycle * blocks.CYCLE)
        assert float(end) - float(start) == pytest.approx(blocks.CYCLE)
    # measured on the raw time points, before linearize
    assert text.index("meas tran") < text.index("linearize")


def netlist(tmp_path, with_shifter):
    units = "\n".join(f"XM{pair}{side} p{pair} pg avdd avdd sg13_hv_pmos w=6u l=66u"
                      for pair in range(blocks.PAIRS) for side in "AB")
    text = f".subckt ptat_core avdd vss pg\n{units}\n.ends ptat_core\n"
    if with_shifter:
        text += ".subckt level_up_bare dvdd avdd vss in out outb\n.ends level_up_bare\n"
    path = tmp_path / f"netlist_{with_shifter}.spice"
    path.write_text(text)
    return path


def test_deck_takes_the_shifter_from_the_netlist(tmp_path):
    text = blocks.deck("header.spice", netlist(tmp_path, True), [27])
    assert "level_up_bare.spice" not in text
    assert "sg13g2_stdcell.spice" in text
    assert text.count("level_up_bare\n") >= 2


def test_deck_without_the_shifter_fails(tmp_path):
    with pytest.raises(blocks.BlockError, match="level_up_bare"):
        blocks.deck("header.spice", netlist(tmp_path, False), [27])
