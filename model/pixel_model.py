# ============================================================================
# pixel_model.py            gain, noise and dispersion of the pixel channel
# ============================================================================

from dataclasses import dataclass, field

import numpy as np
from scipy.integrate import solve_ivp
from scipy.stats import norm

ELECTRON = 1.602176634e-19
BOLTZMANN = 1.380649e-23
PULSE_WIDTH = 10e-9
BAND = (1e3, 1e9)
RETURN_BAND = 5e-3
FREQUENCIES = np.logspace(3, 9, 1201)


# ----------------------------------------------------------------------------
# Parameters
# ----------------------------------------------------------------------------

@dataclass
class Amplifier:
    c_in: float              # input node without the sensor (F)
    c_f: float               # feedback capacitance, small signal (F)
    g_f: float               # Mf's conductance at the operating point (S)
    a0: float                # open-loop gain
    gbw: float               # open-loop gain-bandwidth (Hz)
    coupling: float          # Mf's held gate over csa_out, small signal
    mf_slope: float          # Mf's gate factor n UT (V)
    step: np.ndarray         # output step of the Mf sweep (V)
    current: np.ndarray      # Mf's current along it, gate at vgf (A)
    gate: np.ndarray         # Mf's held gate above vgf along it (V)
    capacitance: np.ndarray  # feedback capacitance along it, gate held (F)
    leakage: float           # leakage at the operating point (A)
    c_det: float             # detector capacitance at the operating point (F)
    thermal_voltage: float   # kT/q at the corner (V)

    def feedback_current(self, drop, gate=0.0, source=0.0):
        """Mf's current for an output step, with its gate and source moved (weak inversion)."""
        return (np.interp(drop, self.step, self.current) * np.exp(gate / self.mf_slope)
                * np.exp(-source / self.thermal_voltage))

    def opening(self):
        """Mf's held gate above vgf at the baseline, the step that the gate's opening leaves (V)."""
        return float(np.interp(0.0, self.step, self.gate))

    def saturation_current(self):
        return float(self.current[-1])


@dataclass
class NoiseTerm:
    name: str
    kind: str          # series, parallel or output
    white: float       # V^2 at the output, integrated over the band
    flicker: float     # the same, flicker part
    shape: list = None # [frequency, density] of a band-limited source, else white and 1/f

    def density(self, frequency):
        """Spectral shape of the source, 1 at the lowest frequency where it is band-limited."""
        if self.shape is None:
            return None
        known, density = np.asarray(self.shape[0]), np.asarray(self.shape[1])
        return np.interp(frequency, known, density) / density[0]


@dataclass
class Discriminator:
    trips: np.ndarray  # trip of VTH against csa_out at codes 0 to 31, half off (V)
    trip_half: float   # trip at code 16, half on (V)
    bandwidth: float   # first stage -3 dB (Hz)


@dataclass
class Mismatch:
    offset_terms: dict          # sigma at the discriminator input, by source (V)
    feedback_terms: dict        # sigma of ln g_f, by source
    unit_sigma: float           # sigma of one DAC unit's current, relative

    @property
    def ln_feedback(self):
        return float(np.sqrt(sum(value ** 2 for value in self.feedback_terms.values())))


@dataclass
class Pixel:
    corner: str
    temperature: float
    amplifier: Amplifier
    noise: list = field(default_factory=list)
    discriminator: Discriminator = None
    mismatch: Mismatch = None
    noise_points: list = field(default_factory=list)   # (C_det, leakage, V rms) on transistors


# ----------------------------------------------------------------------------
# Small-signal transfer
# ----------------------------------------------------------------------------

def open_loop(amp, frequency):
    s = 2j * np.pi * frequency
    return amp.a0 / (1 + s * amp.a0 / (2 * np.pi * amp.gbw))


def transfer(amp, frequency, c_det=None, g_f=None):
    """Transimpedance from the input (V/A), and gain from a series source at M1's gate."""
    c_det = amp.c_det if c_det is None else c_det
    g_f = amp.g_f if g_f is None else g_f
    s = 2j * np.pi * frequency
    a = open_loop(amp, frequency)
    y_f = g_f + s * amp.c_f
    y_in = s * (amp.c_in + c_det) + y_f
    z = -1 / (y_f + y_in / a)
    return z, z * y_in


def integrate(frequency, density, band=BAND):
    inside = (frequency >= band[0]) & (frequency <= band[1])
    return float(np.trapezoid(density[inside], frequency[inside]))


# ----------------------------------------------------------------------------
# Pulse response
# ----------------------------------------------------------------------------

