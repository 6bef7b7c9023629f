"""hibquad and hibquad3 as current-mode integrators joined by taps.

Every quantity is differential: a node voltage v is v(p) - v(n), and a current is
the p-side current less the n-side one.

One integrator, at its own node A:

    Y(s) = g + s*C                               node-A admittance (g signed: the loss)
    G(s) = gm * (1 - s/z) / (1 + s/p)            one tap, short-circuit current per volt

p is the pole of the tap's cascode source node (node B), z a zero from the gate-drain
feedthrough of the tap device. A tap sinks current from the node it lands on, so an
uncrossed landing subtracts and a crossed one adds.

Node equations. With sigma = +1 for an uncrossed landing and -1 for a crossed one, node k
carries its own admittance and every tap that lands on it:

    Y_k*v_k + sum over taps landing on k of sigma*G_j,t*v_j = i_k
    i_out   = sum over taps landing on the output of sigma*G_j,t*v_j

so M(s)*v = i, and the output current per unit current into node k is the k-th entry
of the row out(s)*M(s)^-1. The filter is the list of integrators and of landings.

hibquad. Integrator 1 sums the input, its own tap b and tap a of integrator 2;
integrator 2 integrates tap a of integrator 1, crossed, and its tap b is the output:

    (Y1 + G_b1)*v1 + G_a2*v2 = i_1          (node A1)
    Y2*v2 - G_a1*v1          = i_2          (node A2)
    i_out = G_b2*v2

so, with D = (Y1 + G_b1)*Y2 + G_a1*G_a2,

    H(s)   = i_out/i_1 = G_b2*G_a1 / D
    H_2(s) = i_out/i_2 = G_b2*(Y1 + G_b1) / D

Ideal integrators (g = 0, no poles or zeros, gm_a = gm, gm_b = 1.4 gm, equal C) give
H(s) = 1.4 wu^2 / (s^2 + 1.4 wu s + wu^2) with wu = gm/C: w0 = wu, Q = 1/1.4 = 0.714,
H(0) = 1.4. At Q = 0.714 the response is 3 dB down at x = w/w0 where
(1 - x^2)^2 + x^2/Q^2 = 2, which is x = 1.0100.

hibquad3. A lossy section at node A0 ahead of the biquad: its tap a (f0) lands on A1
crossed, its tap b (d0) on A0, and tap a of integrator 2 is g:

    (Y0 + G_b0)*v0                   = i_0  (node A0)
    (Y1 + G_b1)*v1 - G_a0*v0 + G_a2*v2 = i_1  (node A1)
    Y2*v2 - G_a1*v1                  = i_2  (node A2)
    i_out = G_b2*v2

With ideal integrators, H(s) = f0*f*o*wu^3 / ((s + d0*wu)*(s^2 + d*wu*s + f*g*wu^2)).
At f0 = 2.6, d0 = 1.4, f = 1, d = 1.4, g = 1.8 and o = 2.0 the real pole is 1.4 wu,
w0 = 1.342 wu, Q = 0.958, H(0) = f0*o/(d0*g) = 2.06 and the cutoff 1.32 wu.

Node-A loss. With the poles and zeros left out, hibquad's D is a quadratic in s:

    D = C1*C2*s^2 + ((g1 + gm_b1)*C2 + g2*C1)*s + (g1 + gm_b1)*g2 + gm_a1*gm_a2

    w0^2 = ((g1 + gm_b1)*g2 + gm_a1*gm_a2) / (C1*C2)
    Q    = sqrt(((g1 + gm_b1)*g2 + gm_a1*gm_a2) * C1*C2) / ((g1 + gm_b1)*C2 + g2*C1)
    H(0) = gm_b2*gm_a1 / ((g1 + gm_b1)*g2 + gm_a1*gm_a2)

For equal integrators with gm_b = d*gm and g = e*gm (e = 1/A0, A0 the DC gain),

    Q = sqrt(1 + d*e + e^2) / (d + 2*e)   and   H(0) = d / (1 + d*e + e^2)

so a loss of e lowers Q by (2/d^2 - 1/2)*e to first order, 0.52*e at d = 1.4, and
H(0) by the factor 1 - d*e. A negative g raises both. Excess phase from the tap poles
raises Q and the cutoff, which the low-frequency polynomial leaves out and H(s) keeps.
With three integrators the polynomial is a cubic, and w0 and Q are those of its
quadratic factor once the real pole is divided out.

Step. Each tap with a finite pole adds one state, x' = p*(v - x), and its current is
gm*(-(p/z)*v + (1 + p/z)*x), which is G(s) exactly. A tap without a pole is gm*v less a
cross capacitance gm/z. The states are stepped exactly (the matrix exponential of one
step) from rest under a unit input current.

Noise. A source that injects a current density S_k into node k reaches the output as
|T_k|^2 S_k, T_k the output per unit current into node k, and one at the output pins
directly. The input-referred noise is the output noise over |H| at 100 kHz, and the
dynamic range is the full-scale rms, I_B/sqrt(2), over its rms from 10 kHz to 100 MHz.

Swing. A full-scale input is a differential peak of I_B, so the unit device of
integrator k carries a signal of gm_unit*|v_k|/2 per half, and its modulation index is
m_k = gm_unit*|v_k/i_in|/2 at the worst frequency.
"""

