import json
import math

import pytest

from coldtrim import blocks, conversion, correction, trim

K_Q = 8.617333262e-5
LN5 = math.log(5)
ALPHA = 15.0
T0 = 300.15
VBE_FORM = (1.17, 0.62, 3.5)    # vg0, vbe0, eta
CYCLES = 10**9
DIE_C = 31.5


class Sensor:
    """An ideal sensor of the architecture's equations, with an optional VBE shift, gain error of alpha dVBE,
    meter load and offsets of the VBE read at the pins."""

    def __init__(self, vbe_shift_vt=0.0, meter_ohm=math.inf, n=1.018, gain=0.0, vbe_mismatch_v=0.0,
                 amp_offset_v=0.0):
        self.vbe_shift_vt = vbe_shift_vt
        self.meter_ohm = meter_ohm
        self.n = n
        self.gain = gain
        self.vbe_mismatch_v = vbe_mismatch_v
        self.amp_offset_v = amp_offset_v

    def vbe(self, kelvin):
        vg0, vbe0, eta = VBE_FORM
        thermal = K_Q * kelvin
        return (vg0 - (vg0 - vbe0) * kelvin / T0 - (eta - 1) * thermal * math.log(kelvin / T0)
                + self.vbe_shift_vt * thermal)

    def dvbe(self, kelvin):
        return self.n * K_Q * kelvin * LN5

    def mu(self, celsius, alpha):
        kelvin = celsius + 273.15
        term = alpha * (1 + self.gain) * self.dvbe(kelvin)
        return term / (self.vbe(kelvin) + term)

    def vbe_readings(self, celsius):
        # states 00, 01, 10, 11 (chop, swap): the area mismatch follows swap, the held amplifier offset chop
        vbe = self.vbe(celsius + 273.15)
        return [vbe + (1 - 2 * chop) * self.amp_offset_v + (1 - 2 * swap) * self.vbe_mismatch_v
                for chop in (0, 1) for swap in (0, 1)]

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
    names = ("i_ptat", "i_be", "v_input", "dvbe", "vbe3", "r2_top", "vbe_pins")
    lines = []
    for state in blocks.STATES:
        lines += [f"{name}_0_{state} = 1e-6" for name in names]
    for code in ("32", "31"):
        lines.append(f"i_ladder_{code}_0 = 1e-6")
        lines += [f"segment{k}_{code}_0 = 1e-3" for k in range(6)]
    lines += [f"pair{pair}_0 = 8e-7" for pair in range(6)]
    lines += [f"moved{pair}_0 = 8e-7" for pair in range(6)]
    lines += [f"move_ptat{cycle}_0 = 1e-11" for cycle in range(blocks.MOVE_CYCLES)]
    lines += [f"move_be{cycle}_0 = -1e-11" for cycle in range(blocks.MOVE_CYCLES)]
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


# SPREAD AND GAIN CORRECTION
@pytest.fixture
def form(tmp_path):
    # the synthetic sensor's own VBE is the typical one
    path = tmp_path / "vbe_fit.json"
    path.write_text(json.dumps({"coefficients": list(VBE_FORM), "t0_k": T0}))
    return trim.vbe_form(path)


def counts_of(mu, conversions=4):
    return [round(mu * CYCLES)] * conversions


def corrected_trim(sensor, nominal, form, die_c=DIE_C):
    """The tester's steps on one die: the code, k, c, and k as it would come from the code-32 conversion."""
    coefficients, shifts, fit = nominal
    found = trim.die_temperature(*sensor.pins(die_c), fit)
    c = trim.spread(sensor.vbe_readings(die_c), found, form, coefficients)
    read = trim.reading(counts_of(sensor.mu(die_c, ALPHA), 1), CYCLES, coefficients)
    code = trim.code(found, read, shifts)
    k = trim.gain(counts_of(sensor.mu(die_c, alpha_of(code))), CYCLES, found, c, coefficients)
    k_code32 = (trim.x_typical(found, coefficients) + c) / (1 / sensor.mu(die_c, ALPHA) - 1)
    return code, k, c, k_code32


def read_error(sensor, nominal, code, at_c, k=1.0, c=0.0):
    return correction.temperature(sensor.mu(at_c, alpha_of(code)), k, c, nominal[0]) - at_c


