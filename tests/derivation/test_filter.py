# Derivation tests of the band-pass

import pytest
import sympy

import derivation
import engine

POINTS = engine.read_points()
FREQUENCIES = (1e5, 1e6, 5e6, 3e7)
CURRENTS = {
    "out": (1.0, 0.0),
    "x": (0.0, 1.0),
    "both": (complex(0.3, -0.7), complex(-1.1, 0.4)),
}
sym = derivation.symbols
s = derivation.s


# Name the points, frequencies and injected currents
def frequency_cases():
    return [pytest.param(name, frequency, id=f"{name}-{frequency:g}Hz")
            for name in POINTS for frequency in FREQUENCIES]


def current_cases():
    return [pytest.param(name, frequency, currents, id=f"{name}-{frequency:g}Hz-{currents}")
            for name in POINTS for frequency in FREQUENCIES for currents in CURRENTS]


# Check the derived forms against the filter formula

def test_bandpass_form():
    g = 1 / sym["rf"]
    expected = g / (g + s * (sym["cf"] + sym["c_load"]) + derivation.core_admittance())
    assert sympy.simplify(derivation.bandpass() - expected) == 0


def test_injected_at_out_form():
    # Expect the impedance at out, RF and the capacitors beside the core
    g = 1 / sym["rf"]
    expected = 1 / (g + s * (sym["cf"] + sym["c_load"]) + derivation.core_admittance())
    at_out = derivation.injected().subs({derivation.i_out: 1, derivation.i_x: 0})
    assert sympy.simplify(at_out - expected) == 0


# Compare the Tcl equations with the derivation

@pytest.mark.parametrize("name, frequency", frequency_cases())
def test_bandpass(name, frequency):
    point = POINTS[name]
    figures = engine.tcl("bandpass", {**engine.filter_inputs(point), "frequency": frequency})
    derived = derivation.evaluate(derivation.bandpass(), point, frequency)
    engine.check("bandpass", engine.complex_figure(figures, "bandpass"), derived)


@pytest.mark.parametrize("name, frequency, currents", current_cases())
def test_injected(name, frequency, currents):
    point = POINTS[name]
    current_out, current_x = (complex(value) for value in CURRENTS[currents])
    inputs = {
        **engine.filter_inputs(point), "frequency": frequency,
        "i_out_re": current_out.real, "i_out_im": current_out.imag,
        "i_x_re": current_x.real, "i_x_im": current_x.imag,
    }
    figures = engine.tcl("injected", inputs)
    derived = derivation.evaluate(derivation.injected(), point, frequency,
                                  {derivation.i_out: current_out, derivation.i_x: current_x})
    engine.check("injected", engine.complex_figure(figures, "injected"), derived)
