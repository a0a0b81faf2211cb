# Derivation tests of the filtered gate lines

import math

import pytest
import sympy

import derivation
import engine

# Count each Cgd as equations.tcl does
# c_x and c_ind hold cgd_mb1 and cgd_mb2 as capacitance to ground, and so do
# c_pf and c_nf, which the sizing engine sums from whole Cgg. The gate lines
# then add only -s*Cgd*v(gate) at each drain, -s*Cgd*v(drain) at each
# filtered node, and the leg currents gm_mb1*v(pbias_f) out of x and
# gm_mb2*v(nbias_f) out of ind. add_gate_lines of the derivation places the
# elements to match.

POINTS = engine.read_gate_points()
POINT = POINTS["sized_tt"]
FREQUENCIES = (1e4, 1e5, 1e6, 5e6, 3e7, 2e8)
CURRENTS = {
    "out": (1.0, 0.0),
    "x": (0.0, 1.0),
    "both": (complex(0.3, -0.7), complex(-1.1, 0.4)),
}
NODAL_FIGURES = ("admittance", "inductor_figures", "bandpass", "injected")
IMPEDANCES = {"z_pf": ("p", 0), "t_pf": ("p", 1), "z_nf": ("n", 0), "t_nf": ("n", 1)}
sym = derivation.symbols
s = derivation.s


# Name the points, frequencies and injected currents
def point_cases():
    return [pytest.param(name, id=name) for name in POINTS]


def frequency_cases():
    return [pytest.param(name, frequency, id=f"{name}-{frequency:g}Hz")
            for name in POINTS for frequency in FREQUENCIES]


def current_cases():
    return [pytest.param(name, frequency, currents, id=f"{name}-{frequency:g}Hz-{currents}")
            for name in POINTS for frequency in FREQUENCIES for currents in CURRENTS]


# Give the inputs of a figure at a point
# Without gate_lines the point goes in as if the lines were AC ground.
def inputs(figure, point, frequency, gate_lines=True, currents="both"):
    result = engine.filter_inputs(point) if figure in ("bandpass", "injected") else engine.core_inputs(point)
    result["frequency"] = frequency
    if figure == "injected":
        current_out, current_x = (complex(value) for value in CURRENTS[currents])
        result.update({"i_out_re": current_out.real, "i_out_im": current_out.imag,
                       "i_x_re": current_x.real, "i_x_im": current_x.imag})
    if gate_lines:
        result.update(engine.gate_inputs(point))
    return result


# Expect evaluate.tcl to fail with a message
def refused(figure, figure_inputs, message):
    code, stdout, stderr = engine.run(figure, figure_inputs)
    print(f"evaluate.tcl {figure} exits {code}: {stderr.strip()}")
    assert code != 0, f"evaluate.tcl {figure} passed: {stdout}"
    assert message in stderr, stderr
    assert stdout == "", stdout


# Expect two expressions to be the same rational function
def same(first, second):
    return sympy.expand(sympy.numer(sympy.together(first - second))) == 0


# Take a rational function to the limit of a symbol at infinity
def at_infinity(expression, symbol):
    numerator, denominator = sympy.fraction(sympy.cancel(expression))
    top = sympy.Poly(numerator, symbol)
    bottom = sympy.Poly(denominator, symbol)
    if top.degree() > bottom.degree():
        raise ValueError(f"the expression grows without bound in {symbol}")
    if top.degree() < bottom.degree():
        return sympy.Integer(0)
    return sympy.cancel(top.LC() / bottom.LC())


# Check the points

@pytest.mark.parametrize("first, second", [
    ("gm1", "gm2"), ("gm_pd", "gm_md2"), ("c_pd", "c_nb"), ("g_p", "g_n"), ("c_pf", "c_nf"),
])
def test_points_cover_both_orders(first, second):
    # Expect each pair of the p and n lines unequal both ways, so a swap shows
    ratios = {name: point[first] / point[second] for name, point in POINTS.items()}
    print(f"{first}/{second}: {ratios}")
    assert any(ratio < 1.0 for ratio in ratios.values())
    assert any(ratio > 1.0 for ratio in ratios.values())


def test_points_have_large_gate_capacitances():
    points = POINTS.values()
    assert all(point["cgd_mb1"] > 0.0 and point["cgd_mb2"] > 0.0 for point in points)
    assert any(point["c_pf"] >= 1e-11 for point in points)
    assert any(point["c_nf"] >= 1e-11 for point in points)
    assert any(point["cgd_mb1"] >= 1e-13 and point["cgd_mb2"] >= 1e-13 for point in points)