def test_vbe_form_reads_back_and_gives_the_sensor_vbe(form):
    assert form == (list(VBE_FORM), T0)
    assert trim.vbe_typical(27.0, form) == pytest.approx(0.62, abs=1e-12)
    for celsius in (-40, 105):
        assert trim.vbe_typical(celsius, form) == pytest.approx(Sensor().vbe(celsius + 273.15), abs=1e-12)


def test_x_typical_is_the_fixed_conversion_inverted():
    coefficients = fitted(Sensor())[0]
    for celsius in (-40, DIE_C, 105):
        x = trim.x_typical(celsius, coefficients)
        assert conversion.temperature(1 / (1 + x), coefficients) == pytest.approx(celsius, abs=1e-9)
        # the fixed conversion holds the sensor's X to its own fit error, a few mC
        assert x == pytest.approx(1 / Sensor().mu(celsius, ALPHA) - 1, rel=3e-4)
    with pytest.raises(trim.TrimError, match="no typical reading"):
        trim.x_typical(500.0, coefficients)


def test_spread_and_gain_of_a_known_die(form):
    # 0.206 VT of PTAT VBE shift adds 0.206/(alpha n ln5) to X, and the alpha trim leaves k = a (1 + g)
    nominal = fitted(Sensor())
    sensor = Sensor(vbe_shift_vt=0.206, gain=0.01)
    code, k, c, _ = corrected_trim(sensor, nominal, form)
    assert code == 31
    assert c == pytest.approx(0.206 / (ALPHA * 1.018 * LN5), rel=1e-4)
    assert k == pytest.approx(alpha_of(code) / ALPHA * 1.01, rel=1e-5)


@pytest.mark.parametrize("gain", [0.01, -0.01])
def test_correction_removes_a_vbe_shift_and_a_gain_error(form, gain):
    # The alpha trim alone reads +0.45 to +0.50 C at -40 C and -0.73 to -0.78 C at 105 C. The corrected reading
    # matches the typical die's to 1 mC, which leaves the fixed conversion's own fit error of about 0.025 C.
    nominal = fitted(Sensor())
    sensor = Sensor(vbe_shift_vt=0.206, gain=gain)
    code, k, c, _ = corrected_trim(sensor, nominal, form)
    assert code != 32
    assert 0.4 < read_error(sensor, nominal, code, -40) < 0.55
    assert -0.8 < read_error(sensor, nominal, code, 105) < -0.7
    for at_c in (-40, 105):
        typical = read_error(Sensor(), nominal, 32, at_c)
        corrected = read_error(sensor, nominal, code, at_c, k, c)
        assert abs(corrected) < 0.05
        assert corrected == pytest.approx(typical, abs=1e-3)


def test_four_state_vbe_cancels_the_area_mismatch_and_offset(form):
    # 1.1 mV of area mismatch and 0.42 mV of held offset cancel in the mean, and state 00 alone reads 0.22 C
    # high at 105 C
    nominal = fitted(Sensor())
    clean = Sensor(vbe_shift_vt=0.206, gain=0.01)
    offset = Sensor(vbe_shift_vt=0.206, gain=0.01, vbe_mismatch_v=1.1e-3, amp_offset_v=0.42e-3)
    code, k, c, _ = corrected_trim(offset, nominal, form)
    assert (code, k, c) == pytest.approx(corrected_trim(clean, nominal, form)[:3], rel=1e-12)

    found = trim.die_temperature(*offset.pins(DIE_C), nominal[2])
    held_c = trim.spread(offset.vbe_readings(DIE_C)[:1] * 4, found, form, nominal[0])
    held_k = trim.gain(counts_of(offset.mu(DIE_C, alpha_of(code))), CYCLES, found, held_c, nominal[0])
    error = read_error(offset, nominal, code, 105, held_k, held_c) - read_error(Sensor(), nominal, 32, 105)
    assert 0.15 < error < 0.3