import importlib.util
import itertools
import math
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

# the benches' bias law, loaded by its path: benches/post on sys.path would hide the standard wave module
BENCHES = Path(__file__).resolve().parents[1] / "benches"
_spec = importlib.util.spec_from_file_location("bias_law", BENCHES / "post" / "bias_law.py")
bias_law = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bias_law)

BIAS_FILE = BENCHES / "bias.sp"
REFERENCE_FREQUENCY = 100e3
NOISE_BAND = (10e3, 100e6)
SEARCH_LIMIT = 10e9
SWING_BAND = (REFERENCE_FREQUENCY, 1e9)
OUTPUT = "out"


class ModelError(Exception):
    """A model that cannot be evaluated as asked."""


def bias_current(code, bias_file=BIAS_FILE):
    """I_B(code) of one unit device, by the code law of the benches."""
    return bias_law.current(bias_law.read(bias_file), code)


@dataclass
class Tap:
    gm: float                # S, at low frequency
    pole: float = math.inf   # Hz, node B
    zero: float = math.inf   # Hz, positive in the right half-plane

    def __call__(self, s):
        return self.gm * (1 - s / (2 * math.pi * self.zero)) / (1 + s / (2 * math.pi * self.pole))


@dataclass
class Integrator:
    g: float                 # S, node-A loss conductance, signed
    c: float                 # F, C_eff at node A
    taps: dict               # name: Tap
    noise: dict = field(default_factory=dict)   # group: A^2/Hz into node A, on the noise grid
    unit_gm: float = None    # S, the 5-finger unit device; tap a when not given

    def admittance(self, s):
        return self.g + s * self.c

    @property
    def unit(self):
        return self.taps["a"].gm if self.unit_gm is None else self.unit_gm

    @property
    def dc_gain(self):
        return self.unit / self.g if self.g else math.inf


@dataclass(frozen=True)
class Landing:
    source: str              # the integrator, named by its node
    tap: str
    node: str                # the node it lands on, or OUTPUT
    crossed: bool

    @property
    def sign(self):
        return -1 if self.crossed else 1


@dataclass(frozen=True)
class Topology:
    nodes: tuple             # one integrator a node, in order
    input: str
    landings: tuple


HIBQUAD = Topology(
    nodes=("a1", "a2"), input="a1",
    landings=(Landing("a1", "b", "a1", crossed=False),      # damping
              Landing("a2", "a", "a1", crossed=False),      # loop feedback
              Landing("a1", "a", "a2", crossed=True),       # forward
              Landing("a2", "b", OUTPUT, crossed=False)))