@pytest.mark.parametrize("name", point_cases())
def test_gate_lines_move_the_admittance(name):
    # Expect every point to move Y by far more than the tolerance
    point = POINTS[name]
    with_lines = derivation.core_admittance(gate_lines=True)
    without = derivation.core_admittance()
    changes = [abs(derivation.evaluate(with_lines, point, frequency) / derivation.evaluate(without, point, frequency) - 1)
               for frequency in FREQUENCIES]
    print(f"{name}: relative change of Y {', '.join(f'{change:.3g}' for change in changes)}")
    assert max(changes) > 1e4 * engine.TOLERANCE


# Check the derived forms against the core without the lines

def test_kcl_at_six_nodes():
    circuit = derivation.Circuit()
    derivation.add_core(circuit, "ind")
    derivation.add_gate_lines(circuit, "ind")
    assert sorted(circuit.leaving) == ["ind", "nbias", "nbias_f", "pbias", "pbias_f", "x"]


def test_admittance_without_cgd_is_the_core():
    zero = derivation.core_admittance(zero=("cgd_mb1", "cgd_mb2"), gate_lines=True)
    assert same(zero, derivation.core_admittance()), zero


def test_bandpass_without_cgd_is_the_core():
    zero = derivation.bandpass(gate_lines=True).subs({sym["cgd_mb1"]: 0, sym["cgd_mb2"]: 0})
    assert same(zero, derivation.bandpass())


def test_injected_without_cgd_is_the_core():
    zero = derivation.injected(gate_lines=True).subs({sym["cgd_mb1"]: 0, sym["cgd_mb2"]: 0})
    assert same(zero, derivation.injected())


def test_admittance_at_dc_is_the_core():
    # Expect the Cgd to carry nothing at DC, so the lines stay still
    y = derivation.core_admittance(gate_lines=True)
    assert same(y.subs(s, 0), derivation.core_admittance().subs(s, 0))


def test_admittance_with_stiff_lines_is_the_core():
    # Expect lines held hard by their diodes and resistors to leave each Cgd
    # at ground alone
    held = derivation.core_admittance(gate_lines=True)
    for name in ("gm_pd", "g_p", "gm_md2", "g_n"):
        held = at_infinity(held, sym[name])
    assert same(held, derivation.core_admittance()), held


def test_admittance_with_large_filter_capacitances_is_the_core():
    y = derivation.core_admittance(gate_lines=True)
    held = at_infinity(at_infinity(y, sym["c_pf"]), sym["c_nf"])
    assert same(held, derivation.core_admittance()), held


def test_lines_carry_nothing_from_ind_into_x():
    _, y_xi, _, _ = derivation.bias_lines()
    assert y_xi == 0, y_xi


@pytest.mark.parametrize("line", derivation.LINES)
def test_line_impedance_forms(line):
    # Expect z = (gm + g + s*C_diode)/D and t = g/D with the same D
    z, t = derivation.line_impedances(line)
    gm, c_diode, g, c_filtered = (sym[name] for name in derivation.LINES[line][2:])
    determinant = (gm + g + s * c_diode) * (g + s * c_filtered) - g * g
    print(f"line {line}: z = {z}, t = {t}")
    assert same(z, (gm + g + s * c_diode) / determinant), z
    assert same(t, g / determinant), t


def test_injected_at_out_form():
    # Expect the impedance at out, RF and the capacitors beside the core
    g = 1 / sym["rf"]
    expected = 1 / (g + s * (sym["cf"] + sym["c_load"]) + derivation.core_admittance(gate_lines=True))
    at_out = derivation.injected(gate_lines=True).subs({derivation.i_out: 1, derivation.i_x: 0})
    assert same(at_out, expected)


# Compare the Tcl equations with the derivation

@pytest.mark.parametrize("name, frequency", frequency_cases())
def test_admittance(name, frequency):
    point = POINTS[name]
    figures = engine.tcl("admittance", inputs("admittance", point, frequency))
    derived = derivation.evaluate(derivation.core_admittance(gate_lines=True), point, frequency)
    engine.check("admittance", engine.complex_figure(figures, "admittance"), derived)