@pytest.mark.parametrize("gain, vbe_shift_vt, expected_code, code32_error", [
    (0.0085, 0.0, 25, (-1.35, -1.1)),
    (-0.017, 0.0, 46, (2.2, 2.6)),
    (-0.0165, -0.2, 39, (1.1, 1.3)),
])
def test_k_is_taken_at_the_written_code(form, gain, vbe_shift_vt, expected_code, code32_error):
    # k taken from the code-32 conversion applies the trim twice, by 0.121 % of alpha per code from 32
    nominal = fitted(Sensor())
    sensor = Sensor(vbe_shift_vt=vbe_shift_vt, gain=gain)
    code, k, c, k_code32 = corrected_trim(sensor, nominal, form)
    assert code == expected_code
    low, high = code32_error
    for at_c in (-40, 105):
        corrected = read_error(sensor, nominal, code, at_c, k, c)
        assert abs(corrected) < 0.05
        assert corrected == pytest.approx(read_error(Sensor(), nominal, 32, at_c), abs=1e-3)
        twice = read_error(sensor, nominal, code, at_c, k_code32, c)
        assert low < twice < high
        assert abs(twice) > 0.05


@pytest.mark.parametrize("delta_v", [0.0119, -0.0119])
def test_vbe_just_inside_the_bound_passes(form, delta_v):
    typical = trim.vbe_typical(DIE_C, form)
    coefficients = fitted(Sensor())[0]
    c = trim.spread([typical + delta_v] * 4, DIE_C, form, coefficients)
    assert c == pytest.approx(delta_v * trim.x_typical(DIE_C, coefficients) / typical, rel=1e-9)


@pytest.mark.parametrize("delta_v, shown", [(0.0121, r"\+12\.10 mV"), (-0.0121, r"-12\.10 mV")])
def test_vbe_just_outside_the_bound_is_rejected(form, delta_v, shown):
    typical = trim.vbe_typical(DIE_C, form)
    coefficients = fitted(Sensor())[0]
    with pytest.raises(trim.TrimError, match=rf"rejected.*{shown}.*bound of 12 mV"):
        trim.spread([typical + delta_v] * 4, DIE_C, form, coefficients)
    # one state far off is enough when the mean crosses the bound
    readings = [typical] * 3 + [typical + 4 * delta_v]
    with pytest.raises(trim.TrimError, match="rejected"):
        trim.spread(readings, DIE_C, form, coefficients)


def test_open_contact_vbe_is_rejected(form):
    # an open contact reads far from VBE_typ, which would otherwise give k near 0
    coefficients = fitted(Sensor())[0]
    with pytest.raises(trim.TrimError, match="rejected"):
        trim.spread([0.3] * 4, DIE_C, form, coefficients)


def counts_for_gain(k, c, coefficients, die_c=DIE_C):
    measured = (trim.x_typical(die_c, coefficients) + c) / k
    return counts_of(1 / (1 + measured))


@pytest.mark.parametrize("k", [1.0299, 0.9701, 1.0])
def test_gain_just_inside_the_bound_passes(k):
    coefficients = fitted(Sensor())[0]
    assert trim.gain(counts_for_gain(k, 0.004, coefficients), CYCLES, DIE_C, 0.004, coefficients) == \
        pytest.approx(k, abs=1e-7)


@pytest.mark.parametrize("k, shown", [(1.0301, r"1\.0301.*\+3\.01 %"), (0.9699, r"0\.9699.*-3\.01 %")])
def test_gain_just_outside_the_bound_is_rejected(k, shown):
    coefficients = fitted(Sensor())[0]
    with pytest.raises(trim.TrimError, match=rf"rejected.*{shown}.*bound of 3 %"):
        trim.gain(counts_for_gain(k, 0.004, coefficients), CYCLES, DIE_C, 0.004, coefficients)


def test_gain_adds_c_to_the_typical_x():
    coefficients = fitted(Sensor())[0]
    x = trim.x_typical(DIE_C, coefficients)
    counts = counts_of(1 / (1 + x))
    assert trim.gain(counts, CYCLES, DIE_C, 0.01, coefficients) == pytest.approx(1 + 0.01 / x, abs=1e-7)
    assert trim.gain(counts, CYCLES, DIE_C, -0.01, coefficients) == pytest.approx(1 - 0.01 / x, abs=1e-7)


