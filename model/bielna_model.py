# =============================================================================
# bielna_model.py  noise and linearity model of the amplifier
# =============================================================================
"""Noisy two-ports in chain form, after scikit-rf.

Each block is a two-port with its ABCD matrix A and its chain-form noise
correlation matrix C, the noise of a voltage source v and a current source i
at its input:

    C = [[<v v*>, <v i*>], [<i v*>, <i i*>]]        (4 k T per hertz)

A cascade is C = A1 C2 A1^H + C1, its noise factor from a source Zs

    F = Fmin + Rn / Gs |Ys - Yopt|^2,    Ys = 1 / Zs,    T0 = 290 K

and a passive block at temperature T has C = 4 k T [0 A12; 1 A22] Re(Y) [...]^H.
The input devices meet IIP3 where their third-order current equals the
linear one, A^2 = 4/3 |g1 / g3| in volts of their control u = v_G - n v_S."""

import functools
import itertools
import math
from dataclasses import dataclass

import numpy as np
import skrf as rf

BOLTZMANN = rf.constants.K_BOLTZMANN
T0 = rf.constants.T0
Z0 = 50.0


class ModelError(ValueError):
    pass


# =============================================================================
# Four noise parameters
# =============================================================================

@dataclass(frozen=True)
class NoiseParameters:
    fmin: float
    rn: float
    yopt: complex

    def factor(self, ys):
        """F = Fmin + Rn / Gs |Ys - Yopt|^2"""
        ys = np.asarray(ys, dtype=complex)
        return self.fmin + self.rn / ys.real * np.abs(ys - self.yopt) ** 2

    @property
    def nfmin_db(self):
        return 10.0 * math.log10(self.fmin)


@dataclass(frozen=True)
class Fit:
    parameters: NoiseParameters
    residual: float


def noise_factor(output_noise, gain, source_ohm, reference_k=T0):
    """F = 1 + N_out / (|H|^2 4 k T0 Rs) for a noiseless source resistor.

    output_noise is the two-port's own output noise density in V^2/Hz, gain
    the complex gain from the source EMF and source_ohm Re(Zs)."""
    if source_ohm <= 0:
        raise ModelError(f"source resistance {source_ohm} ohm is not positive")
    if abs(gain) == 0:
        raise ModelError("no gain from the source")
    if output_noise < 0:
        raise ModelError(f"negative noise density {output_noise}")
    return 1.0 + output_noise / (abs(gain) ** 2 * 4.0 * BOLTZMANN * reference_k * source_ohm)


def fit_noise_parameters(admittances, factors):
    """Least-squares fit of F(Ys) at four or more source admittances.

    F is linear in a = Fmin - 2 Rn Gopt, b = Rn, c = Rn |Yopt|^2 and
    d = -2 Rn Bopt once it is multiplied out:

        F = a + b (Gs + Bs^2 / Gs) + c / Gs + d Bs / Gs

    The residual is the rms of F less its fitted value."""
    ys = np.asarray(admittances, dtype=complex)
    measured = np.asarray(factors, dtype=float)
    if ys.ndim != 1 or ys.shape != measured.shape:
        raise ModelError("admittances and noise factors must be two lists of one length")
    if len(ys) < 4:
        raise ModelError(f"{len(ys)} source admittances, at least 4 are needed")
    if len(np.unique(np.round(ys, 12))) != len(ys):
        raise ModelError("a source admittance is given twice")
    if np.any(ys.real <= 0):
        raise ModelError("a source admittance has no positive conductance")
    if not np.all(np.isfinite(measured)) or np.any(measured < 1.0):
        raise ModelError("a noise factor is below 1 or not finite")

    gs, bs = ys.real, ys.imag
    design = np.column_stack([np.ones_like(gs), gs + bs ** 2 / gs, 1.0 / gs, bs / gs])
    (a, b, c, d), *_ = np.linalg.lstsq(design, measured, rcond=None)
    if np.linalg.matrix_rank(design) < 4:
        raise ModelError("the source admittances do not fix four parameters")

    rn = b
    bopt = -d / (2.0 * rn)
    gopt_squared = c / rn - bopt ** 2
    if rn <= 0 or gopt_squared <= 0:
        raise ModelError(f"the fit is not a noisy two-port (Rn {rn:.4g} ohm, Gopt^2 {gopt_squared:.4g} S^2)")
    gopt = math.sqrt(gopt_squared)
    fmin = a + 2.0 * rn * gopt
    if fmin < 1.0:
        raise ModelError(f"the fit gives Fmin {fmin:.4f}, below 1")

    parameters = NoiseParameters(fmin, rn, complex(gopt, bopt))
    residual = float(np.sqrt(np.mean((parameters.factor(ys) - measured) ** 2)))
    return Fit(parameters, residual)


