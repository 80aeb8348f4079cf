# ==============================================================================
# test_spiral_model.py : spiral model against sympy, ngspice and hand values
# ==============================================================================

import math

import mpmath
import pytest
import sympy as sp

from rakcell import kit, spiral_model as model
from rakcell.primitives.spiral import underpass_length as drawn_underpass
from rakcell.spiral_model import Condition, SimulationError, Spiral
from rakcell.units import RangeError

F_TEST = 2.5e9
VCO    = Spiral(turns=3, width=12.0, spacing=5.0, inner_diameter=170.0)

# w 8 at s 3 breaks TM2.bR, so the second size takes s 5, the least it allows
SECOND = Spiral(turns=2, width=8.0, spacing=5.0, inner_diameter=120.0)

TEMPERATURES = (27.0, 85.0, -40.0)


# ------------------------------------------------------------------------------
# Hand calculation
# ------------------------------------------------------------------------------

def test_hand_inductance_of_the_vco_spiral():
    # d_out = 170 + 2*3*12 + 2*2*5 = 262 um, d_avg = 216 um
    # fill = 92/432 = 0.2130, ln(2.29/0.2130) = 2.3753, 0.19*0.2130^2 = 0.0086
    # L = 4pi e-7 * 9 * 216e-6 * 1.07/2 * 2.3839 = 3.116 nH
    assert VCO.outer_diameter == pytest.approx(262.0)
    assert abs(VCO.mohan_inductance / 3.116e-9 - 1) < 0.02


def test_hand_dc_resistance_of_the_vco_spiral():
    # TopMetal2: 8 tan(pi/8) = 3.3137, turns at D = 182, 216, 250 um
    # length = 3.3137 * 648 + 2 * 15 = 2177.3 um, 181.4 squares of 12 um
    # 181.4 * 0.011 = 1.996 ohm at 27 C
    # underpasses: 2 * (24 + 5 + 1.4142 * 17) / 12 = 8.840 squares * 0.018 = 0.159 ohm
    # vias: floor(12.06/1.96) = 6, 36 a side; 2 crossings * 2 arrays * 1.1/36 = 0.122 ohm
    e = VCO.elements(0.011, 27.0)
    assert abs(e["r_tm2"] / 1.996 - 1) < 0.002
    assert abs(VCO.dc_resistance(0.011, 27.0) / (1.996 + 0.159 + 0.122) - 1) < 0.002


# ------------------------------------------------------------------------------
# sympy derivation of the same equations
# ------------------------------------------------------------------------------

def _um(value):
    return sp.Rational(str(value)) / 10**6


def _two_port(omega, l_main, r_tm2, sections, r_cross, c_s, c_ox, r_sub, c_sub):
    """Z across LA-LB by nodal analysis; a branch to None goes to SUB, the ground."""
    names  = ["LA", "LB", "t0", "t1", "t2", "t3", "t4", "xa", "xb"]
    index  = {name: i for i, name in enumerate(names)}
    matrix = mpmath.zeros(len(names), len(names))

    def branch(a, b, y):
        y = mpmath.mpc(str(sp.re(y).evalf(40)), str(sp.im(y).evalf(40)))
        for p, q, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            if p is not None and q is not None:
                matrix[index[p], index[q]] += sign * y

    j = sp.I
    branch("LA", "t0", 1 / (j * omega * l_main))
    branch("t0", "t1", 1 / r_tm2)
    for section, (r, l) in enumerate(sections, start=1):
        branch(f"t{section}", f"t{section + 1}", 1 / r + 1 / (j * omega * l))
    branch("t4", "LB", 1 / r_cross)
    branch("LA", "LB", j * omega * c_s)
    for port, node in (("LA", "xa"), ("LB", "xb")):
        branch(port, node, j * omega * c_ox)
        branch(node, None, 1 / r_sub + j * omega * c_sub)

    current = mpmath.zeros(len(names), 1)
    current[index["LA"]], current[index["LB"]] = 1, -1
    volts = mpmath.lu_solve(matrix, current)
    return volts[index["LA"]] - volts[index["LB"]]


