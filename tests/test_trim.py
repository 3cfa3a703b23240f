import json
import math

import pytest

from coldtrim import blocks, conversion, trim

K_Q = 8.617333262e-5
LN5 = math.log(5)
ALPHA = 15.0
T0 = 300.15


class Sensor:
    """An ideal sensor of the architecture's equations, with an optional VBE shift and meter load."""

    def __init__(self, vbe_shift_vt=0.0, meter_ohm=math.inf, n=1.018):
        self.vbe_shift_vt = vbe_shift_vt
        self.meter_ohm = meter_ohm
        self.n = n

    def vbe(self, kelvin):
        vg0, vbe0, eta = 1.17, 0.62, 3.5
        thermal = K_Q * kelvin
        return (vg0 - (vg0 - vbe0) * kelvin / T0 - (eta - 1) * thermal * math.log(kelvin / T0)
                + self.vbe_shift_vt * thermal)

    def dvbe(self, kelvin):
        return self.n * K_Q * kelvin * LN5

    def mu(self, celsius, alpha):
        kelvin = celsius + 273.15
        term = alpha * self.dvbe(kelvin)
        return term / (self.vbe(kelvin) + term)

    def pins(self, celsius, current=1e-6):
        # the meter draws from the 1I diode and feeds the 5I one, so the ratio falls
        kelvin = celsius + 273.15
        load = self.dvbe(kelvin) / self.meter_ohm
        ratio = 5 * (1 - load / (5 * current)) / (1 + load / current)
        dvbe = self.n * K_Q * kelvin * math.log(ratio)
        return [dvbe], [-dvbe]


def alpha_of(code):
    # 0.121 % of R2 and the ladder per code about code 32, as the ladder is sized
    return ALPHA * (1 + 0.00121 * (code - 32))


def fitted(sensor):
    temps = list(range(-40, 106, 5))
    coefficients = conversion.fit([sensor.mu(temp, ALPHA) for temp in temps], temps)
    base = conversion.temperature(sensor.mu(27, ALPHA), coefficients)
    shifts = [conversion.temperature(sensor.mu(27, alpha_of(code)), coefficients) - base for code in range(64)]
    return coefficients, shifts, ((sensor.n, 0.0, 0.0), T0)


def trimmed_error(sensor, nominal, at_c, die_c=31.5):
    coefficients, shifts, fit = nominal
    found = trim.die_temperature(*sensor.pins(die_c), fit)
    read = conversion.temperature(sensor.mu(die_c, ALPHA), coefficients)
    code = trim.code(found, read, shifts)
    return conversion.temperature(sensor.mu(at_c, alpha_of(code)), coefficients) - at_c, code


def test_nominal_sensor_trims_to_code_32():
    sensor = Sensor()
    error, code = trimmed_error(sensor, fitted(sensor), 105)
    assert code == 32
    assert abs(error) < 0.05


def test_die_temperature_of_a_known_dvbe():
    fit = ((1.018, 2e-4, 0.0), T0)
    kelvin = 330.0
    n = 1.018 + 2e-4 * (kelvin - T0)
    dvbe = n * K_Q * kelvin * LN5
    assert trim.die_temperature([dvbe], [-dvbe], fit) == pytest.approx(kelvin - 273.15, abs=1e-6)


def test_die_temperature_averages_every_pair_and_swap_state():
    # a mirror pair 0.3 % strong reads low with it on the 1I node and the others a little high
    fit = ((1.018, 0.0, 0.0), T0)
    kelvin = 305.0
    shares = [1.003, 0.9994, 0.9994, 0.9994, 0.9994, 0.9994]
    readings = [1.018 * K_Q * kelvin * math.log((sum(shares) - share) / share) for share in shares]
    mismatch = [0.4e-3, -0.4e-3]
    swap0 = [reading + mismatch[0] for reading in readings]
    swap1 = [-(reading + mismatch[1]) for reading in readings]
    exact = trim.die_temperature([1.018 * K_Q * kelvin * LN5], [-1.018 * K_Q * kelvin * LN5], fit)
    assert trim.die_temperature(swap0, swap1, fit) == pytest.approx(exact, abs=0.01)
    # pair 0 alone reads 0.22 % of T low, about 0.7 C
    assert trim.die_temperature(swap0[:1], swap1[:1], fit) == pytest.approx(exact - 0.68, abs=0.03)


