# Nodal analysis of the small-signal circuits

import functools

import sympy

CORE_NAMES = ("gm1", "gds1", "gm2", "gmb2", "gds2", "g_x", "g_ind", "c_x", "c_xi", "c_ind")
FILTER_NAMES = ("rf", "cf", "c_load")
GATE_NAMES = ("gm_mb1", "cgd_mb1", "gm_pd", "c_pd", "g_p", "c_pf", "gm_mq",
              "gm_md2", "c_nb", "g_n", "c_nf", "gm_mb2", "cgd_mb2")

# Name the diode node, the filtered node and the parameters of each line
LINES = {
    "p": ("pbias", "pbias_f", "gm_pd", "c_pd", "g_p", "c_pf"),
    "n": ("nbias", "nbias_f", "gm_md2", "c_nb", "g_n", "c_nf"),
}
LINE_NAMES = tuple(name for line in LINES.values() for name in line[2:])

s = sympy.Symbol("s")
omega = sympy.Symbol("omega", positive=True)
v_source = sympy.Symbol("v_source")
i_out = sympy.Symbol("i_out")
i_x = sympy.Symbol("i_x")
symbols = {name: sympy.Symbol(name, positive=True) for name in CORE_NAMES + FILTER_NAMES + GATE_NAMES}


# Collect the KCL of a linear circuit
# Every node that is not fixed is an unknown, and each element adds the
# current that leaves a node through it.
class Circuit:
    def __init__(self, fixed=None):
        self.fixed = {"0": sympy.Integer(0)}
        self.fixed.update(fixed or {})
        self.leaving = {}
        self.injected = {}

    def voltage(self, node):
        if node in self.fixed:
            return self.fixed[node]
        self.leaving.setdefault(node, sympy.Integer(0))
        return sympy.Symbol(f"v_{node}")

    # Add a current that leaves node a and enters node b
    def branch(self, a, b, current):
        for node, sign in ((a, 1), (b, -1)):
            if node not in self.fixed:
                self.voltage(node)
                self.leaving[node] += sign * current

    def admittance(self, a, b, y):
        self.branch(a, b, y * (self.voltage(a) - self.voltage(b)))

    def conductance(self, a, b, g):
        self.admittance(a, b, g)

    def capacitor(self, a, b, c):
        self.admittance(a, b, s * c)

    # Add a MOSFET as gm, gmb and gds from drain to source
    def mosfet(self, drain, gate, source, body, gm, gmb, gds):
        v = self.voltage
        current = (gm * (v(gate) - v(source)) + gmb * (v(body) - v(source))
                   + gds * (v(drain) - v(source)))
        self.branch(drain, source, current)

    def inject(self, node, current):
        self.voltage(node)
        self.injected[node] = self.injected.get(node, 0) + current

    # Solve the KCL equations for the voltage of one node
    # Cramer's rule with division-free determinants is used, because
    # sympy.solve and LU leave nested fractions that take minutes to cancel
    # once the gate lines add their nodes. Only the asked node is solved,
    # because each further one costs a determinant and a cancel.
    def solve(self, node):
        nodes = sorted(self.leaving)
        if node not in nodes:
            raise ValueError(f"the circuit has no node {node}")
        unknowns = [sympy.Symbol(f"v_{name}") for name in nodes]
        equations = [sympy.expand(self.leaving[name] - self.injected.get(name, 0)) for name in nodes]
        matrix, right = sympy.linear_eq_to_matrix(equations, unknowns)
        determinant = sympy.expand(matrix.det(method="berkowitz"))
        if determinant == 0:
            raise ValueError("the nodal equations are singular, so they have no single solution")
        replaced = matrix.copy()
        replaced[:, nodes.index(node)] = right
        return sympy.cancel(replaced.det(method="berkowitz") / determinant)


# Place the inductor core on a terminal
# values replaces parameters, for example by zero for a lossless core. With
# c_xi_to_ground, c_xi runs from x to ground and no longer couples x to ind.
def add_core(circuit, terminal, values=None, c_xi_to_ground=False):
    p = dict(symbols)
    p.update(values or {})

    # Place M1 with its body at its source, so gmb1 drops out
    circuit.mosfet("x", terminal, "0", "0", p["gm1"], 0, p["gds1"])

    # Place M2 with its drain at AC ground and its body at ground
    circuit.mosfet("0", "x", terminal, "0", p["gm2"], p["gmb2"], p["gds2"])

    # Place the bias conductances and the capacitances
    circuit.conductance("x", "0", p["g_x"])
    circuit.conductance(terminal, "0", p["g_ind"])
    circuit.capacitor("x", "0", p["c_x"])
    circuit.capacitor("x", "0" if c_xi_to_ground else terminal, p["c_xi"])
    circuit.capacitor(terminal, "0", p["c_ind"])