@pytest.mark.parametrize("readings", [
    [0.62] * 3,
    [0.62] * 5,
    [],
    [0.62, 0.62, math.nan, 0.62],
    [0.62, math.inf, 0.62, 0.62],
    [0.62, 0.62, 0.62, 0.0],
    [0.62, -0.62, 0.62, 0.62],
    [0.62, "x", 0.62, 0.62],
    [0.62, None, 0.62, 0.62],
])
def test_garbled_vbe_readings_fail(form, readings):
    with pytest.raises(trim.TrimError, match="VBE readings"):
        trim.spread(readings, DIE_C, form, fitted(Sensor())[0])


@pytest.mark.parametrize("text", [
    None,
    "{ coefficients: ",
    json.dumps({"coefficients": [1.17, 0.62], "t0_k": T0}),
    json.dumps({"coefficients": [1.17, "x", 3.5], "t0_k": T0}),
    json.dumps({"coefficients": [1.17, 0.62, 3.5]}),
    json.dumps({"coefficients": [1.17, 0.62, 3.5], "t0_k": "warm"}),
    json.dumps({"coefficients": [1.17, 0.62, 3.5], "t0_k": 0}),
    '{"coefficients": [1.17, NaN, 3.5], "t0_k": 300.15}',
])
def test_missing_or_garbled_vbe_fit_fails(tmp_path, text):
    path = tmp_path / "vbe_fit.json"
    if text is not None:
        path.write_text(text)
    with pytest.raises(trim.TrimError):
        trim.vbe_form(path)


@pytest.mark.parametrize("counts, cycles", [
    ([], 4096),
    ([2048, 4097, 2048, 2048], 4096),
    ([2048, -1, 2048, 2048], 4096),
    ([2048, math.nan, 2048, 2048], 4096),
    ([0, 0], 0),
    ([0, 0, 0, 0], 4096),
    ([4096] * 4, 4096),
])
def test_counts_that_do_not_fit_fail(counts, cycles):
    with pytest.raises(trim.TrimError, match="counts"):
        trim.gain(counts, cycles, DIE_C, 0.0, fitted(Sensor())[0])


# MISMATCH BY GROUP
VBE_CONV = (".subckt vbe_conv avdd vss en enb pg vgo vg ladtop nb vbe\n"
            + "".join(f"XQ{unit:02d} vbe vbe vss vss npn13G2 Nx=1 selft=0\n" for unit in range(16))
            + "XPI0 mirror vbe tail tail sg13_hv_pmos w=6u l=66u   ; input pair\n"
            + "XR2_00 top r01 vss rppd w=1u\n+ l=80u b=0\n"
            + "XWQ vbe vss cparasitic c=30f\n.ends vbe_conv\n")


def matched(text):
    """Instances with and without mm_ok=0, by name."""
    off, on = set(), set()
    for line in blocks.statements(text):
        words = line.split()
        if words and words[0].lower().startswith("x"):
            (off if "mm_ok=0" in words else on).add(words[0].lower())
    return off, on


def test_mismatch_on_the_mirror_alone():
    off, on = matched(blocks.mismatch_only(SCHEMATIC_CORE + VBE_CONV, "mirror"))
    assert on == {f"xm{pair}{side}" for pair in range(6) for side in "ab"} | {"xamp", "xwq"}
    assert {"xmd1", "xe0i", "xq00", "xq15", "xpi0", "xr2_00", "xm0"} <= off


def test_mismatch_on_q3_alone():
    text = blocks.mismatch_only(SCHEMATIC_CORE + VBE_CONV, "q3")
    off, on = matched(text)
    assert on == {f"xq{unit:02d}" for unit in range(16)} | {"xamp", "xwq"}
    assert {"xm0a", "xm5b", "xe0i", "xpi0", "xr2_00"} <= off
    # a continued statement is joined before its mm_ok=0
    assert "XR2_00 top r01 vss rppd w=1u l=80u b=0 mm_ok=0" in text.splitlines()


def test_mismatch_group_missing_or_unknown_fails():
    with pytest.raises(blocks.BlockError, match="found 15"):
        blocks.mismatch_only(SCHEMATIC_CORE + VBE_CONV.replace("XQ07 vbe vbe vss vss npn13G2", "XQ07 vbe vbe vss vss pnp"), "q3")
    with pytest.raises(blocks.BlockError, match="no device group"):
        blocks.mismatch_only(SCHEMATIC_CORE + VBE_CONV, "everything")