HIBQUAD3 = Topology(
    nodes=("a0", "a1", "a2"), input="a0",
    landings=(Landing("a0", "b", "a0", crossed=False),      # d0, the section's damping
              Landing("a0", "a", "a1", crossed=True),       # f0
              Landing("a1", "b", "a1", crossed=False),      # d
              Landing("a2", "a", "a1", crossed=False),      # g
              Landing("a1", "a", "a2", crossed=True),       # f
              Landing("a2", "b", OUTPUT, crossed=False)))   # o


def _determinant(matrix):
    """Determinant of a square matrix of polynomials (numpy coefficient arrays, lowest first)."""
    size = len(matrix)
    total = np.zeros(1)
    for permutation in itertools.permutations(range(size)):
        inversions = sum(1 for i, j in itertools.combinations(range(size), 2) if permutation[i] > permutation[j])
        term = np.ones(1)
        for row, column in enumerate(permutation):
            term = np.polynomial.polynomial.polymul(term, matrix[row][column])
        total = np.polynomial.polynomial.polyadd(total, term if inversions % 2 == 0 else -term)
    return total


def _exponential(matrix):
    """exp(matrix) by scaling, a Taylor series and squaring."""
    norm = np.linalg.norm(matrix, 1)
    squarings = max(0, int(math.ceil(math.log2(norm / 0.25)))) if norm > 0.25 else 0
    scaled = matrix / 2**squarings
    result = np.eye(len(matrix))
    term = np.eye(len(matrix))
    for order in range(1, 20):
        term = term @ scaled / order
        result = result + term
    for _ in range(squarings):
        result = result @ result
    return result


