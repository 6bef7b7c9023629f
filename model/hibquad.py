"""The hibquad filter as two current-mode integrators in a loop.

Every quantity is differential: a node voltage v is v(p) - v(n), and a current is
the p-side current less the n-side one.

One integrator, at its own node A:

    Y(s)   = g + s*C                       node-A admittance (g signed: the loss)
    G_a(s) = gm_a * (1 - s/z_a) / (1 + s/p_a)    tap a, short-circuit current per volt
    G_b(s) = gm_b * (1 - s/z_b) / (1 + s/p_b)    tap b, the same with weight gm_b/gm_a

p is the pole of the tap's cascode source node (node B), z a zero from the gate-drain
feedthrough of the tap device. A tap sinks current, so an uncrossed landing subtracts.

The loop. Integrator 1 sums the input, its own tap b and tap a of integrator 2;
integrator 2 integrates tap a of integrator 1, crossed, and its tap b is the output:

    (Y1 + G_b1)*v1 + G_a2*v2 = i_1          (node A1)
    Y2*v2 - G_a1*v1          = i_2          (node A2)
    i_out = G_b2*v2 + i_o

so, with D = (Y1 + G_b1)*Y2 + G_a1*G_a2,

    H(s)   = i_out/i_1 = G_b2*G_a1 / D
    H_2(s) = i_out/i_2 = G_b2*(Y1 + G_b1) / D

Ideal integrators (g = 0, no poles or zeros, gm_a = gm, gm_b = 1.4 gm, equal C) give
H(s) = 1.4 wu^2 / (s^2 + 1.4 wu s + wu^2) with wu = gm/C: w0 = wu, Q = 1/1.4 = 0.714,
H(0) = 1.4. At Q = 0.714 the response is 3 dB down at x = w/w0 where
(1 - x^2)^2 + x^2/Q^2 = 2, which is x = 1.0100.

Node-A loss. With the poles and zeros left out, D is a quadratic in s:

    D = C1*C2*s^2 + ((g1 + gm_b1)*C2 + g2*C1)*s + (g1 + gm_b1)*g2 + gm_a1*gm_a2

    w0^2 = ((g1 + gm_b1)*g2 + gm_a1*gm_a2) / (C1*C2)
    Q    = sqrt(((g1 + gm_b1)*g2 + gm_a1*gm_a2) * C1*C2) / ((g1 + gm_b1)*C2 + g2*C1)
    H(0) = gm_b2*gm_a1 / ((g1 + gm_b1)*g2 + gm_a1*gm_a2)

For equal integrators with gm_b = d*gm and g = e*gm (e = 1/A0, A0 the DC gain),

    Q = sqrt(1 + d*e + e^2) / (d + 2*e)   and   H(0) = d / (1 + d*e + e^2)

so a loss of e lowers Q by (2/d^2 - 1/2)*e to first order, 0.52*e at d = 1.4, and
H(0) by the factor 1 - d*e. A negative g raises both. Excess phase from the tap poles
raises Q and the cutoff, which the quadratic leaves out and H(s) keeps.

Noise. A source that injects a current density S_1 into node A1 reaches the output as
|H|^2 S_1, one at node A2 as |H_2|^2 S_2, and one at the output pins directly. The
input-referred noise is the output noise over |H| at 100 kHz, and the dynamic range
is the full-scale rms, I_B/sqrt(2), over its rms from 10 kHz to 100 MHz.
"""

import importlib.util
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
    tap_a: Tap
    tap_b: Tap
    noise: dict = field(default_factory=dict)   # group: A^2/Hz into node A, on the noise grid

    def admittance(self, s):
        return self.g + s * self.c

    @property
    def dc_gain(self):
        return self.tap_a.gm / self.g if self.g else math.inf