def _derived(spiral, rsh_tm2, temperature, frequency):
    """L, Rs, g_tank and Q by sympy: summed turns and a nodal solution."""
    n = sp.Integer(spiral.turns)
    w, s, d = _um(spiral.width), _um(spiral.spacing), _um(spiral.inner_diameter)
    rsh, temp, f = sp.Rational(str(rsh_tm2)), sp.Rational(str(temperature)), sp.Rational(str(frequency))
    mu0, eps0 = 4 * sp.pi / 10**7, sp.Rational("8.8541878128e-12")
    k = sp.Symbol("k", integer=True, positive=True)

    # inductance
    outer = d + 2 * n * w + 2 * (n - 1) * s
    mean  = (outer + d) / 2
    fill  = (outer - d) / (outer + d)
    l_mohan = mu0 * n**2 * mean * sp.Rational("1.07") / 2 * (sp.log(sp.Rational("2.29") / fill) + sp.Rational("0.19") * fill**2)

    # resistance
    length = 8 * sp.tan(sp.pi / 8) * sp.summation(d + w + 2 * (k - 1) * (w + s), (k, 1, n)) + 2 * _um(15)
    thick  = _um(3)
    warm   = 1 + sp.Rational(3800, 10**6) * (temp - 27)
    r_tm2  = rsh * warm * length / w
    rho    = rsh * warm * thick
    vias   = sp.floor((w * 10**6 - 1 + sp.Rational("1.06")) / sp.Rational("1.96"))**2
    r_cross = (n - 1) * (sp.Rational("0.018") * (1 + sp.Rational(3700, 10**6) * (temp - 27))
                         * model.underpass_length(w, s) / w + 2 * sp.Rational("1.1") / vias)
    x = thick / sp.sqrt(rho / (sp.pi * f * mu0))
    rs_skin = r_tm2 * x / (1 - sp.exp(-x)) + r_cross

    # ladder, main L and shunt elements
    omega  = 2 * sp.pi * f
    align  = 2 * sp.pi * sp.Rational("2.5e9")
    r_skin = [sp.Rational(repr(a)) * r_tm2 for a in model.LADDER_A]
    l_skin = [sp.Rational(repr(b)) * r_tm2 / rho for b in model.LADDER_B]
    l_main = l_mohan - sum(l * r**2 / (r**2 + align**2 * l**2) for r, l in zip(r_skin, l_skin))
    half   = w * length / 2
    depth  = outer / 2
    c_s    = (n - 1) * w**2 * sp.Rational(13, 10**18) * 10**12
    c_ox   = eps0 * sp.Rational("4.1") * half / sp.Rational("10.83e-6")
    r_sub  = sp.Rational("0.5") * depth / half
    c_sub  = eps0 * sp.Rational("11.9") * half / depth

    with mpmath.workdps(40):
        z = _two_port(omega, l_main, r_tm2, list(zip(r_skin, l_skin)), r_cross, c_s, c_ox, r_sub, c_sub)
        return {
            "L":      float(l_mohan.evalf(40)),
            "Rs":     float(rs_skin.evalf(40)),
            "g_tank": float((1 / z).real),
            "Q":      float(z.imag / z.real),
        }


@pytest.mark.parametrize("spiral, corner", [(VCO, "tt"), (VCO, "slow"), (SECOND, "tt"), (SECOND, "fast")])
def test_model_equals_sympy_derivation(spiral, corner):
    rsh, temperature = model.CORNERS[corner]
    derived = _derived(spiral, rsh, temperature, F_TEST)
    python = {
        "L":      spiral.mohan_inductance,
        "Rs":     spiral.skin_resistance(F_TEST, rsh, temperature),
        "g_tank": spiral.tank_conductance(F_TEST, rsh, temperature),
        "Q":      spiral.quality(F_TEST, rsh, temperature),
    }
    for name, value in derived.items():
        assert abs(python[name] / value - 1) < 1e-9, f"{name}: python {python[name]!r}, sympy {value!r}"


# ------------------------------------------------------------------------------
# Skin ladder
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("rsh", [0.011, 0.0145, 0.0075])
@pytest.mark.parametrize("temperature", TEMPERATURES)
def test_ladder_follows_skin_expression(rsh, temperature):
    worst, passed = VCO.ladder_check(rsh, temperature, [1e9, 2.5e9, 5e9], limit=0.05)
    assert passed, f"worst {worst:.4f}"
    dense = [1e9 + k * 0.05e9 for k in range(81)]
    worst, passed = SECOND.ladder_check(rsh, temperature, dense, limit=0.05)
    assert passed, f"worst {worst:.4f} over 1 to 5 GHz"


@pytest.mark.parametrize("rsh", [0.011, 0.0145, 0.0075])
@pytest.mark.parametrize("temperature", TEMPERATURES)
def test_series_inductance_at_align_equals_mohan(rsh, temperature):
    omega = 2 * math.pi * model.F_ALIGN
    for spiral in (VCO, SECOND):
        series = spiral.series_impedance(model.F_ALIGN, rsh, temperature).imag / omega
        assert abs(series / spiral.mohan_inductance - 1) < 0.005


def test_ladder_is_plain_resistance_at_dc():
    assert model.skin_ratio(0.0, 3.3e-8) == 1.0
    assert VCO.ladder_impedance(0.0, 0.011, 27.0) == complex(VCO.elements(0.011, 27.0)["r_tm2"])