@dataclass
class Filter:
    topology: Topology
    integrators: dict        # node: Integrator
    noise_frequency: np.ndarray = None
    output_noise_sources: dict = field(default_factory=dict)   # group: A^2/Hz at the pins

    def __post_init__(self):
        nodes = self.topology.nodes
        if tuple(self.integrators) != tuple(nodes):
            raise ModelError(f"integrators {', '.join(self.integrators)} are not the nodes {', '.join(nodes)}")
        if self.topology.input not in nodes:
            raise ModelError(f"the input lands on {self.topology.input}, which is no node")
        for landing in self.topology.landings:
            if landing.source not in nodes or landing.tap not in self.integrators[landing.source].taps:
                raise ModelError(f"no tap {landing.tap} on {landing.source}")
            if landing.node not in nodes and landing.node != OUTPUT:
                raise ModelError(f"tap {landing.tap} of {landing.source} lands on {landing.node}, which is no node")
        if not any(landing.node == OUTPUT for landing in self.topology.landings):
            raise ModelError("no tap lands on the output")

    def _tap(self, landing):
        return self.integrators[landing.source].taps[landing.tap]

    # TRANSFER

    def _system(self, s):
        """M(s) and the output row on a grid of s, shapes (points, n, n) and (points, n)."""
        nodes = self.topology.nodes
        index = {node: k for k, node in enumerate(nodes)}
        matrix = np.zeros((len(s), len(nodes), len(nodes)), dtype=complex)
        output = np.zeros((len(s), len(nodes)), dtype=complex)
        for k, node in enumerate(nodes):
            matrix[:, k, k] = self.integrators[node].admittance(s)
        for landing in self.topology.landings:
            current = landing.sign * self._tap(landing)(s)
            if landing.node == OUTPUT:
                output[:, index[landing.source]] += current
            else:
                matrix[:, index[landing.node], index[landing.source]] += current
        return matrix, output

    def transfers(self, frequency):
        """Output current per unit current into each node, shape (points, nodes)."""
        s = 2j * math.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
        matrix, output = self._system(s)
        return np.linalg.solve(np.transpose(matrix, (0, 2, 1)), output[:, :, None])[:, :, 0]

    def node_transfer(self, frequency, node):
        return self.transfers(frequency)[:, self.topology.nodes.index(node)]

    def response(self, frequency):
        single = np.ndim(frequency) == 0
        result = self.node_transfer(frequency, self.topology.input)
        return result[0] if single else result

    def states(self, frequency):
        """Each node's voltage per unit input current, shape (points, nodes)."""
        s = 2j * math.pi * np.atleast_1d(np.asarray(frequency, dtype=float))
        matrix, _ = self._system(s)
        drive = np.zeros((len(s), len(self.topology.nodes), 1), dtype=complex)
        drive[:, self.topology.nodes.index(self.topology.input), 0] = 1
        return np.linalg.solve(matrix, drive)[:, :, 0]

    def swings(self, band=SWING_BAND, points=801):
        """Modulation index of each integrator's unit device at full scale, worst over band."""
        frequency = np.geomspace(*band, points)
        states = np.abs(self.states(frequency))
        return {node: float(np.max(states[:, k]) * self.integrators[node].unit / 2)
                for k, node in enumerate(self.topology.nodes)}

    # LOW-FREQUENCY FIGURES

    def polynomial(self):
        """The loop's determinant with every tap at its gm, coefficients lowest first."""
        nodes = self.topology.nodes
        index = {node: k for k, node in enumerate(nodes)}
        matrix = [[np.zeros(2) for _ in nodes] for _ in nodes]
        for k, node in enumerate(nodes):
            matrix[k][k] = matrix[k][k] + [self.integrators[node].g, self.integrators[node].c]
        for landing in self.topology.landings:
            if landing.node != OUTPUT:
                matrix[index[landing.node]][index[landing.source]][0] += landing.sign * self._tap(landing).gm
        return _determinant(matrix)

    def _quadratic(self):
        """square, linear and constant of the loop's complex pair (the whole loop for two)."""
        coefficients = self.polynomial()
        if len(self.topology.nodes) == 2:
            constant, linear, square = coefficients
        else:
            roots = self.poles()
            real = roots[np.argmin(np.abs(roots.imag))]
            if abs(real.imag) > 1e-9 * abs(real):
                raise ModelError("the loop has no real pole")
            quotient, _ = np.polynomial.polynomial.polydiv(coefficients, [-real.real, 1.0])
            if len(quotient) != 3:
                raise ModelError("the loop is not of third order")
            constant, linear, square = quotient
        if constant <= 0 or square <= 0 or linear <= 0:
            raise ModelError("the loop has no stable second-order denominator")
        return square, linear, constant

    def poles(self):
        """Roots of the loop's polynomial in rad/s; every one must lie in the left half-plane."""
        coefficients = self.polynomial()
        scale = abs(coefficients[0] / coefficients[-1]) ** (1 / (len(coefficients) - 1))
        if not scale > 0:
            raise ModelError("the loop's polynomial has a root at zero")
        normalised = coefficients * scale ** np.arange(len(coefficients))
        roots = np.polynomial.polynomial.polyroots(normalised) * scale
        if np.any(roots.real >= 0):
            raise ModelError("the loop has a pole in the right half-plane or on the axis")
        return roots

    @property
    def w0(self):
        square, _, constant = self._quadratic()
        return math.sqrt(constant / square)

    @property
    def q(self):
        square, linear, constant = self._quadratic()
        return math.sqrt(constant * square) / linear

    @property
    def real_pole(self):
        """The real pole in rad/s of a loop of three, as a positive number."""
        if len(self.topology.nodes) != 3:
            raise ModelError("only a loop of three has a real pole beside its pair")
        coefficients = self.polynomial()
        square, linear, constant = self._quadratic()
        return coefficients[0] / constant

    @property
    def h0(self):
        self._quadratic()
        return float(np.real(self.response(0.0)))

    # CUTOFF

    def cutoff(self):
        """Where |H| falls 3 dB below its value at 100 kHz, in Hz."""
        target = abs(self.response(REFERENCE_FREQUENCY)) / math.sqrt(2)
        grid = np.geomspace(REFERENCE_FREQUENCY, SEARCH_LIMIT, 2001)
        below = np.nonzero(np.abs(self.response(grid)) < target)[0]
        if not below.size:
            raise ModelError(f"no -3 dB point under {SEARCH_LIMIT:g} Hz")
        low, high = grid[below[0] - 1], grid[below[0]]
        for _ in range(60):
            middle = math.sqrt(low * high)
            if abs(self.response(middle)) < target:
                high = middle
            else:
                low = middle
        return math.sqrt(low * high)

    # STEP

    def _state_space(self):
        """E*x' = A*x + B*u and y = C*x + F*x', the nodes first and then one state a tap pole."""
        nodes = self.topology.nodes
        index = {node: k for k, node in enumerate(nodes)}
        slow = [landing for landing in self.topology.landings if math.isfinite(self._tap(landing).pole)]
        size = len(nodes) + len(slow)
        e, a = np.zeros((size, size)), np.zeros((size, size))
        b, c, f = np.zeros(size), np.zeros(size), np.zeros(size)
        for k, node in enumerate(nodes):
            e[k, k] = self.integrators[node].c
            a[k, k] = -self.integrators[node].g
        for state, landing in enumerate(slow, len(nodes)):
            tap = self._tap(landing)
            pole = 2 * math.pi * tap.pole
            e[state, state] = 1
            a[state, state] = -pole
            a[state, index[landing.source]] = pole
        for landing in self.topology.landings:
            tap, source = self._tap(landing), index[landing.source]
            ratio = tap.pole / tap.zero if math.isfinite(tap.pole) else 0.0
            direct = np.zeros(size)
            derivative = np.zeros(size)
            if landing in slow:
                direct[source] = -tap.gm * ratio
                direct[len(nodes) + slow.index(landing)] = tap.gm * (1 + ratio)
            else:
                direct[source] = tap.gm
                derivative[source] = -tap.gm / (2 * math.pi * tap.zero)
            if landing.node == OUTPUT:
                c += landing.sign * direct
                f += landing.sign * derivative
            else:
                row = index[landing.node]
                a[row] -= landing.sign * direct
                e[row] += landing.sign * derivative
        b[index[self.topology.input]] = 1
        return e, a, b, c, f

    def step(self, duration=None, points=4000):
        """Output current after a unit input current step at t = 0: times and values."""
        e, a, b, c, f = self._state_space()
        a, b = np.linalg.solve(e, a), np.linalg.solve(e, b)
        c, d = c + f @ a, f @ b
        if duration is None:
            duration = 40 / min(abs(self.poles()))
        dt = duration / points
        transition = _exponential(a * dt)
        forced = np.linalg.solve(a, (transition - np.eye(len(a))) @ b)
        state = np.zeros(len(a))
        values = np.empty(points + 1)
        values[0] = 0.0
        for k in range(1, points + 1):
            state = transition @ state + forced
            values[k] = c @ state + d
        return np.arange(points + 1) * dt, values

    def overshoot_pct(self):
        """Peak of the step response over its final value, less one, in percent."""
        _, values = self.step()
        final = float(np.real(self.response(0.0)))
        if not final > 0 or abs(values[-1] / final - 1) > 1e-3:
            raise ModelError("the step response does not settle at H(0)")
        return (values.max() / final - 1) * 100

    # NOISE

    def output_noise(self):
        """Output current density per node group: {(node, group): A^2/Hz}."""
        if self.noise_frequency is None:
            raise ModelError("the model has no noise sources")
        frequency = self.noise_frequency
        transfers = np.abs(self.transfers(frequency)) ** 2
        result = {}
        for k, node in enumerate(self.topology.nodes):
            for group, density in self.integrators[node].noise.items():
                result[(node, group)] = transfers[:, k] * density
        for group, density in self.output_noise_sources.items():
            result[(OUTPUT, group)] = np.ones_like(frequency) * density
        return result

    def input_noise_rms(self, band=NOISE_BAND):
        total = sum(self.output_noise().values())
        return math.sqrt(integrate(self.noise_frequency, total, band)) / abs(self.response(REFERENCE_FREQUENCY))

    def dynamic_range_db(self, code, band=NOISE_BAND, bias=None):
        """bias: I_B at the code in A, by the benches' law when not given."""
        full_scale = bias_current(code) if bias is None else bias
        return 20 * math.log10(full_scale / math.sqrt(2) / self.input_noise_rms(band))