# =============================================================================
# Two-ports
# =============================================================================

def frequency(hertz):
    return rf.Frequency.from_f([hertz], unit="Hz")


def two_port(abcd, hertz, noise=None):
    """Network from one ABCD matrix, with its correlation matrix if any."""
    abcd = np.asarray(abcd, dtype=complex).reshape(1, 2, 2)
    network = rf.Network(frequency=frequency(hertz), s=rf.network.a2s(abcd, Z0), z0=Z0)
    if noise is not None:
        network.noise = np.asarray(noise, dtype=complex).reshape(1, 2, 2)
        network.noise_freq = frequency(hertz)
    return network


def from_y(y):
    """ABCD of a two-port from its Y matrix."""
    y = np.asarray(y, dtype=complex)
    if y[1, 0] == 0:
        raise ModelError("the two-port has no forward transfer")
    return np.array([[-y[1, 1], -1.0], [-np.linalg.det(y), -y[0, 0]]]) / y[1, 0]


def active(y, hertz, parameters):
    """Two-port of a device from its Y matrix and four noise parameters."""
    network = two_port(from_y(y), hertz)
    gamma = (1.0 / parameters.yopt - Z0) / (1.0 / parameters.yopt + Z0)
    network.set_noise_a(frequency(hertz), parameters.nfmin_db, gamma, parameters.rn)
    return network


def passive(y, hertz, kelvin):
    """Twiss: C = 4 k T T Re(Y) T^H with T = [0 A12; 1 A22]."""
    abcd = from_y(y)
    transform = np.array([[0.0, abcd[0, 1]], [1.0, abcd[1, 1]]])
    hermitian_part = (np.asarray(y) + np.asarray(y).conj().T) / 2.0
    noise = 4.0 * BOLTZMANN * kelvin * transform @ hermitian_part @ transform.conj().T
    return two_port(abcd, hertz, noise)


def series(z, hertz, kelvin):
    """Series impedance with its thermal noise voltage."""
    return two_port([[1.0, z], [0.0, 1.0]], hertz,
                    [[4.0 * BOLTZMANN * kelvin * z.real, 0.0], [0.0, 0.0]])


def shunt(y, hertz, current_noise):
    """Shunt admittance with a noise current density <i i*> in A^2/Hz."""
    return two_port([[1.0, 0.0], [y, 1.0]], hertz, [[0.0, 0.0], [0.0, current_noise]])


def thermal_shunt(y, hertz, kelvin):
    return shunt(y, hertz, 4.0 * BOLTZMANN * kelvin * complex(y).real)


def silent(network):
    quiet = network.copy()
    quiet.noise = np.zeros((1, 2, 2), dtype=complex)
    quiet.noise_freq = network.noise_freq
    return quiet


def cascade(blocks):
    return functools.reduce(lambda first, second: first ** second, blocks)


def factor_of(network, source_ohm=Z0):
    return float(network.nf(source_ohm)[0].real)


# =============================================================================
# Contributor shares
# =============================================================================

def shares(blocks, source_ohm=Z0):
    """F - 1 of each named block with every other block silent.

    The blocks' noise sources are uncorrelated, so the shares add up to the
    cascade's F - 1."""
    names = list(blocks)
    total = factor_of(cascade(blocks.values()), source_ohm) - 1.0
    terms = {}
    for name in names:
        if not np.any(blocks[name].noise):
            terms[name] = 0.0
            continue
        alone = [blocks[other] if other == name else silent(blocks[other]) for other in names]
        terms[name] = factor_of(cascade(alone), source_ohm) - 1.0
    if not math.isclose(sum(terms.values()), total, rel_tol=1e-6, abs_tol=1e-9):
        raise ModelError(f"shares add to {sum(terms.values()):.6f}, the cascade gives {total:.6f}")
    return total, terms


def db10(factor):
    return 10.0 * math.log10(factor)


# =============================================================================
# Third-order intercept
# =============================================================================

def power_series(fundamental, difference, intermod, amplitude):
    """g1, g2 and g3 of i = g1 v + g2 v^2 + g3 v^3 from one run with
    v = A sin(w1 t) + A sin(w2 t), given the current's in-phase amplitudes:

        I(w1) = g1 A + 9/4 g3 A^3,   I(w2 - w1) = g2 A^2,   I(2 w1 - w2) = 3/4 g3 A^3"""
    if amplitude <= 0 or fundamental == 0:
        raise ModelError("no drive or no fundamental")
    g3 = 4.0 * intermod / (3.0 * amplitude ** 3)
    g2 = difference / amplitude ** 2
    g1 = (fundamental - 9.0 / 4.0 * g3 * amplitude ** 3) / amplitude
    return g1, g2, g3