@dataclass
class Filter:
    one: Integrator
    two: Integrator
    noise_frequency: np.ndarray = None
    output_noise_sources: dict = field(default_factory=dict)   # group: A^2/Hz at the pins

    # TRANSFER

    def denominator(self, s):
        one, two = self.one, self.two
        return (one.admittance(s) + one.tap_b(s)) * two.admittance(s) + one.tap_a(s) * two.tap_a(s)

    def response(self, frequency):
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        return self.two.tap_b(s) * self.one.tap_a(s) / self.denominator(s)

    def response_a2(self, frequency):
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        return self.two.tap_b(s) * (self.one.admittance(s) + self.one.tap_b(s)) / self.denominator(s)

    # QUADRATIC FIGURES

    def _quadratic(self):
        one, two = self.one, self.two
        constant = (one.g + one.tap_b.gm) * two.g + one.tap_a.gm * two.tap_a.gm
        linear = (one.g + one.tap_b.gm) * two.c + two.g * one.c
        square = one.c * two.c
        if constant <= 0 or square <= 0 or linear <= 0:
            raise ModelError("the loop has no stable second-order denominator")
        return square, linear, constant

    @property
    def w0(self):
        square, _, constant = self._quadratic()
        return math.sqrt(constant / square)

    @property
    def q(self):
        square, linear, constant = self._quadratic()
        return math.sqrt(constant * square) / linear

    @property
    def h0(self):
        _, _, constant = self._quadratic()
        return self.two.tap_b.gm * self.one.tap_a.gm / constant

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

    # NOISE

    def output_noise(self):
        """Output current density per node group: {(node, group): A^2/Hz}."""
        if self.noise_frequency is None:
            raise ModelError("the model has no noise sources")
        frequency = self.noise_frequency
        weights = {"a1": np.abs(self.response(frequency)) ** 2,
                   "a2": np.abs(self.response_a2(frequency)) ** 2,
                   "out": np.ones_like(frequency)}
        sources = {"a1": self.one.noise, "a2": self.two.noise, "out": self.output_noise_sources}
        result = {}
        for node, groups in sources.items():
            for group, density in groups.items():
                result[(node, group)] = weights[node] * density
        return result

    def input_noise_rms(self, band=NOISE_BAND):
        total = sum(self.output_noise().values())
        return math.sqrt(integrate(self.noise_frequency, total, band)) / abs(self.response(REFERENCE_FREQUENCY))

    def dynamic_range_db(self, code, band=NOISE_BAND):
        return 20 * math.log10(bias_current(code) / math.sqrt(2) / self.input_noise_rms(band))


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


def integrators(run):
    """Both integrators at one code from the node runs (blocks.read_nodes, one code).

    run["a1"]: node A1 driven by 1 A differential, A2 held: v, tap_a (into A2), tap_b
    (sunk from A1), out. run["a2"]: node A2 driven, A1 held: v, tap_a (sunk from A1),
    tap_b (the output current).
    """
    one, two = run["a1"], run["a2"]
    frequency = one["frequency"]
    if len(two["frequency"]) != len(frequency) or not np.allclose(two["frequency"], frequency, rtol=1e-6):
        raise ModelError("the node runs have different frequency grids")

    # integrator 1 at node A1
    tap_b1 = one["tap_b"] / one["v"]
    g1, c1 = fit_node(frequency, 1 / one["v"] - tap_b1)
    first = Integrator(g=g1, c=c1, tap_a=fit_tap(frequency, one["tap_a"] / one["v"]),
                       tap_b=fit_tap(frequency, tap_b1))

    # integrator 2 at node A2
    g2, c2 = fit_node(frequency, 1 / two["v"])
    second = Integrator(g=g2, c=c2, tap_a=fit_tap(frequency, two["tap_a"] / two["v"]),
                        tap_b=fit_tap(frequency, two["tap_b"] / two["v"]))
    return first, second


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
    if block in ("xbias", "xdyn"):
        return "bias"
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
    """Noise currents into A1, A2 and the output from the code-15 node runs."""
    noise = run["noise"]
    frequency = noise["a1"]["frequency"]
    for node in ("a2", "out"):
        if not np.allclose(noise[node]["frequency"], frequency, rtol=1e-6):
            raise ModelError("the noise runs have different frequency grids")

    # v per unit current at each node from the ac of the same code, on the noise grid
    def node_admittance_squared(ac):
        magnitude = np.abs(1 / ac["v"])
        return np.exp(np.interp(np.log(frequency), np.log(ac["frequency"]), np.log(magnitude ** 2)))

    model.noise_frequency = frequency
    model.one.noise = grouped_noise(noise["a1"], node_admittance_squared(run["a1"]))
    model.two.noise = grouped_noise(noise["a2"], node_admittance_squared(run["a2"]))
    model.output_noise_sources = grouped_noise(noise["out"])
    return model


def from_runs(run):
    """The filter at one code from that code's node runs, with noise where the run has it."""
    model = Filter(*integrators(run))
    if "noise" in run:
        attach_noise(model, run)
    return model