def test_fit_reproduces_ladder_constants():
    a, b, worst = model.fit_ladder()
    for fitted, kept in zip(a + b, model.LADDER_A + model.LADDER_B):
        assert abs(fitted / kept - 1) < 1e-6
    assert worst < 0.005


def test_compare_rejects_just_past_limit():
    rsh, temperature = model.CORNERS["tt"]
    frequencies = [1e9, 2.5e9, 5e9]
    e = VCO.elements(rsh, temperature)
    skin = [e["r_tm2"] * model.skin_ratio(f, rsh * 3e-6) for f in frequencies]
    assert model.compare([v * 1.0499 for v in skin], skin, 0.05)[1]
    worst, passed = model.compare([v * 1.0501 for v in skin], skin, 0.05)
    assert not passed and worst == pytest.approx(0.0501)


def test_compare_picks_worst_in_either_order():
    references = [1.0, 1.0, 1.0]
    for values in ([1.06, 1.01, 0.99], [0.99, 1.01, 1.06], [0.94, 1.02, 1.0], [1.0, 1.02, 0.94]):
        worst, passed = model.compare(values, references, 0.05)
        assert worst == pytest.approx(0.06) and not passed


def test_compare_refuses_garbled_lists():
    with pytest.raises(ValueError):
        model.compare([], [], 0.05)
    with pytest.raises(ValueError):
        model.compare([1.0, 1.0], [1.0], 0.05)


# ------------------------------------------------------------------------------
# Ranges
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("field, outside, inside", [
    ("turns",          0,      1),
    ("turns",          7,      6),
    ("width",          1.99,   2.0),
    ("width",          30.01,  30.0),
    ("spacing",        1.99,   2.0),
    ("spacing",        20.01,  20.0),
    ("inner_diameter", 29.99,  30.0),
    ("inner_diameter", 300.01, 300.0),
])
def test_spiral_field_limits(field, outside, inside):
    small = {"width": 4.0, "spacing": 5.0}
    Spiral(**dict(small, **{field: inside}))
    with pytest.raises(RangeError, match=field):
        Spiral(**dict(small, **{field: outside}))


def test_wide_line_spacing_limit():
    Spiral(width=5.0, spacing=2.0)
    Spiral(width=5.01, spacing=5.0)
    with pytest.raises(RangeError, match="TM2.bR"):
        Spiral(width=5.01, spacing=4.99)


def test_turns_must_be_whole():
    with pytest.raises(RangeError, match="whole"):
        Spiral(turns=3.0)


@pytest.mark.parametrize("field, outside, inside", [
    ("rsh_tm2",     0.00749, 0.0075),
    ("rsh_tm2",     0.01451, 0.0145),
    ("temperature", -40.01,  -40.0),
    ("temperature", 125.01,  125.0),
])
def test_condition_limits(field, outside, inside):
    base = {"rsh_tm2": 0.011, "temperature": 27.0}
    Condition(**dict(base, **{field: inside}))
    with pytest.raises(RangeError, match=field):
        Condition(**dict(base, **{field: outside}))
    with pytest.raises(RangeError):
        VCO.quality(F_TEST, **dict(base, **{field: outside}))


# ------------------------------------------------------------------------------
# Generated library
# ------------------------------------------------------------------------------

def test_committed_library_equals_generator():
    assert model.LIBRARY.read_text() == model.library_text()


def test_library_names_generator_and_sets_no_sheet_resistance():
    text = model.library_text()
    assert "Generated by python -m rakcell.spiral_model" in text
    assert ".subckt inductor LA LB SUB w=12u s=5u d=170u nr_r=3" in text
    statements = [line.replace(" ", "") for line in text.splitlines() if not line.startswith("*")]
    assert not any(line.startswith(".paramrsh_tm2") or "rsh_tm2=" in line for line in statements)


@pytest.mark.parametrize("width, spacing", [(12.0, 5.0), (5.0, 3.0), (7.37, 5.01)])
def test_underpass_length_is_the_drawn_one(width, spacing):
    assert model.underpass_length(width, spacing) == pytest.approx(drawn_underpass(width, spacing), rel=1e-12)


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("spiral", [VCO, SECOND], ids=["vco", "second"])
@pytest.mark.parametrize("corner", ["tt", "slow"])
def test_subcircuit_matches_python_model(spiral, corner, tmp_path):
    rsh, temperature = model.CORNERS[corner]
    (f, z), = model.simulate(model.LIBRARY, tmp_path, spiral, rsh, temperature)
    assert f == pytest.approx(F_TEST)
    l_spice = z.imag / (2 * math.pi * f)
    assert abs(l_spice / spiral.inductance(f, rsh, temperature) - 1) < 0.01
    assert abs((z.imag / z.real) / spiral.quality(f, rsh, temperature) - 1) < 0.01