def output_cubic(g1, g2, g3, difference, second, product):
    """Third-order current per volt cubed of v_gs that reaches the output.

    F(w) is the gate-source voltage per ampere driven into the channel, with
    the device's own g1 in the network. The second-order currents return at
    w1 - w2 and 2 w1 and the third-order one at 2 w1 - w2:

        (1 - g1 F(2 w1 - w2)) (g3 - 2/3 g2^2 (2 F(w1 - w2) + F(2 w1)))"""
    return (1.0 - g1 * product) * (g3 - 2.0 / 3.0 * g2 ** 2 * (2.0 * difference + second))


def intercept_amplitude(g1, cubic):
    """Peak gate-source amplitude per tone at the intercept, A^2 = 4/3 |g1 / g3|."""
    if cubic == 0:
        raise ModelError("no third-order term")
    return math.sqrt(4.0 / 3.0 * abs(g1 / cubic))


def available_dbm(emf_peak, source_ohm=Z0):
    """Available power of a source of EMF peak E: E^2 / (8 Rs)."""
    return 10.0 * math.log10(emf_peak ** 2 / (8.0 * source_ohm) / 1e-3)


def iip3_dbm(g1, cubic, gate_source_per_emf, source_ohm=Z0):
    """Input intercept per tone, from the gate-source swing per volt of EMF."""
    if gate_source_per_emf == 0:
        raise ModelError("no gate-source swing from the source")
    return available_dbm(intercept_amplitude(g1, cubic) / abs(gate_source_per_emf), source_ohm)


# =============================================================================
# Volterra series of the input devices and cascode
# =============================================================================
# Signals are two-sided spectra, dicts of frequency in hertz (an integer) to
# the complex amplitude of exp(j 2 pi f t). The second-order current into
# each terminal of the devices is a series in the terminal voltages v_G, v_S
# and v_D about the operating point, each term with a conductive and a
# charge part:
#
#     i(f) = sum of (c + j 2 pi f q) [v_G^a v_S^b v_D^c](f),   a + b + c = 2
#
# with one pair (c, q) below half the tone frequency and another above it.
# The third-order currents that the first-order voltages drive are taken
# from a run with every terminal at its swing, not from a series.

VOLTAGES = ("g", "s", "d")
TERMS = tuple(term for term in itertools.product(range(3), repeat=3) if sum(term) == 2)


def term_name(term):
    return "".join(name * count for name, count in zip(VOLTAGES, term))


def spectrum(tones):
    """Two-sided spectrum of a real signal from (hertz, cosine phasor) pairs."""
    found = {}
    for hertz, phasor in tones:
        key = int(round(hertz))
        found[key] = found.get(key, 0) + phasor / 2.0
        found[-key] = found.get(-key, 0) + np.conj(phasor) / 2.0
    return found


def sine(hertz, peak):
    """Spectrum of peak sin(2 pi f t) on the absolute time axis."""
    return spectrum([(hertz, -1j * peak)])


def add(*signals):
    found = {}
    for signal in signals:
        for key, value in signal.items():
            found[key] = found.get(key, 0) + value
    return found


def multiply(first, second):
    found = {}
    for key, value in first.items():
        for other, product in second.items():
            found[key + other] = found.get(key + other, 0) + value * product
    return found


def power(voltages, term):
    """Spectrum of the product of the voltages raised to the term's powers."""
    found = {0: 1.0}
    for signal, count in zip(voltages, term):
        for _ in range(count):
            found = multiply(found, signal)
    return found


def band(hertz, tone_hertz):
    """Band of a second-order product, or none."""
    hertz = abs(hertz)
    if hertz < tone_hertz / 2:
        return "difference"
    if 1.5 * tone_hertz <= hertz < 2.5 * tone_hertz:
        return "sum"
    return None


def coefficient(coefficients, term, hertz, tone_hertz):
    """Complex coefficient of a term at a frequency. The sum band's terms
    also serve the products about the tones."""
    name = "difference" if abs(hertz) < tone_hertz / 2 else "sum"
    conductive, charge = coefficients[name][term]
    return conductive + 2j * math.pi * hertz * charge


def current(coefficients, terms_at, tone_hertz, keys=None):
    """Current spectrum from coefficients {band: {term: (c, q)}} and
    {term: spectrum}, at every frequency but zero or at the keys given."""
    found = {}
    for term, signal in terms_at.items():
        for key, value in signal.items():
            if key == 0 or abs(value) == 0 or (keys is not None and key not in keys):
                continue
            found[key] = found.get(key, 0) + coefficient(coefficients, term, key, tone_hertz) * value
    return found