# Place one filtered line
# The diode is gm from its node to ground, and the filter resistor joins
# the diode's node to the filtered node.
def add_line(circuit, diode, filtered, gm, c_diode, g, c_filtered):
    circuit.mosfet(diode, diode, "0", "0", gm, 0, 0)
    circuit.capacitor(diode, "0", c_diode)
    circuit.conductance(diode, filtered, g)
    circuit.capacitor(filtered, "0", c_filtered)


# Place the filtered gate lines on the core
# Stage B's diode and MD2 hold pbias and nbias, RP and RN join them to
# pbias_f and nbias_f, and MB1, MQ (pfets with their sources at vdd, AC
# ground) and MB2 are gm from drain to ground. The gds of MB1 and MB2 are
# g_x and g_ind of the core. c_x, c_ind, c_pf and c_nf hold the whole
# capacitance of their node, with each Cgd counted there as if to ground,
# as equations.tcl and the engine count it. Each Cgd is therefore placed
# from drain to gate and taken off both nodes to ground again, so that it
# adds only its coupling -s*Cgd*v(other node).
def add_gate_lines(circuit, terminal, values=None):
    p = dict(symbols)
    p.update(values or {})

    # Place the lines
    for line in LINES.values():
        add_line(circuit, line[0], line[1], *(p[name] for name in line[2:]))

    # Pull nbias with MQ
    circuit.mosfet("nbias", "pbias_f", "0", "0", p["gm_mq"], 0, 0)

    # Place the legs
    circuit.mosfet("x", "pbias_f", "0", "0", p["gm_mb1"], 0, 0)
    circuit.mosfet(terminal, "nbias_f", "0", "0", p["gm_mb2"], 0, 0)

    # Couple the drains into the filtered nodes
    for drain, gate, name in (("x", "pbias_f", "cgd_mb1"), (terminal, "nbias_f", "cgd_mb2")):
        circuit.capacitor(drain, gate, p[name])
        circuit.capacitor(drain, "0", -p[name])
        circuit.capacitor(gate, "0", -p[name])


# Derive the currents that the gate lines add at x and ind
# The lines alone are reduced to x and ind, with no current into their own
# nodes. The result is (y_xx, y_xi, y_ii, y_ix), the extra current leaving
# x and ind per volt as bias_lines gives it, with y_xi from v(ind) into x.
@functools.lru_cache(maxsize=None)
def bias_lines():
    circuit = Circuit()
    add_gate_lines(circuit, "ind")
    nodes = sorted(circuit.leaving)
    unknowns = [sympy.Symbol(f"v_{node}") for node in nodes]
    matrix, _ = sympy.linear_eq_to_matrix([sympy.expand(circuit.leaving[node]) for node in nodes], unknowns)
    outer = [nodes.index("x"), nodes.index("ind")]
    inner = [k for k in range(len(nodes)) if k not in outer]
    lines = matrix.extract(inner, inner)
    reduced = (matrix.extract(outer, outer)
               - matrix.extract(outer, inner) * lines.adjugate() * matrix.extract(inner, outer) / lines.det())
    reduced = reduced.applyfunc(sympy.cancel)
    return reduced[0, 0], reduced[0, 1], reduced[1, 1], reduced[1, 0]


# Derive the impedances of one filtered line alone
# Currents flow into the filtered node and the diode's node, and the result
# is (z, t): v(filtered) per current into the filtered node and per current
# into the diode's node.
@functools.lru_cache(maxsize=None)
def line_impedances(line):
    diode, filtered, *names = LINES[line]
    into_filtered = sympy.Symbol("i_filtered")
    into_diode = sympy.Symbol("i_diode")
    circuit = Circuit()
    add_line(circuit, diode, filtered, *(symbols[name] for name in names))
    circuit.inject(filtered, into_filtered)
    circuit.inject(diode, into_diode)
    voltage = circuit.solve(filtered)
    return (sympy.cancel(voltage.subs({into_filtered: 1, into_diode: 0})),
            sympy.cancel(voltage.subs({into_filtered: 0, into_diode: 1})))