@pytest.mark.parametrize("name, frequency", frequency_cases())
def test_gate_line_part_of_admittance(name, frequency):
    # Compare only what the lines add, so that a small term is held too
    point = POINTS[name]
    with_lines = engine.tcl("admittance", inputs("admittance", point, frequency))
    without = engine.tcl("admittance", inputs("admittance", point, frequency, gate_lines=False))
    part = engine.complex_figure(with_lines, "admittance") - engine.complex_figure(without, "admittance")
    derived = derivation.evaluate(derivation.core_admittance(gate_lines=True) - derivation.core_admittance(),
                                  point, frequency)
    engine.check("gate-line part of admittance", part, derived)


@pytest.mark.parametrize("name, frequency", frequency_cases())
def test_inductor_figures(name, frequency):
    point = POINTS[name]
    figure_inputs = inputs("inductor_figures", point, frequency)
    z = 1 / derivation.evaluate(derivation.core_admittance(gate_lines=True), point, frequency)
    omega = math.tau * frequency

    # Expect a refusal where the derived core is not inductive
    if z.real <= 0.0 or z.imag <= 0.0:
        code, _, stderr = engine.run("inductor_figures", figure_inputs)
        print(f"{name} at {frequency:g} Hz: Z = {z:.6g}, evaluate.tcl exits {code}: {stderr.strip()}")
        assert code != 0 and "not inductive" in stderr, stderr
        return

    figures = engine.tcl("inductor_figures", figure_inputs)
    engine.check("inductor_figures l_h", figures["l_h"], z.imag / omega)
    engine.check("inductor_figures q", figures["q"], z.imag / z.real)
    engine.check("inductor_figures z", engine.complex_figure(figures, "z"), z)


@pytest.mark.parametrize("name, frequency", frequency_cases())
def test_bandpass(name, frequency):
    point = POINTS[name]
    figures = engine.tcl("bandpass", inputs("bandpass", point, frequency))
    derived = derivation.evaluate(derivation.bandpass(gate_lines=True), point, frequency)
    engine.check("bandpass", engine.complex_figure(figures, "bandpass"), derived)


@pytest.mark.parametrize("name, frequency, currents", current_cases())
def test_injected(name, frequency, currents):
    point = POINTS[name]
    current_out, current_x = (complex(value) for value in CURRENTS[currents])
    figures = engine.tcl("injected", inputs("injected", point, frequency, currents=currents))
    derived = derivation.evaluate(derivation.injected(gate_lines=True), point, frequency,
                                  {derivation.i_out: current_out, derivation.i_x: current_x})
    engine.check("injected", engine.complex_figure(figures, "injected"), derived)


# Compare the gate-line terms of the nodal matrix with the derivation

@pytest.mark.parametrize("name, frequency", frequency_cases())
def test_bias_lines(name, frequency):
    point = POINTS[name]
    figures = engine.tcl("bias_lines", {**engine.gate_inputs(point), "frequency": frequency})
    for figure, derived in zip(("y_xx", "y_xi", "y_ii", "y_ix"), derivation.bias_lines()):
        value = engine.complex_figure(figures, figure)
        if derived == 0:
            print(f"bias_lines {figure}: {value} against 0")
            assert value == 0, f"bias_lines {figure} is {value!r}, not 0"
            continue
        engine.check(f"bias_lines {figure}", value, derivation.evaluate(derived, point, frequency))


# Compare the line impedances with the derivation

@pytest.mark.parametrize("name, frequency", frequency_cases())
def test_line_impedances(name, frequency):
    point = POINTS[name]
    figures = engine.tcl("line_impedances", {**engine.line_inputs(point), "frequency": frequency})
    for figure, (line, part) in IMPEDANCES.items():
        derived = derivation.evaluate(derivation.line_impedances(line)[part], point, frequency)
        engine.check(f"line_impedances {figure}", engine.complex_figure(figures, figure), derived)


@pytest.mark.parametrize("name, frequency", frequency_cases())
def test_line_impedances_differ(name, frequency):
    # Expect every pair to differ far beyond the tolerance, so that a swap
    # of z and t or of the p and n lines fails test_line_impedances
    point = POINTS[name]
    values = {figure: derivation.evaluate(derivation.line_impedances(line)[part], point, frequency)
              for figure, (line, part) in IMPEDANCES.items()}
    print(f"{name} at {frequency:g} Hz: {values}")
    for first in values:
        for second in values:
            if first < second:
                gap = abs(values[first] - values[second]) / max(abs(values[first]), abs(values[second]))
                assert gap > 1e3 * engine.TOLERANCE, (first, second, gap)