def integrate(frequency, density, band):
    """Integral of a density over band, as a power law between points (as ngspice does)."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    low, high = band
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise ModelError(f"the noise grid {frequency[0]:g} to {frequency[-1]:g} Hz does not cover the band")
    if np.any(density < 0) or not np.all(np.isfinite(density)):
        raise ModelError("negative or non-finite noise density")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    f, s = frequency[inside], density[inside]
    total = 0.0
    for f1, f2, s1, s2 in zip(f[:-1], f[1:], s[:-1], s[1:]):
        if s1 <= 0 or s2 <= 0:
            total += 0.5 * (s1 + s2) * (f2 - f1)
            continue
        exponent = math.log(s2 / s1) / math.log(f2 / f1)
        if abs(exponent + 1) < 1e-9:
            total += s1 * f1 * math.log(f2 / f1)
        else:
            total += s1 * f1 / (exponent + 1) * ((f2 / f1) ** (exponent + 1) - 1)
    return total


# READING THE BLOCK RUNS

LOW_FREQUENCY = 10e3          # gm, loss and tap weights
UNIT_FINGERS = 5
CAPACITANCE_BAND = (10e3, 300e6)
TAP_BAND = (10e6, 1e9)


def _at(frequency, values, where):
    index = int(np.argmin(np.abs(np.log(frequency / where))))
    if abs(math.log(frequency[index] / where)) > 0.01:
        raise ModelError(f"no point at {where:g} Hz")
    return values[index]


def _band(frequency, low, high):
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if inside.sum() < 2:
        raise ModelError(f"fewer than 2 points from {low:g} to {high:g} Hz")
    return inside


def fit_tap(frequency, transfer):
    """gm, node-B pole and zero of a tap from its short-circuit transfer.

    With r = G/gm and a = 1/w_p, b = 1/w_z, r*(1 + s*a) = 1 - s*b is linear in a and b:
    Re: -w*Im(r)*a = 1 - Re(r), Im: w*Re(r)*a + w*b = -Im(r), solved by least squares.
    """
    gm = float(np.real(_at(frequency, transfer, LOW_FREQUENCY)))
    if not gm > 0:
        raise ModelError(f"tap gm {gm:g} S is not positive")
    inside = _band(frequency, *TAP_BAND)
    w = 2 * math.pi * frequency[inside]
    r = transfer[inside] / gm
    rows = np.concatenate([np.column_stack([-w * r.imag, np.zeros_like(w)]),
                           np.column_stack([w * r.real, w])])
    rhs = np.concatenate([1 - r.real, -r.imag])
    (a, b), *_ = np.linalg.lstsq(rows, rhs, rcond=None)
    pole = 1 / (2 * math.pi * a) if a > 0 else math.inf
    zero = 1 / (2 * math.pi * b) if b != 0 else math.inf
    return Tap(gm=gm, pole=pole, zero=zero)


def fit_node(frequency, admittance):
    """Loss conductance at low frequency and C_eff by least squares of Im(Y) = w*C."""
    g = float(np.real(_at(frequency, admittance, LOW_FREQUENCY)))
    inside = _band(frequency, *CAPACITANCE_BAND)
    w = 2 * math.pi * frequency[inside]
    c = float(np.dot(w, admittance[inside].imag) / np.dot(w, w))
    if not c > 0:
        raise ModelError(f"C_eff {c:g} F is not positive")
    return g, c


def integrators(run, topology=HIBQUAD, fingers=None):
    """The filter's integrators at one code from its node runs (blocks.read_nodes, one code).

    run[node]: that node A driven by 1 A differential, every other node held: v, and for each
    tap of its integrator the tap's own sunk current, tap_<name>, wherever it lands. A tap
    that lands on its own node is taken out of the node's admittance by its landing's sign.
    fingers: tap a's fingers by node where they are not the unit's 5.
    """
    frequency = run[topology.nodes[0]]["frequency"]
    for node in topology.nodes[1:]:
        other = run[node]["frequency"]
        if len(other) != len(frequency) or not np.allclose(other, frequency, rtol=1e-6):
            raise ModelError("the node runs have different frequency grids")

    result = {}
    for node in topology.nodes:
        data = run[node]
        admittance = 1 / data["v"]
        taps = {}
        for landing in sorted((landing for landing in topology.landings if landing.source == node),
                              key=lambda landing: landing.tap):
            column = f"tap_{landing.tap}"
            if column not in data:
                raise ModelError(f"the {node} run has no {column}")
            transfer = data[column] / data["v"]
            taps[landing.tap] = fit_tap(frequency, transfer)
            if landing.node == node:
                admittance = admittance - landing.sign * transfer
        g, c = fit_node(frequency, admittance)
        count = (fingers or {}).get(node)
        unit = taps["a"].gm * UNIT_FINGERS / count if count else None
        result[node] = Integrator(g=g, c=c, taps=taps, unit_gm=unit)
    return result


# NOISE SOURCES

GROUPS = ("mirror", "array", "passive", "cmff", "bias", "source", "bench")


def device_group(name):
    """The model's group of one ngspice noise vector of a device, by instance and type."""
    path = name[len("onoise_"):].split(".")
    if len(path) == 1:
        return "source" if path[0] in ("rinp", "rinn") else "bench"
    block = path[1]
    if block.startswith("xint"):
        if path[-1].endswith("nmos"):
            return "mirror"
        if path[-1].endswith("pmos"):
            return "array"
        return "passive"
    if block.startswith("xcm"):
        return "cmff"
    if block in ("xbias", "xdyn", "xpx", "xtrim"):
        return "bias"
    # the crossbar's switches sit in int1's tap path, the idle comparator's gates on node A1
    if block in ("xbar", "xcmp"):
        return "mirror"
    raise ModelError(f"noise vector {name} belongs to no group")