def test_ptat_vbe_shift_leaves_about_minus_0p8_at_105():
    # A 0.206 VT shift of VBE is removed at the trim temperature only, so 105 C reads low
    nominal = fitted(Sensor())
    error, code = trimmed_error(Sensor(vbe_shift_vt=0.206), nominal, 105)
    assert -1.0 < error < -0.6
    assert code != 32
    low, _ = trimmed_error(Sensor(vbe_shift_vt=0.206), nominal, -40)
    assert low > 0


def test_meter_load_moves_the_trim_as_computed():
    nominal = fitted(Sensor())
    loaded = Sensor(meter_ohm=10e6)
    kelvin = 31.5 + 273.15
    dvbe = loaded.dvbe(kelvin)
    shift_v = loaded.pins(31.5)[0][0] - dvbe
    expected_c = shift_v / (dvbe / kelvin)
    found = trim.die_temperature(*loaded.pins(31.5), nominal[2])
    assert found - 31.5 == pytest.approx(expected_c, rel=0.02)
    assert -1.1 < expected_c < -0.8
    error, code = trimmed_error(loaded, nominal, 31.5)
    assert error == pytest.approx(expected_c, abs=0.15)
    assert code < 32
    gigaohm, _ = trimmed_error(Sensor(meter_ohm=1e9), nominal, 31.5)
    assert abs(gigaohm) < 0.12


def test_code_picks_the_nearest_step_both_ways():
    shifts = [0.2 * (code - 32) for code in range(64)]
    assert trim.code(30.0, 30.0, shifts) == 32
    assert trim.code(30.5, 30.0, shifts) == 34 or trim.code(30.5, 30.0, shifts) == 35
    assert trim.code(29.5, 30.0, shifts) in (29, 30)
    assert trim.code(30.0 + 6.2, 30.0, shifts) == 63
    assert trim.code(30.0 - 6.4, 30.0, shifts) == 0


def test_committed_steps_reach_6p4_both_ways():
    shifts = trim.steps()
    assert shifts[0] <= -6.4 and shifts[-1] >= 6.4
    # dice that read 6.3 C low and 6.3 C high both trim, near the ends of the range
    assert trim.code(30.0 + 6.3, 30.0) >= 60
    assert trim.code(30.0 - 6.3, 30.0) <= 3


def test_reading_outside_the_code_range_fails():
    shifts = [0.2 * (code - 32) for code in range(64)]
    with pytest.raises(trim.TrimError, match="beyond the trim"):
        trim.code(40.0, 30.0, shifts)
    with pytest.raises(trim.TrimError, match="beyond the trim"):
        trim.code(20.0, 30.0, shifts)


def test_pins_without_a_sign_change_fail():
    with pytest.raises(trim.TrimError):
        trim.die_temperature([0.045], [0.045], ((1.018, 0, 0), T0))
    with pytest.raises(trim.TrimError, match="sign"):
        trim.die_temperature([0.045] * 6, [-0.045] * 5 + [0.045], ((1.018, 0, 0), T0))


def test_unequal_or_missing_pin_readings_fail():
    with pytest.raises(trim.TrimError, match="readings"):
        trim.die_temperature([0.045] * 6, [-0.045] * 5, ((1.018, 0, 0), T0))
    with pytest.raises(trim.TrimError, match="readings"):
        trim.die_temperature([], [], ((1.018, 0, 0), T0))


def test_garbled_or_missing_tables_fail(tmp_path):
    with pytest.raises(trim.TrimError):
        trim.emission(tmp_path / "missing.json")
    bad = tmp_path / "bad.json"
    bad.write_text('{"coefficients": [1.0, "x", 0]}')
    with pytest.raises(trim.TrimError):
        trim.emission(bad)
    short = tmp_path / "short.json"
    short.write_text(json.dumps({"shift_c": [0.1] * 63}))
    with pytest.raises(trim.TrimError):
        trim.steps(short)
    flat = tmp_path / "flat.json"
    flat.write_text(json.dumps({"shift_c": [0.0] * 64}))
    with pytest.raises(trim.TrimError, match="monotonic"):
        trim.steps(flat)


