# Access to the Tcl equations and the test points

import math
import pathlib
import re
import shutil
import subprocess

from derivation import CORE_NAMES, FILTER_NAMES, GATE_NAMES, LINE_NAMES

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parent.parent
EVALUATE = HERE / "evaluate.tcl"
POINTS = ROOT / "tests" / "cases" / "derivation" / "points.tsv"
GATE_POINTS = ROOT / "tests" / "cases" / "derivation" / "gate_lines.tsv"
TOLERANCE = 1e-9
LINE = re.compile(r"([a-z0-9_]+) = (\S+)")


# Run evaluate.tcl
# The result is (exit code, stdout, stderr), and no exception is raised for
# a non-zero exit.
def run(figure, inputs):
    tclsh = shutil.which("tclsh")
    if tclsh is None:
        raise RuntimeError("tclsh is not on the PATH")
    arguments = [f"{name}={value!r}" if isinstance(value, float) else f"{name}={value}"
                 for name, value in inputs.items()]
    result = subprocess.run([tclsh, str(EVALUATE), figure, *arguments],
                            capture_output=True, text=True, stdin=subprocess.DEVNULL, check=False)
    return result.returncode, result.stdout, result.stderr


# Read the figures that evaluate.tcl prints
# Every line must be NAME = VALUE with a finite value, and a name may appear
# only once.
def parse_figures(text):
    figures = {}
    lines = text.splitlines()
    if not lines:
        raise ValueError("evaluate.tcl printed nothing")
    for line in lines:
        match = LINE.fullmatch(line)
        if not match:
            raise ValueError(f"evaluate.tcl printed a line that is not NAME = VALUE: {line!r}")
        name, text_value = match.groups()
        try:
            value = float(text_value)
        except ValueError:
            raise ValueError(f"evaluate.tcl printed {name} as {text_value!r}, not a number") from None
        if not math.isfinite(value):
            raise ValueError(f"evaluate.tcl printed {name} as {text_value}, not a finite number")
        if name in figures:
            raise ValueError(f"evaluate.tcl printed {name} twice")
        figures[name] = value
    return figures


# Evaluate one figure with the Tcl equations
def tcl(figure, inputs):
    code, stdout, stderr = run(figure, inputs)
    if code != 0:
        raise RuntimeError(f"evaluate.tcl {figure} exited with {code}: {stderr.strip()}")
    return parse_figures(stdout)


# Give a complex figure from its _re and _im lines
def complex_figure(figures, name):
    return complex(figures[f"{name}_re"], figures[f"{name}_im"])


# Compare a Tcl figure with the derivation
# The error is taken against the magnitude, so a complex figure is held to
# the tolerance as a whole.
def check(name, engine, derived):
    error = abs(engine - derived)
    scale = abs(derived)
    if scale == 0.0 or not math.isfinite(error) or error > TOLERANCE * scale:
        raise AssertionError(
            f"{name} from equations.tcl differs from the derivation: "
            f"{engine!r} against {derived!r} (relative error {error / scale if scale else math.inf:.3g})")
    print(f"{name}: {engine:.12g} against {derived:.12g}, relative error {error / scale:.2g}")


# Read the test points
# The file is tab-separated, with a header of the names and one row a point.
# A missing or garbled field fails the whole file.
def read_points(path=POINTS, names=CORE_NAMES + FILTER_NAMES):
    columns = ("name",) + tuple(names)
    points = {}
    header = None
    with open(path, encoding="utf-8") as handle:
        for number, line in enumerate(handle, 1):
            line = line.rstrip("\n")
            if not line.strip() or line.startswith("#"):
                continue
            fields = line.split("\t")
            if header is None:
                if tuple(fields) != columns:
                    raise ValueError(f"{path.name} line {number}: the header is not {' '.join(columns)}")
                header = fields
                continue
            if len(fields) != len(columns):
                raise ValueError(f"{path.name} line {number}: {len(fields)} fields, not {len(columns)}")
            name = fields[0]
            if name in points:
                raise ValueError(f"{path.name} line {number}: point {name} appears twice")
            point = {}
            for column, field in zip(columns[1:], fields[1:]):
                try:
                    value = float(field)
                except ValueError:
                    raise ValueError(f"{path.name} line {number}: {column} is {field!r}, not a number") from None
                if not math.isfinite(value) or value < 0.0:
                    raise ValueError(f"{path.name} line {number}: {column} is {field}, not a finite number of at least zero")
                point[column] = value
            points[name] = point
    if header is None or not points:
        raise ValueError(f"{path.name} holds no point")
    return points


# Read the test points of the gate lines
# The columns of the gate lines follow those of the core and the filter.
# c_x and c_pf hold cgd_mb1, and c_ind and c_nf hold cgd_mb2, so a point
# with one of them below its Cgd is garbled.
def read_gate_points(path=GATE_POINTS):
    points = read_points(path, CORE_NAMES + FILTER_NAMES + GATE_NAMES)
    holds = (("c_x", "cgd_mb1"), ("c_pf", "cgd_mb1"), ("c_ind", "cgd_mb2"), ("c_nf", "cgd_mb2"))
    for name, point in points.items():
        for total, part in holds:
            if point[total] < point[part]:
                raise ValueError(f"{path.name} point {name}: {total} is {point[total]!r}, "
                                 f"below the {part} of {point[part]!r} that it holds")
    return points


# Split a point into the inputs of the core, the filter and the gate lines
def core_inputs(point):
    return {name: point[name] for name in CORE_NAMES}


def filter_inputs(point):
    return {name: point[name] for name in CORE_NAMES + FILTER_NAMES}


def gate_inputs(point):
    return {name: point[name] for name in GATE_NAMES}


def line_inputs(point):
    return {name: point[name] for name in LINE_NAMES}