@pytest.mark.parametrize("missing", derivation.LINE_NAMES)
def test_line_impedances_less_one_key(missing):
    figure_inputs = {key: value for key, value in engine.line_inputs(POINT).items() if key != missing}
    code, stdout, stderr = engine.run("line_impedances", {**figure_inputs, "frequency": 1e6})
    print(f"evaluate.tcl line_impedances exits {code}: {stderr.strip()}")
    assert code != 0 and stdout == "" and f'"{missing}"' in stderr, stderr


@pytest.mark.parametrize("value", ["3.874e-07S", "", "g_n", "-3.874e-07", "NaN"])
def test_garbled_line_key(value):
    refused("line_impedances", {**engine.line_inputs(POINT), "frequency": 1e6, "g_n": value}, "g_n is ")


# Hold the lines without Cgd to the core without lines

@pytest.mark.parametrize("figure", NODAL_FIGURES)
@pytest.mark.parametrize("name, frequency", frequency_cases())
def test_zero_cgd_matches_no_gate_lines(figure, name, frequency):
    point = {**POINTS[name], "cgd_mb1": 0.0, "cgd_mb2": 0.0}
    with_lines = engine.run(figure, inputs(figure, point, frequency))
    without = engine.run(figure, inputs(figure, point, frequency, gate_lines=False))
    print(f"{figure} at {name}, {frequency:g} Hz: {with_lines[1].split()} against {without[1].split()}")
    assert with_lines == without


# Refuse a partial or garbled set of gate lines

@pytest.mark.parametrize("missing", derivation.GATE_NAMES)
def test_gate_lines_less_one_key(missing):
    figure_inputs = {key: value for key, value in inputs("admittance", POINT, 1e6).items() if key != missing}
    refused("admittance", figure_inputs, "give only part of the gate lines")


@pytest.mark.parametrize("figure", NODAL_FIGURES)
@pytest.mark.parametrize("key", derivation.GATE_NAMES)
def test_gate_lines_of_one_key(figure, key):
    figure_inputs = {**inputs(figure, POINT, 1e6, gate_lines=False), key: POINT[key]}
    refused(figure, figure_inputs, "give only part of the gate lines")


@pytest.mark.parametrize("value", ["1.270e-05S", "", "gm_md2", "1,3e-5", "1_0"])
def test_garbled_gate_line_key(value):
    refused("bandpass", {**inputs("bandpass", POINT, 1e6), "gm_md2": value}, "gm_md2 is '")


def test_floating_line_is_refused():
    # Expect a pbias line held by nothing to leave the matrix singular
    refused("admittance", {**inputs("admittance", POINT, 1e6), "gm_pd": "0", "c_pd": "0", "c_pf": "0"},
            "division by a complex zero")


@pytest.mark.parametrize("name", ["g_p", "g_n"])
def test_open_filter_resistor_is_refused(name):
    refused("admittance", {**inputs("admittance", POINT, 1e6), name: "0"}, f"{name} is 0, so the filter resistor would be open")


@pytest.mark.parametrize("figure", ["ideal_inductance", "series_loss", "ideal_q", "parallel_conductance"])
def test_gate_lines_not_taken(figure):
    figure_inputs = {**engine.core_inputs(POINT), "gm_pd": POINT["gm_pd"]}
    if figure == "ideal_q":
        figure_inputs["frequency"] = 1e6
    refused(figure, figure_inputs, f"{figure} takes no input gm_pd")


# Refuse gate-line values that no sizing can give
# bias_lines checks each key as the core parameters are checked, so a
# negative, hex or non-finite value fails with a message that names it.

@pytest.mark.parametrize("name, value", [
    ("gm_md2", "NaN"),
    ("gm_pd", "Inf"),
    ("cgd_mb1", "1e400"),
    ("c_nf", "-1e-15"),
    ("cgd_mb2", "-1e-18"),
    ("gm_md2", "-1.270e-05"),
    ("gm_mq", "-1.581e-05"),
    ("g_p", "0x10"),
    ("gm_mb1", "0x10"),
])
def test_gate_line_value_is_refused(name, value):
    refused("admittance", {**inputs("admittance", POINT, 1e6), name: value}, name)