def device_totals(plot):
    """The noise vectors that are a device's total, not one of its components."""
    names = set(plot)
    return [name for name in names
            if name.startswith("onoise_") and name != "onoise_spectrum"
            and name.rsplit("_", 1)[0] not in names]


def grouped_noise(plot, gain_squared=None):
    """{group: density} of one noise run, each device scaled by gain_squared if given."""
    totals = device_totals(plot)
    if not totals:
        raise ModelError("the noise run lists no device")
    groups = {group: np.zeros_like(plot["frequency"]) for group in GROUPS}
    for name in totals:
        groups[device_group(name)] += plot[name]
    added = sum(groups.values())
    spectrum = plot["onoise_spectrum"]
    if np.max(np.abs(added - spectrum) / np.maximum(spectrum, 1e-300)) > 1e-3:
        raise ModelError("the device noise does not add up to the run's total")
    if gain_squared is not None:
        groups = {group: density * gain_squared for group, density in groups.items()}
    return groups


def attach_noise(model, run):
    """Noise currents into every node A and the output from the code-15 node runs."""
    noise = run["noise"]
    nodes = model.topology.nodes
    frequency = noise[nodes[0]]["frequency"]
    for node in (*nodes[1:], OUTPUT):
        if not np.allclose(noise[node]["frequency"], frequency, rtol=1e-6):
            raise ModelError("the noise runs have different frequency grids")

    # v per unit current at each node from the ac of the same code, on the noise grid
    def node_admittance_squared(ac):
        magnitude = np.abs(1 / ac["v"])
        return np.exp(np.interp(np.log(frequency), np.log(ac["frequency"]), np.log(magnitude ** 2)))

    model.noise_frequency = frequency
    for node in nodes:
        model.integrators[node].noise = grouped_noise(noise[node], node_admittance_squared(run[node]))
    model.output_noise_sources = grouped_noise(noise[OUTPUT])
    return model


def from_runs(run, topology=HIBQUAD, fingers=None):
    """The filter at one code from that code's node runs, with noise where the run has it."""
    model = Filter(topology, integrators(run, topology, fingers))
    if "noise" in run:
        attach_noise(model, run)
    return model