@pytest.mark.parametrize("width, vias", [(2.9, 1), (3.86, 4)])
def test_subcircuit_dc_resistance_and_via_floor(width, vias, tmp_path):
    # 2.9 um holds 1.51 via pitches, 3.86 um exactly 2; without floor() the
    # via resistance would be 2.28 or 4 vias' worth, 20% of this spiral's R
    spiral = Spiral(turns=2, width=width, spacing=2.0, inner_diameter=60.0)
    assert model.via_count(width * 1e-6) == vias
    rsh, temperature = model.CORNERS["slow"]
    (f, z), = model.simulate(model.LIBRARY, tmp_path, spiral, rsh, temperature, 1e3, 1e3, 1)
    assert abs(z.real / spiral.dc_resistance(rsh, temperature) - 1) < 1e-6


def test_subcircuit_holds_in_transient(tmp_path):
    rsh, temperature = model.CORNERS["slow"]
    period = 1 / F_TEST
    deck = model.two_port_deck(model.LIBRARY, VCO, rsh, temperature, F_TEST, F_TEST, 1)
    deck = deck.replace("I1 lb la dc 0 ac 1", f"I1 lb la dc 0 sin(0 1m {F_TEST!r})")
    control = ("tran 2e-12 {stop!r} 0 2e-12\n"
               "let vd = v(la)-v(lb)\n"
               "meas tran top max vd from={start!r} to={stop!r}\n"
               "meas tran bottom min vd from={start!r} to={stop!r}\n"
               "echo $&top $&bottom > amp.txt\n").format(start=15 * period, stop=20 * period)
    start = deck.index("ac lin")
    deck = deck[:start] + control + deck[deck.index(".endc"):]
    top, bottom = (float(x) for x in model.run_deck(deck, tmp_path, "amp.txt")[0].split())
    expected = abs(VCO.impedance(F_TEST, rsh, temperature)) * 1e-3
    assert abs((top - bottom) / 2 / expected - 1) < 0.01


def test_resistors_keep_thermal_noise(tmp_path):
    # an element that names temper becomes a noiseless behavioural source
    rsh, temperature = model.CORNERS["slow"]
    deck = model.two_port_deck(model.LIBRARY, VCO, rsh, temperature, 1e3, 1e3, 1)
    start = deck.index("ac lin")
    control = ("noise v(la,lb) I1 lin 1 1e3 1e3\n"
               "setplot noise1\n"
               "wrdata noise.txt onoise_spectrum\n")
    deck = deck[:start] + control + deck[deck.index(".endc"):]
    density = float(model.run_deck(deck, tmp_path, "noise.txt")[0].split()[1])
    boltzmann = 1.380649e-23
    expected = math.sqrt(4 * boltzmann * (temperature + 273.15) * VCO.dc_resistance(rsh, temperature))
    assert abs(density / expected - 1) < 0.01


def test_missing_library_fails(tmp_path):
    with pytest.raises(SimulationError, match="include"):
        model.simulate(tmp_path / "inductor.lib", tmp_path / "run", VCO, 0.011, 27.0)


def test_truncated_library_fails(tmp_path):
    text = model.LIBRARY.read_text()
    garbled = tmp_path / "inductor.lib"
    garbled.write_text(text[:text.index("* crossings")])
    with pytest.raises(SimulationError):
        model.simulate(garbled, tmp_path / "run", VCO, 0.011, 27.0)


def test_deck_without_sheet_resistance_fails(tmp_path):
    with pytest.raises(SimulationError, match="rsh_tm2"):
        model.simulate(model.LIBRARY, tmp_path, VCO, None, 27.0)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(SimulationError, match="ngspice is not on PATH"):
        model.simulate(model.LIBRARY, tmp_path, VCO, 0.011, 27.0)


def test_wrong_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(kit.KitMissing, match="nokit"):
        model.simulate(model.LIBRARY, tmp_path, VCO, 0.011, 27.0)


def test_run_without_result_fails(tmp_path):
    deck = "* no result\nR1 1 0 1k\nI1 0 1 dc 1m\n.control\nset num_threads=1\nop\n.endc\n.end\n"
    with pytest.raises(SimulationError, match="wrote no z.txt"):
        model.run_deck(deck, tmp_path, "z.txt")


def test_garbled_result_fails():
    good = [" 2.5e9 1.0 2.5e9 2.0 "]
    assert model.read_impedance(good, 1, "z.txt") == [(2.5e9, complex(1.0, 2.0))]
    with pytest.raises(SimulationError, match="unparsed"):
        model.read_impedance([" 2.5e9 1.0 2.5e9 nan? "], 1, "z.txt")
    with pytest.raises(SimulationError, match="unparsed"):
        model.read_impedance([" 2.5e9 1.0 "], 1, "z.txt")
    with pytest.raises(SimulationError, match="0 points"):
        model.read_impedance([], 1, "z.txt")