def pulse(amp, electrons, c_det=None, scale=1.0, span=3e-6, step=0.5e-9):
    """csa_out above its baseline after a 10 ns charge, from the large-signal loop.

    Mf's current follows its measured curve. Its gate is held on its own
    charge once the search is done and rides on the output through Cgc, so
    it follows its measured held curve for the whole return, starting from
    the step that the gate's opening leaves. The feedback capacitance
    follows its held curve too, because Mf's charge takes from Cf near the
    baseline and adds to it once the step is a few tens of mV. scale
    multiplies Mf's current, as a threshold shift of Mf does.
    """
    c_det = amp.c_det if c_det is None else c_det
    c_node = amp.c_in + c_det
    tau_open = amp.a0 / (2 * np.pi * amp.gbw)
    charge_rate = electrons * ELECTRON / PULSE_WIDTH
    rest = amp.feedback_current(0.0, amp.opening())

    def rates(t, state):
        v_in, v_out = state
        source = charge_rate if t < PULSE_WIDTH else 0.0
        d_out = (-amp.a0 * v_in - v_out) / tau_open
        gate = np.interp(v_out, amp.step, amp.gate)
        c_f = np.interp(v_out - v_in, amp.step, amp.capacitance)
        feedback = scale * amp.feedback_current(v_out - v_in, gate, v_in) - scale * rest
        d_in = (-source + feedback + c_f * d_out) / (c_node + c_f)
        return [d_in, d_out]

    time = np.arange(0, span, step)
    solution = solve_ivp(rates, (0, span), [0.0, 0.0], t_eval=time, method="LSODA",
                         max_step=2e-9, rtol=1e-6, atol=1e-9)
    if not solution.success:
        raise RuntimeError(f"pulse of {electrons} electrons: {solution.message}")
    return solution.t, solution.y[1]


def gain_mv_per_ke(amp, **options):
    time, out = pulse(amp, 1000, **options)
    return float(out.max()) * 1e3


def return_us(amp, electrons=10000, band=RETURN_BAND, **options):
    time, out = pulse(amp, electrons, span=6e-6, **options)
    outside = np.nonzero(np.abs(out) > band)[0]
    if len(outside) == 0 or outside[-1] == len(out) - 1:
        raise RuntimeError("the pulse does not return within the record")
    return float(time[outside[-1] + 1]) * 1e6


def decay_ns(amp, electrons, **options):
    time, out = pulse(amp, electrons, **options)
    peak = int(np.argmax(out))
    below = np.nonzero(out[peak:] < out[peak] / np.e)[0]
    if len(below) == 0:
        raise RuntimeError("the pulse does not fall to 1/e within the record")
    return float(time[peak + below[0]] - time[peak]) * 1e9


def falling_slope(amp, electrons, level, **options):
    """Slope of csa_out where it falls through level after its peak (V/s)."""
    time, out = pulse(amp, electrons, **options)
    peak = int(np.argmax(out))
    after = np.nonzero(out[peak:] < level)[0]
    if out[peak] <= level or len(after) == 0:
        raise RuntimeError("the pulse does not cross the level on its way down")
    index = peak + after[0]
    return float((out[index - 1] - out[index]) / (time[index] - time[index - 1]))


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def feedback_point(amp, leakage):
    """Mf's conductance and its shot-noise current at another leakage (weak inversion).

    The held gate rides on the output, so the conductance adds the gate's
    share, the coupling times I / n UT, to the slope of the curve.
    """
    slope = np.gradient(amp.current, amp.step)
    drop = np.interp(leakage, amp.current, amp.step)
    g_f = float(np.interp(drop, amp.step, slope)) + amp.coupling * leakage / amp.mf_slope
    saturation = amp.saturation_current()
    # forward plus reverse current of the channel, 2 Isat - I in weak inversion
    return g_f, 2 * saturation - leakage


def term_densities(amp, terms, frequency):
    """Each term's source density, from its integrated output at the operating point.

    A term with a shape keeps that spectrum (a bias line behind its filter),
    the others split into a white and a 1/f part.
    """
    z, h_series = transfer(amp, frequency)
    transfers = {"series": np.abs(h_series) ** 2, "parallel": np.abs(z) ** 2,
                 "output": np.ones_like(frequency)}
    densities = {}
    for term in terms:
        gain = transfers[term.kind]
        shape = term.density(frequency)
        if shape is not None:
            density = (term.white + term.flicker) / integrate(frequency, gain * shape) * shape
        else:
            density = (term.white / integrate(frequency, gain)
                       + term.flicker / integrate(frequency, gain / frequency) / frequency)
        densities[term.name] = (term.kind, density)
    return densities


def output_spectra(amp, terms, frequency, c_det, leakage):
    """Output noise density of each term at another sensor (V^2/Hz)."""
    densities = term_densities(amp, terms, frequency)
    _, reference_channel = feedback_point(amp, amp.leakage)
    g_f, channel = feedback_point(amp, leakage)
    z, h_series = transfer(amp, frequency, c_det=c_det, g_f=g_f)
    spectra = {}
    for name, (kind, density) in densities.items():
        if kind == "series":
            spectra[name] = density * np.abs(h_series) ** 2
        elif kind == "parallel":
            if name == "feedback":
                density = density * channel / reference_channel
            spectra[name] = density * np.abs(z) ** 2
        else:
            spectra[name] = density
    spectra["leakage"] = 2 * ELECTRON * leakage * np.abs(z) ** 2
    return spectra