def test_block_run_output_missing_a_line_fails():
    log = "\n".join(f"{name}_0_00 = 1e-6" for name in ("i_ptat", "i_be", "v_input", "dvbe", "vbe3"))
    with pytest.raises(blocks.BlockError, match="r2_top"):
        blocks.parse(log, [27])


def test_block_run_output_garbled_fails():
    names = ("i_ptat", "i_be", "v_input", "dvbe", "vbe3", "r2_top")
    lines = []
    for state in blocks.STATES:
        lines += [f"{name}_0_{state} = 1e-6" for name in names]
    for code in ("32", "31"):
        lines.append(f"i_ladder_{code}_0 = 1e-6")
        lines += [f"segment{k}_{code}_0 = 1e-3" for k in range(6)]
    lines += [f"pair{pair}_0 = 8e-7" for pair in range(6)]
    good = "\n".join(lines)
    assert len(blocks.parse(good, [27])) == 4
    with pytest.raises(blocks.BlockError):
        blocks.parse(good.replace("dvbe_0_01 = 1e-6", "dvbe_0_01 = nan"), [27])
    with pytest.raises(blocks.BlockError):
        blocks.parse(good.replace("i_be_0_10 = 1e-6", "i_be_0_10 = -2e-7"), [27])
    with pytest.raises(blocks.BlockError, match="pair 3"):
        blocks.parse(good.replace("pair3_0 = 8e-7", "pair3_0 = 0"), [27])
    with pytest.raises(blocks.BlockError, match="pair5_0"):
        blocks.parse(good.replace("pair5_0 = 8e-7", ""), [27])


SCHEMATIC_CORE = """.subckt ptat_core avdd vss en enb chop chopb swap swapb dem0 dem1 dem2 dem3 dem4 dem5
+ demb0 demb1 demb2 demb3 demb4 demb5 pgo pg da db
XMD1 avdd avdd avdd avdd sg13_hv_pmos w=6u l=66u   ; dummy
""" + "".join(f"XM{pair}{side} p{pair} pg avdd avdd sg13_hv_pmos w=6u l=66u\n" for pair in range(6) for side in "AB") + """\
XE0I p0 dem0 i1 vss sg13_hv_nmos w=1u l=0.45u
XAMP avdd vss en enb chop chopb sp sn pg pgo chop_amp
.ends ptat_core
.subckt other a pg
XM0 p0 pg a a sg13_hv_pmos w=6u l=66u
.ends other
"""


def test_mirror_units_from_the_schematic_and_an_extraction():
    units = blocks.mirror_units(SCHEMATIC_CORE)
    assert units[0] == ["xm0a", "xm0b"] and units[5] == ["xm5a", "xm5b"]
    extracted = (".subckt ptat_core avdd vss pg\n"
                 + "".join(f"X{index} p{index // 2} pg avdd avdd sg13_hv_pmos ad=2.04p\n+ w=6u l=66u\n"
                           for index in range(12))
                 + "X12 xamp_tail pg avdd avdd sg13_hv_pmos w=6u l=66u\n.ends\n")
    units = blocks.mirror_units(extracted)
    assert units[3] == ["x6", "x7"]
    assert blocks.unit_current("x6") == "@n.xcore.x6.nsg13_hv_pmos[ids]"


def test_mirror_units_missing_or_extra_fail():
    with pytest.raises(blocks.BlockError, match="p2"):
        blocks.mirror_units(SCHEMATIC_CORE.replace("XM2B p2", "XM2B p3"))
    with pytest.raises(blocks.BlockError, match="p0"):
        blocks.mirror_units(SCHEMATIC_CORE.replace(".subckt ptat_core", ".subckt ptat_core_old"))
