# Refusal tests of the derivation harness

import math
import subprocess
import sys

import pytest

import derivation
import engine

CASES = engine.ROOT / "tests" / "cases" / "derivation"
POINT = engine.read_points()["hand_tt"]
CORE = engine.core_inputs(POINT)
FILTER = engine.filter_inputs(POINT)
CURRENTS = {"i_out_re": 1.0, "i_out_im": 0.0, "i_x_re": 0.0, "i_x_im": 0.0}


# Expect evaluate.tcl to fail with a message
def refused(figure, inputs, message):
    code, stdout, stderr = engine.run(figure, inputs)
    print(f"evaluate.tcl {figure} exits {code}: {stderr.strip()}")
    assert code != 0, f"evaluate.tcl {figure} passed: {stdout}"
    assert message in stderr, stderr
    assert stdout == "", stdout


# Check that the points cover both orders of gm1 and gm2

def test_points_cover_both_orders():
    ratios = {name: point["gm1"] / point["gm2"] for name, point in engine.read_points().items()}
    print(ratios)
    assert any(ratio < 1.0 for ratio in ratios.values())
    assert any(ratio > 1.0 for ratio in ratios.values())
    assert any(0.35 <= ratio <= 0.45 for ratio in ratios.values())


# Refuse a missing or garbled core parameter

@pytest.mark.parametrize("name", derivation.CORE_NAMES)
def test_missing_core_parameter(name):
    inputs = {key: value for key, value in FILTER.items() if key != name}
    refused("bandpass", {**inputs, "frequency": 1e6}, f"have no {name}")


@pytest.mark.parametrize("value", ["5.57e-05x", "", "gm1", "1,5e-5", "1_0"])
def test_garbled_core_parameter(value):
    refused("series_loss", {**CORE, "gm1": value}, "not a number")


def test_garbled_parameter_in_admittance():
    refused("admittance", {**CORE, "c_xi": "1.8e-13F", "frequency": 1e6}, "c_xi is '1.8e-13F'")


# Refuse a missing, garbled or out-of-range input of the script

@pytest.mark.parametrize("figure, inputs, missing", [
    ("admittance", CORE, "frequency"),
    ("ideal_q", CORE, "frequency"),
    ("bandpass", {**FILTER, "frequency": 1e6, "rf": None}, "rf"),
    ("injected", {**FILTER, "frequency": 1e6, **CURRENTS, "i_x_im": None}, "i_x_im"),
], ids=["admittance", "ideal_q", "bandpass", "injected"])
def test_missing_input(figure, inputs, missing):
    inputs = {key: value for key, value in inputs.items() if value is not None}
    refused(figure, inputs, f"input {missing} is missing")


@pytest.mark.parametrize("value", ["1e6Hz", "0x10", "Inf", "NaN", "1e400", " 1e6", ""])
def test_garbled_frequency(value):
    refused("admittance", {**CORE, "frequency": value}, "not a finite number")


@pytest.mark.parametrize("name, value, message", [
    ("frequency", "0", "not above zero"),
    ("frequency", "-1e6", "not above zero"),
    ("rf", "0.0", "not above zero"),
    ("cf", "-1e-15", "below zero"),
    ("c_load", "-1e-15", "below zero"),
])
def test_input_out_of_range(name, value, message):
    refused("bandpass", {**FILTER, "frequency": 1e6, name: value}, message)


def test_unknown_figure():
    refused("quality", CORE, "unknown figure 'quality'")


def test_no_figure():
    code, _, stderr = engine.run("", {})
    assert code != 0 and "unknown figure" in stderr, stderr


def test_no_arguments():
    result = subprocess.run(["tclsh", str(engine.EVALUATE)], capture_output=True, text=True, check=False)
    assert result.returncode != 0 and "usage" in result.stderr, result.stderr


def test_unknown_input():
    refused("series_loss", {**CORE, "gm3": 1e-5}, "series_loss takes no input gm3")


def test_input_of_another_figure():
    refused("series_loss", {**CORE, "frequency": 1e6}, "series_loss takes no input frequency")


def test_input_given_twice():
    result = subprocess.run(
        ["tclsh", str(engine.EVALUATE), "series_loss", *(f"{k}={v!r}" for k, v in CORE.items()), "gm1=2e-5"],
        capture_output=True, text=True, check=False)
    assert result.returncode != 0 and "input gm1 is given twice" in result.stderr, result.stderr


def test_argument_without_value():
    result = subprocess.run(["tclsh", str(engine.EVALUATE), "series_loss", "gm1"],
                            capture_output=True, text=True, check=False)
    assert result.returncode != 0 and "is not NAME=VALUE" in result.stderr, result.stderr