def noise_electrons(amp, terms, c_det, leakage, frequency=FREQUENCIES):
    """Equivalent noise charge of each term and in total, in electrons rms."""
    spectra = output_spectra(amp, terms, frequency, c_det, leakage)
    gain = gain_mv_per_ke(amp, c_det=c_det) * 1e-6
    result = {name: np.sqrt(integrate(frequency, density)) / gain for name, density in spectra.items()}
    result["total"] = float(np.sqrt(sum(value ** 2 for value in result.values())))
    return result


def noise_volts(amp, terms, c_det, leakage, frequency=FREQUENCIES):
    spectra = output_spectra(amp, terms, frequency, c_det, leakage)
    return float(np.sqrt(integrate(frequency, sum(spectra.values()))))


def decision_spectrum(amp, terms, bandwidth, frequency):
    """csa_out's noise density as the discriminator's first stage passes it (V^2/Hz)."""
    spectra = output_spectra(amp, terms, frequency, amp.c_det, amp.leakage)
    return sum(spectra.values()) / (1 + (frequency / bandwidth) ** 2)


def decision_noise_volts(amp, terms, bandwidth, frequency=FREQUENCIES):
    """Noise at csa_out as the discriminator's first stage passes it to a decision."""
    return float(np.sqrt(integrate(frequency, decision_spectrum(amp, terms, bandwidth, frequency))))


# ----------------------------------------------------------------------------
# Double counts
# ----------------------------------------------------------------------------

def crossings_per_hit(slope, sigma_slope):
    """Extra rising crossings while the pulse falls through the threshold (Rice)."""
    ratio = slope / sigma_slope
    return float((sigma_slope * norm.pdf(ratio) - slope * norm.sf(ratio)) / slope)


def double_count_rate(amp, terms, bandwidth, electrons=2800, step=28e-3, frequency=FREQUENCIES):
    """Second rising edges of hit per hit, with the noise band-limited by the first stage."""
    limited = decision_spectrum(amp, terms, bandwidth, frequency)
    sigma_slope = np.sqrt(integrate(frequency, (2 * np.pi * frequency) ** 2 * limited))
    slope = falling_slope(amp, electrons, step)
    return crossings_per_hit(slope, sigma_slope), slope, sigma_slope


# ----------------------------------------------------------------------------
# Trim search
# ----------------------------------------------------------------------------

def search(trip, noise, random, bits=5):
    """Final code of the power-up search, as the search logic runs it.

    trip(code, half) is VTH's trip against the baseline, which falls as the
    code rises. hit, and so comp, is high while the trip lies above the
    baseline, read with one noise sample for each decision.
    """
    comp = lambda code: trip(code, True) > noise * random.standard_normal()
    code = 1 << (bits - 1)
    for bit in range(bits - 1, -1, -1):
        kept = code if comp(code) else code & ~(1 << bit)
        code = kept | ((1 << bit) >> 1)
    if not comp(code) and code > 0:
        code -= 1
    return code


def dac_trips(disc, unit_errors):
    """One pixel's trips at every code: the nominal ones plus its unit errors."""
    lsb = np.mean(np.diff(disc.trips))
    codes = np.arange(32)
    weights = np.array([[(code >> bit) & 1 for bit in range(5)] for code in codes])
    shift = weights @ unit_errors * lsb
    return disc.trips + shift - shift[16], lsb


def dispersion(pixel, noise_v, count=1000, seed=1):
    """Trips against the baseline before and after the search over an array (V)."""
    random = np.random.default_rng(seed)
    disc, mismatch = pixel.discriminator, pixel.mismatch
    sigma = np.sqrt(sum(value ** 2 for value in mismatch.offset_terms.values()))
    half_shift = disc.trip_half - disc.trips[16]
    before, after, codes = [], [], []
    for _ in range(count):
        offset = sigma * random.standard_normal()
        # bit b moves 2^b units across, and the LSB is two units
        unit_errors = mismatch.unit_sigma * np.sqrt(2.0 ** np.arange(5)) * random.standard_normal(5)
        trips, lsb = dac_trips(disc, unit_errors)
        trip = lambda code, half: trips[code] + offset + (half_shift if half else 0.0)
        code = search(trip, noise_v, random)
        before.append(trip(16, False))
        after.append(trip(code, False))
        codes.append(code)
    return np.array(before), np.array(after), np.array(codes), sigma


# ----------------------------------------------------------------------------
# Spread of the feedback time constant
# ----------------------------------------------------------------------------

def feedback_spread(amp, sigma_ln, count=1000, seed=1, points=9):
    """tau_f and the return over an array, Mf's current scaled by each pixel's shift."""
    random = np.random.default_rng(seed)
    shifts = sigma_ln * random.standard_normal(count)
    grid = np.linspace(-3.5, 3.5, points) * sigma_ln
    tau = np.array([decay_ns(amp, 300, scale=np.exp(value)) for value in grid])
    back = np.array([return_us(amp, scale=np.exp(value)) for value in grid])
    return np.interp(shifts, grid, tau), np.interp(shifts, grid, back)