# Derive the input admittance Y(s) of the core
# A test current flows into ind, and Y is that current over v(ind). With
# gate_lines, the mirror gate lines are on the core.
@functools.lru_cache(maxsize=None)
def core_admittance(zero=(), c_xi_to_ground=False, gate_lines=False):
    test_current = sympy.Symbol("i_test")
    circuit = Circuit()
    values = {name: 0 for name in zero}
    add_core(circuit, "ind", values, c_xi_to_ground)
    if gate_lines:
        add_gate_lines(circuit, "ind", values)
    circuit.inject("ind", test_current)
    return sympy.cancel(test_current / circuit.solve("ind"))


# Split the gyrated branch into R + s*L
# The branch is the part of Y that M1 returns through x, so it is Y less Y
# with gm1 at zero. With c_xi at zero its impedance is exactly R + s*L.
@functools.lru_cache(maxsize=None)
def gyrated_branch():
    branch = sympy.cancel(core_admittance(zero=("c_xi",)) - core_admittance(zero=("c_xi", "gm1")))
    impedance = sympy.Poly(sympy.cancel(1 / branch), s)
    if impedance.degree() != 1:
        raise ValueError(f"the gyrated branch is not R + s*L: Z = {impedance.as_expr()}")
    return impedance.coeff_monomial(1), impedance.coeff_monomial(s)


# Derive the inductance of the lossless core
# With gds1 and g_x at zero, Y has a pole at s = 0 of residue 1/L.
@functools.lru_cache(maxsize=None)
def lossless_inductance():
    y = core_admittance(zero=("gds1", "g_x"))
    return sympy.simplify(1 / sympy.limit(s * y, s, 0))


# Derive Q of the lossless core with the parallel conductance gm2 only
# c_xi is moved to ground, so that C = c_x + c_xi loads x alone.
@functools.lru_cache(maxsize=None)
def ideal_q():
    y = core_admittance(zero=("gds1", "g_x", "gmb2", "gds2", "g_ind", "c_ind"), c_xi_to_ground=True)
    z = sympy.expand_complex(1 / y.subs(s, sympy.I * omega))
    return sympy.simplify(sympy.im(z) / sympy.re(z))


# Derive the parallel conductance at ind
# It is the DC conductance at ind with M1 not sensing (gm1 at zero).
@functools.lru_cache(maxsize=None)
def parallel_conductance():
    return sympy.simplify(core_admittance(zero=("gm1",)).subs(s, 0))


# Derive the band-pass transfer v(out)/v(in)
# RF runs from in to out, CF and the load from out to ground, and the core
# sits at out.
@functools.lru_cache(maxsize=None)
def bandpass(gate_lines=False):
    circuit = Circuit({"in": v_source})
    circuit.conductance("in", "out", 1 / symbols["rf"])
    circuit.capacitor("out", "0", symbols["cf"])
    circuit.capacitor("out", "0", symbols["c_load"])
    add_core(circuit, "out")
    if gate_lines:
        add_gate_lines(circuit, "out")
    return sympy.cancel(circuit.solve("out") / v_source)


# Derive v(out) for currents injected into out and x
# The filter input is held at AC ground.
@functools.lru_cache(maxsize=None)
def injected(gate_lines=False):
    circuit = Circuit({"in": sympy.Integer(0)})
    circuit.conductance("in", "out", 1 / symbols["rf"])
    circuit.capacitor("out", "0", symbols["cf"])
    circuit.capacitor("out", "0", symbols["c_load"])
    add_core(circuit, "out")
    if gate_lines:
        add_gate_lines(circuit, "out")
    circuit.inject("out", i_out)
    circuit.inject("x", i_x)
    return circuit.solve("out")


# Evaluate an expression at a point
# Floats enter as exact rationals, and s is j*2*pi*f, so that the only
# rounding is that of the last 40 digits. xreplace is used, because subs
# takes seconds on each expression of the gate lines.
def evaluate(expression, point, frequency=None, extra=None):
    values = {symbols[name]: sympy.Rational(value) for name, value in point.items() if name in symbols}
    if frequency is not None:
        angular = 2 * sympy.pi * sympy.Rational(frequency)
        values[s] = sympy.I * angular
        values[omega] = angular
    for symbol, value in (extra or {}).items():
        value = complex(value)
        values[symbol] = sympy.Rational(value.real) + sympy.I * sympy.Rational(value.imag)
    result = sympy.N(expression.xreplace(values), 40)
    free = result.free_symbols
    if free:
        raise ValueError(f"no value for {sorted(str(symbol) for symbol in free)}")
    return complex(result)