def fit_terms(runs, tone_hertz):
    """Least-squares coefficients of the series in each band from tone runs.

    runs holds (voltages, measured) per run: the spectra of v_G, v_S and v_D
    and the measured current, {hertz: amplitude} at positive product
    frequencies. Products outside the bands are not used. Returns the
    coefficients and the rms misfit of each band against its currents."""
    coefficients, residuals = {}, {}
    for name in ("difference", "sum"):
        rows, values = [], []
        for voltages, measured in runs:
            products = {term: power(voltages, term) for term in TERMS}
            for key, value in measured.items():
                if band(key, tone_hertz) != name:
                    continue
                row = []
                for term in TERMS:
                    amplitude = products[term].get(key, 0)
                    row += [amplitude, 2j * math.pi * key * amplitude]
                rows.append(row)
                values.append(value)

        # real coefficients, so that every current is a real signal
        design = np.array(rows, dtype=complex).reshape(len(rows), 2 * len(TERMS))
        design = np.vstack([design.real, design.imag])
        target = np.array(values, dtype=complex)
        target = np.concatenate([target.real, target.imag])

        # columns scaled to one, because the terms span many decades
        scale = np.linalg.norm(design, axis=0)
        if np.any(scale == 0) or np.linalg.matrix_rank(design / scale) < design.shape[1]:
            raise ModelError(f"the tone runs do not fix every term of the {name} band")
        scaled, *_ = np.linalg.lstsq(design / scale, target, rcond=None)
        solution = scaled / scale
        coefficients[name] = {term: (solution[2 * index], solution[2 * index + 1])
                              for index, term in enumerate(TERMS)}
        residuals[name] = float(np.linalg.norm(design @ solution - target) / np.linalg.norm(target))
    return coefficients, residuals


def product_bins(voltages):
    """Positive frequencies of second-order products that are not drive
    tones."""
    drives = {key for key in add(*voltages) if key > 0}
    bins = set()
    for term in TERMS:
        bins.update(key for key, value in power(voltages, term).items() if key > 0 and abs(value) > 0)
    return sorted(bins - drives)


def intermodulation(series, direct, responses, tones, emf):
    """Output at 2 f1 - f2 and 2 f2 - f1 and at the tones, for tones of EMF
    amplitude emf.

    series maps each terminal to its second-order coefficients, and direct
    to its third-order currents at the two products that the first-order
    voltages drive at that EMF. responses(hertz) gives
    {"g", "s", "d", "out"} per volt of EMF at the tones, and at the products
    {terminal: {"g", "s", "d", "out"}} per ampere drawn from that terminal
    and returned to ground."""
    low, high = (int(round(hertz)) for hertz in tones)
    linear = {hertz: responses(hertz) for hertz in (low, high)}
    first = [spectrum([(hertz, linear[hertz][name] * emf) for hertz in (low, high)]) for name in VOLTAGES]

    def through(currents, name, keys):
        found = {}
        for key in keys:
            at = responses(abs(key))
            found[key] = sum((at[terminal][name] if key > 0 else np.conj(at[terminal][name]))
                             * currents[terminal].get(key, 0) for terminal in currents)
        return found

    squares = {term: power(first, term) for term in TERMS}
    currents = {terminal: current(coefficients, squares, low) for terminal, coefficients in series.items()}
    keys = {key for signal in currents.values() for key in signal}
    second = [through(currents, name, keys) for name in VOLTAGES]

    # third-order part of each square: one factor taken from the second order
    cubes = {}
    for term in squares:
        parts = []
        for index, count in enumerate(term):
            if count:
                rest = list(term)
                rest[index] -= 1
                part = multiply(power(first, rest), second[index])
                parts.append({key: count * value for key, value in part.items()})
        cubes[term] = add(*parts)
    products = (2 * low - high, 2 * high - low)
    currents = {terminal: add(current(coefficients, cubes, low, products),
                              {key: direct[terminal][key] for key in products})
                for terminal, coefficients in series.items()}
    output = through(currents, "out", products)
    return output, {hertz: linear[hertz]["out"] * emf / 2.0 for hertz in (low, high)}


def volterra_iip3_dbm(series, direct, responses, tones, emf, source_ohm=Z0):
    """Available power per tone at which the mean IM3 output meets the mean
    fundamental, from the third-order series at the EMF of the direct
    currents."""
    products, fundamentals = intermodulation(series, direct, responses, tones, emf)
    im3 = np.mean([abs(value) for value in products.values()])
    fundamental = np.mean([abs(value) for value in fundamentals.values()])
    if im3 == 0:
        raise ModelError("no third-order output")
    return available_dbm(emf * math.sqrt(fundamental / im3), source_ohm)
