# ----------------------------------------------------------------------
# model.py  channel model of gain error, offset and noise
# ----------------------------------------------------------------------

import math
import numbers
from dataclasses import dataclass, fields

from preamp.trim import BITS, TOP_CODE, trim

BOLTZMANN = 1.380649e-23       # J/K
BAND      = (0.5, 150.0)       # Hz, the ECG band of the noise row
FLOOR     = (10e3, 100e3)      # Hz, above the flicker corner, below the poles


class ModelError(Exception):
    """A parameter that the model cannot use."""


def checked(name, value, positive=False):
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise ModelError(f"{name} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise ModelError(f"{name} is {value}")
    if positive and not value > 0:
        raise ModelError(f"{name} must be positive, got {value}")
    return value


class Checked:
    """Dataclass base whose fields are all checked numbers."""

    positive = ()

    def __post_init__(self):
        for field in fields(self):
            value = checked(field.name, getattr(self, field.name),
                            positive=field.name in self.positive)
            object.__setattr__(self, field.name, value)


# ----------------------------------------------------------------------
# Gain
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Loop(Checked):
    """Non-inverting loop with a finite gain and a common-mode gain.

    The amplifier gives vout = a0 (vp - vn) + common (vp + vn) / 2, and
    the network returns vn = beta vout. Its common mode follows vin, so
    the common-mode gain enters the closed-loop gain with its sign.
    """
    a0: float                  # V/V, differential, output loaded by the network
    common: float              # V/V, output per volt of input common mode
    beta: float                # fb over sense, reference source included

    positive = ("a0", "beta")

    def gain(self):
        return ((self.a0 + self.common / 2)
                / (1 + self.a0 * self.beta - self.common * self.beta / 2))

    def gain_error(self):
        return gain_error(self.gain(), self.beta)

    def loop_term(self):
        return 1 / (1 + self.a0 * self.beta)

    def common_mode_term(self):
        return -self.common / self.a0

    def a0_db(self):
        return 20 * math.log10(self.a0)

    def cmrr_db(self):
        return 20 * math.log10(self.a0 / abs(self.common)) if self.common else math.inf


@dataclass(frozen=True)
class Stages(Checked):
    """Open-loop gain from each block's Norton figures at the channel's rest.

    Each block is run alone with its ports held at the channel's operating
    point. amp_input delivers

        i1 = gm_differential (vp - vn) + gm_common (vp + vn) / 2

    into out1, where amp_input, amp_output's buffer and sink, and the DAC's
    trim_b output load it. amp_output delivers i2 = gm2 v(out1) into vout,
    loaded by its own M6 and M7 and by the feedback network, so

        a0 = gm_differential / g1 * gm2 / g2

    The input stage's current falls as vp rises and the second stage
    inverts, so both transconductances are negative and a0 is positive.
    """
    gm_differential: float     # S, amp_input into out1 held, per volt of vp - vn
    gm_common: float           # S, per volt of input common mode
    g_input: float             # S, amp_input at out1, inputs held
    g_output: float            # S, amp_output at out1, vout held
    g_dac: float               # S, trim_dac at trim_b
    gm2: float                 # S, amp_output into vout held, per volt at out1
    g_stage2: float            # S, amp_output at vout, out1 held
    g_network: float           # S, feedback network at sense, fb open

    positive = ("g_input", "g_output", "g_dac", "g_stage2", "g_network")

    def out1_conductance(self):
        return self.g_input + self.g_output + self.g_dac

    def vout_conductance(self):
        return self.g_stage2 + self.g_network

    def first_gain(self):
        return self.gm_differential / self.out1_conductance()

    def second_gain(self):
        return self.gm2 / self.vout_conductance()

    def a0(self):
        return self.first_gain() * self.second_gain()

    def common(self):
        return self.gm_common / self.out1_conductance() * self.second_gain()

    def loop(self, beta):
        return Loop(a0=self.a0(), common=self.common(), beta=beta)


@dataclass(frozen=True)
class CommonMode(Checked):
    """amp_input's common-mode transconductance, split by its causes.

    The block run at the channel's rest is repeated twice: with inn held
    at inp, so the pair carries equal currents, then also with out1 held
    at load_a, so both halves see the same drain voltages. The parts

        gm_common = imbalance + asymmetry + residual

    are the pair's rest imbalance, which splits the tail's current change
    unequally, the out1 to load_a difference, which gives the two halves
    unequal output conductances, and what is left with both removed.
    """
    rest: float                # S, at the channel's rest
    balanced: float            # S, inn held at inp
    symmetric: float           # S, inn at inp and out1 at load_a
    g_tail: float              # S, the tail's output conductance

    positive = ("g_tail",)

    def imbalance(self):
        return self.rest - self.balanced

    def asymmetry(self):
        return self.balanced - self.symmetric

    def residual(self):
        return self.symmetric


def gain_error(gain, beta):
    """Shortfall of a closed-loop gain from the network's ideal 1/beta."""
    return 1 - checked("gain", gain) * checked("beta", beta, positive=True)


def difference_pct(model, reference):
    """Model against reference, in percent of the reference."""
    model, reference = checked("model", model), checked("reference", reference)
    if reference == 0:
        raise ModelError("reference is zero, so no relative difference exists")
    return 100 * (model - reference) / reference


# ----------------------------------------------------------------------
# Offset before trim
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class OffsetSources(Checked):
    """Input offset as the sum of its sources.

    Currents are those that the sources leave in out1 with the pair
    balanced. The input offset is

        vos = (i_a - i_b + d_mirror + i_sink - i_source - d_pair) / gm1

    where d_pair is MP1's current less MP2's. Each has a nominal part,
    read from replicas at the two drains' own voltages (MP1 at out1, MP2
    at load_a, so the pair's output conductance leaves a current in
    out1), and a random part, whose sigma was read from mismatch
    replicas. The buffer's sink copies its source through a replica
    chain, so it counts four groups: the source MS and its replica MP6,
    the sink MK/ML and the vbn diode MN6/MN7.
    """
    gm1: float                 # S, one pair device
    pair_vt: float             # V, sigma of one pair device, as VT
    mirror_sigma: float        # A, sigma of one degenerated mirror side
    source_sigma: float        # A, buffer source MS
    bias_source_sigma: float   # A, its replica MP6
    sink_sigma: float          # A, buffer sink MK/ML
    bias_sink_sigma: float     # A, vbn diode MN6/MN7
    pair_mean: float           # A, MP1 at out1 less MP2 at load_a, nominal
    mirror_mean: float         # A, output branch less diode branch, nominal
    buffer_mean: float         # A, sink less source, nominal, amp_output alone
    dac_midscale: float        # A, i_a - i_b, mean of codes 31 and 32

    positive = ("gm1",)

    def terms(self):
        """(mean, sigma) in volts for each source."""
        return {
            "pair":   (-self.pair_mean / self.gm1, math.sqrt(2) * self.pair_vt),
            "mirror": (self.mirror_mean / self.gm1,
                       math.sqrt(2) * self.mirror_sigma / self.gm1),
            "buffer": (self.buffer_mean / self.gm1,
                       math.sqrt(self.source_sigma**2 + self.bias_source_sigma**2
                                 + self.sink_sigma**2 + self.bias_sink_sigma**2) / self.gm1),
            "dac":    (self.dac_midscale / self.gm1, 0.0),
        }

    def mean(self):
        return sum(mean for mean, _ in self.terms().values())

    def sigma(self):
        return math.sqrt(sum(sigma**2 for _, sigma in self.terms().values()))


# ----------------------------------------------------------------------
# Trim DAC
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Dac(Checked):
    """Six binary bits of unit sources steered between load_a and out1."""
    unit: float                # A, nominal unit current
    unit_sigma: float          # relative sigma of one unit
    gm1: float                 # S

    positive = ("unit", "gm1")

    def lsb(self):
        """Input-referred step: one unit leaves load_a and enters out1."""
        return 2 * self.unit / self.gm1

    def draw(self, random):
        """Bit currents of one part, 2**bit units each."""
        return [sum(self.unit * (1 + self.unit_sigma * random.gauss(0, 1))
                    for _ in range(2**bit))
                for bit in range(BITS)]


def steered(bits, code):
    """i_a - i_b at a code: a bit at 0 steers to load_a, at 1 to out1."""
    if not 0 <= code <= TOP_CODE:
        raise ModelError(f"code {code} is outside 0 to {TOP_CODE}")
    return sum(current if not code >> bit & 1 else -current
               for bit, current in enumerate(bits))


def trimmed(untrimmed, bits, gm1):
    """The production search on a modelled part.

    untrimmed is the offset at the mean of codes 31 and 32, where the
    steered currents cancel for any unit mismatch, so each code adds
    its own steered current over gm1.
    """
    def read_offset(code):
        return untrimmed + steered(bits, code) / gm1
    return trim(read_offset, falling=True)


# ----------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Noise(Checked):
    """Input noise density as flicker plus white, S(f) = flicker / f + white."""
    flicker: float             # V^2
    white: float               # V^2/Hz, amplifier
    network: float             # ohm, network seen from fb
    kelvin: float

    positive = ("kelvin",)

    def network_density(self):
        return 4 * BOLTZMANN * self.kelvin * self.network

    def density(self, hertz):
        return self.flicker / hertz + self.white + self.network_density()

    def rms(self, band=BAND):
        low, high = band
        power = (self.flicker * math.log(high / low)
                 + (self.white + self.network_density()) * (high - low))
        return math.sqrt(power)


def fit_noise(hertz, density, bands=(BAND, FLOOR)):
    """Least-squares flicker and white terms of a density in V^2/Hz.

    Each point is weighted by its own density, so the fit holds its
    relative error. Only points inside the bands are used: the ECG band
    sets the flicker term, the floor above the flicker corner the white
    one. Where the best white term would be negative, the points are
    flicker alone and the white term is held at zero.
    """
    points = [(checked("frequency", f, positive=True), checked("density", s, positive=True))
              for f, s in zip(hertz, density, strict=True)]
    points = [(f, s) for f, s in points if any(low <= f <= high for low, high in bands)]
    if len(points) < 3:
        raise ModelError(f"{len(points)} noise points in the bands, at least 3 are needed")

    # minimise sum ((flicker / f + white - s) / s)^2
    a11 = sum((1 / (f * s))**2 for f, s in points)
    a12 = sum(1 / (f * s * s) for f, s in points)
    a22 = sum(1 / (s * s) for f, s in points)
    b1 = sum(1 / (f * s) for f, s in points)
    b2 = sum(1 / s for f, s in points)
    determinant = a11 * a22 - a12 * a12
    if determinant <= 0:
        raise ModelError("noise points do not separate flicker from white")
    flicker = (b1 * a22 - b2 * a12) / determinant
    white = (a11 * b2 - a12 * b1) / determinant
    if white < 0:
        return b1 / a11, 0.0
    return flicker, white
