# Derivation tests of the inductor core

import math

import pytest
import sympy

import derivation
import engine

POINTS = engine.read_points()
FREQUENCIES = (1e5, 1e6, 5e6, 3e7)
sym = derivation.symbols
s = derivation.s


# Name the points and frequencies
def point_cases():
    return [pytest.param(name, id=name) for name in POINTS]


def frequency_cases():
    return [pytest.param(name, frequency, id=f"{name}-{frequency:g}Hz")
            for name in POINTS for frequency in FREQUENCIES]


# Check the derived forms against the textbook ones

def test_series_loss_form():
    # rds1 is 1/(gds1 + g_x), because MB1's conductance sits beside gds1
    rds1 = 1 / (sym["gds1"] + sym["g_x"])
    r, _ = derivation.gyrated_branch()
    assert sympy.simplify(r - 1 / (sym["gm1"] * sym["gm2"] * rds1)) == 0, r


def test_gyrated_inductance_form():
    _, l = derivation.gyrated_branch()
    assert sympy.simplify(l - sym["c_x"] / (sym["gm1"] * sym["gm2"])) == 0, l


def test_lossless_inductance_form():
    l = derivation.lossless_inductance()
    c = sym["c_x"] + sym["c_xi"]
    assert sympy.simplify(l - c / (sym["gm1"] * sym["gm2"])) == 0, l


def test_ideal_q_form():
    q = derivation.ideal_q()
    c = sym["c_x"] + sym["c_xi"]
    assert sympy.simplify(q - sym["gm1"] / (derivation.omega * c)) == 0, q


def test_parallel_conductance_form():
    g = derivation.parallel_conductance()
    assert sympy.simplify(g - (sym["gm2"] + sym["gmb2"] + sym["gds2"] + sym["g_ind"])) == 0, g


def test_admittance_of_the_bare_gyrator():
    # Drop every loss and every capacitance but c_x
    bare = derivation.core_admittance(zero=("gds1", "gmb2", "gds2", "g_x", "g_ind", "c_xi", "c_ind"))
    expected = sym["gm2"] + sym["gm1"] * sym["gm2"] / (s * sym["c_x"])
    assert sympy.simplify(bare - expected) == 0, bare


# Compare the Tcl equations with the derivation

@pytest.mark.parametrize("name, frequency", frequency_cases())
def test_admittance(name, frequency):
    point = POINTS[name]
    figures = engine.tcl("admittance", {**engine.core_inputs(point), "frequency": frequency})
    derived = derivation.evaluate(derivation.core_admittance(), point, frequency)
    engine.check("admittance", engine.complex_figure(figures, "admittance"), derived)


@pytest.mark.parametrize("name, frequency", frequency_cases())
def test_inductor_figures(name, frequency):
    point = POINTS[name]
    inputs = {**engine.core_inputs(point), "frequency": frequency}
    z = 1 / derivation.evaluate(derivation.core_admittance(), point, frequency)
    omega = math.tau * frequency

    # Expect a refusal where the derived core is not inductive
    if z.real <= 0.0 or z.imag <= 0.0:
        code, _, stderr = engine.run("inductor_figures", inputs)
        print(f"{name} at {frequency:g} Hz: Z = {z:.6g}, evaluate.tcl exits {code}: {stderr.strip()}")
        assert code != 0 and "not inductive" in stderr, stderr
        return

    figures = engine.tcl("inductor_figures", inputs)
    engine.check("inductor_figures l_h", figures["l_h"], z.imag / omega)
    engine.check("inductor_figures q", figures["q"], z.imag / z.real)
    engine.check("inductor_figures z", engine.complex_figure(figures, "z"), z)


@pytest.mark.parametrize("name", point_cases())
def test_ideal_inductance(name):
    # Give the Tcl the lossy point, which ideal_inductance must ignore
    point = POINTS[name]
    figures = engine.tcl("ideal_inductance", engine.core_inputs(point))
    derived = derivation.evaluate(derivation.lossless_inductance(), point)
    engine.check("ideal_inductance", figures["ideal_inductance"], derived.real)


@pytest.mark.parametrize("name", point_cases())
def test_series_loss(name):
    point = POINTS[name]
    figures = engine.tcl("series_loss", engine.core_inputs(point))
    r, _ = derivation.gyrated_branch()
    engine.check("series_loss", figures["series_loss"], derivation.evaluate(r, point).real)


@pytest.mark.parametrize("name, frequency", frequency_cases())
def test_ideal_q(name, frequency):
    point = POINTS[name]
    figures = engine.tcl("ideal_q", {**engine.core_inputs(point), "frequency": frequency})
    derived = derivation.evaluate(derivation.ideal_q(), point, frequency)
    engine.check("ideal_q", figures["ideal_q"], derived.real)


@pytest.mark.parametrize("name", point_cases())
def test_parallel_conductance(name):
    point = POINTS[name]
    figures = engine.tcl("parallel_conductance", engine.core_inputs(point))
    derived = derivation.evaluate(derivation.parallel_conductance(), point)
    engine.check("parallel_conductance", figures["parallel_conductance"], derived.real)