# List the parameters that the equations take but should refuse
# Refuse values that no sizing can mean

def test_infinite_gm1_is_refused():
    refused("ideal_inductance", {**CORE, "gm1": "Inf"}, "gm1")


def test_zero_gm1_is_refused():
    refused("ideal_inductance", {**CORE, "gm1": "0"}, "gm1")


def test_negative_gm1_is_refused():
    refused("ideal_inductance", {**CORE, "gm1": "-5.57e-05"}, "gm1")


# Refuse a garbled output of the script

@pytest.mark.parametrize("text", [
    "", "q = 1.0\nq = 2.0\n", "q=1.0\n", "q = abc\n", "q = Inf\n", "q = NaN\n", "q = 1.0 2.0\n",
], ids=["empty", "twice", "no-spaces", "word", "inf", "nan", "two-values"])
def test_garbled_output(text):
    with pytest.raises(ValueError) as failure:
        engine.parse_figures(text)
    print(failure.value)


def test_plain_output():
    assert engine.parse_figures("l_h = 3.1e-04\nq = 2.49\n") == {"l_h": 3.1e-04, "q": 2.49}


# Hold the tolerance at its limit

def test_error_just_inside_tolerance():
    engine.check("figure", 1.0 + 0.9e-9, 1.0)


def test_error_just_past_tolerance():
    with pytest.raises(AssertionError, match="differs from the derivation"):
        engine.check("figure", 1.0 + 1.1e-9, 1.0)


def test_complex_error_just_past_tolerance():
    with pytest.raises(AssertionError, match="differs from the derivation"):
        engine.check("figure", complex(3.0, 4.0 + 5.5e-9), complex(3.0, 4.0))


def test_non_finite_engine_value():
    with pytest.raises(AssertionError, match="differs from the derivation"):
        engine.check("figure", math.nan, 1.0)


# Refuse a garbled points file

@pytest.mark.parametrize("name, message", [
    ("points_garbled", "gm1 is '5.57e-05x', not a number"),
    ("points_short", "13 fields, not 14"),
    ("points_header", "the header is not"),
    ("points_empty", "holds no point"),
    ("points_twice", "point target appears twice"),
    ("points_negative", "c_xi is -2.0e-13"),
])
def test_garbled_points(name, message):
    with pytest.raises(ValueError, match=message):
        engine.read_points(CASES / f"{name}.tsv")


def test_missing_points_file():
    with pytest.raises(FileNotFoundError):
        engine.read_points(CASES / "points_absent.tsv")


@pytest.mark.parametrize("name, message", [
    ("gate_lines_garbled", "gm_md2 is '1.270e-05S', not a number"),
    ("gate_lines_short", "26 fields, not 27"),
    ("gate_lines_header", "the header is not"),
    ("gate_lines_cgd", "c_pf is 2.4e-13, below the cgd_mb1 of 2.5e-13"),
    ("points", "the header is not"),
])
def test_garbled_gate_points(name, message):
    with pytest.raises(ValueError, match=message) as failure:
        engine.read_gate_points(CASES / f"{name}.tsv")
    print(failure.value)


def test_missing_gate_points_file():
    with pytest.raises(FileNotFoundError):
        engine.read_gate_points(CASES / "gate_lines_absent.tsv")


# Check the package check

def check_packages(path):
    return subprocess.run([sys.executable, str(engine.HERE / "check_packages.py"), str(path)],
                          capture_output=True, text=True, check=False)


def test_package_check_passes_the_pins():
    result = check_packages(engine.HERE / "requirements.txt")
    assert result.returncode == 0, result.stderr
    assert "check_packages: sympy 1.14.0" in result.stdout


@pytest.mark.parametrize("name, message", [
    ("requirements_missing", "duiren-no-such-package==1.0 is not installed"),
    ("requirements_version", "sympy==1.0 is installed as"),
    ("requirements_garbled", "is not NAME==VERSION"),
    ("requirements_empty", "pins no package"),
    ("requirements_absent", "No such file"),
])
def test_package_check_refuses(name, message):
    result = check_packages(CASES / f"{name}.txt")
    print(result.stderr.strip())
    assert result.returncode != 0
    assert message in result.stderr, result.stderr


# Fail make derivation without the venv

def test_make_without_venv():
    result = subprocess.run(["make", "--no-print-directory", "-C", str(engine.ROOT), "derivation",
                             "VENV=build/tests/derivation/absent_venv"],
                            capture_output=True, text=True, stdin=subprocess.DEVNULL, check=False)
    print(result.stderr.strip())
    assert result.returncode != 0
    assert "no Python" in result.stderr, result.stderr
