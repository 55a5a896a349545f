import math

import numpy as np

DECIMATION = 256
FULL_WORD = DECIMATION ** 2    # word at all ones
CLOCK_HZ = 1e6
VCM = 0.45
NOISE_SIGMAS = 6
LOOP_SPAN_STEPS = 2.0          # span of vi at the DAC edges, in integrator steps


# REFERENCE SINC2

def weights(decimation=DECIMATION):
    """Triangle over the previous frame and the current one: 0 to N - 1, then N down to 1."""
    rising = np.arange(decimation)
    return rising, decimation - rising


def frame_sums(values, decimation=DECIMATION):
    """Triangle-weighted sum for every complete frame of values, counted from reset.

    The first frame has no previous one, so its sum holds half the filter's memory. Integer input
    gives exact integer sums.
    """
    values = np.asarray(values)
    if values.dtype.kind in "biu":
        values = values.astype(np.int64)
    rising, falling = weights(decimation)
    frames = values.size // decimation
    sums = []
    for frame in range(frames):
        total = falling @ values[frame * decimation:(frame + 1) * decimation]
        if frame:
            total = total + rising @ values[(frame - 1) * decimation:frame * decimation]
        sums.append(total.item())
    return sums


def sinc2_words(bits, decimation=DECIMATION):
    bits = np.asarray(bits)
    if bits.size and not np.all(np.isin(bits, (0, 1))):
        raise ValueError("a bit is neither 0 nor 1")
    return [int(word) for word in frame_sums(bits.astype(np.int64), decimation)]


# MODEL TRANSFER

class Channel:
    """Noise-free ones density of the modulator model for its input current, edge by edge.

    It repeats the model's preamp step (one pole, clipped) and its charge balance between two DAC
    edges, so a word can be compared with the density that the model's own gain, offsets and pole
    call for.
    """

    def __init__(self, parameters):
        self.parameters = {name: float(value) for name, value in parameters.items()}
        p = self.parameters
        half = 0.5 / CLOCK_HZ
        self.settle = 1.0 - math.exp(-2.0 * math.pi * p["pole_hz"] * half)
        self.ratio = p["rdac_cint_s"] / p["rin_cint_s"]
        self.swing = p["vd_high"] - p["vd_low"]
        self.vp = None
        self.target = None

    def clipped(self, vp):
        return min(max(vp, self.parameters["vp_low"]), self.parameters["vp_high"])

    def edge(self, iin):
        """Steps the preamp at a clock edge with the input current held there, returns the vp that the
        following half period integrates."""
        if self.vp is None:
            self.target = self.parameters["vp_rest"] - self.parameters["z_ohm"] * iin
            self.vp = self.clipped(self.target)
            return self.vp
        self.vp = self.clipped(self.vp + self.settle * (self.target - self.vp))
        self.target = self.parameters["vp_rest"] - self.parameters["z_ohm"] * iin
        return self.vp

    def density(self, first_vp, second_vp):
        """Density that balances the charge over one bit period with vp held at first_vp, then second_vp."""
        p = self.parameters
        mean = 0.5 * (first_vp + second_vp)
        return ((p["vp_null"] - mean) * self.ratio + VCM - p["vd_low"]) / self.swing

    def gain_per_ampere(self):
        return self.parameters["z_ohm"] * self.ratio / self.swing


# ERROR BOUND

def error_terms(parameters, decimation=DECIMATION):
    """Largest distance in counts between a word and the triangle-weighted density, by cause.

    loop: at a density d from 0 to 1, vi at the decisions stays in a band 1 + |2d - 1| / 2 steps
    wide (at most 1.5), because the DAC moves half a period after its decision. The half period up
    to the DAC edge adds half a step, so vi at the DAC edges spans at most 2 steps. Summation by
    parts turns that span into decimation times it, because the triangle's weights rise by one a
    bit over one frame and fall by one a bit over the next.
    leak: A2's finite gain takes at most |vi - vcm| / gain of the input's charge, with vi held
    within its clip limits.
    noise: NOISE_SIGMAS times the deviation of the triangle sum of white per-cycle noise, which the
    preamp's pole can only lower.
    """
    p = {name: float(value) for name, value in parameters.items()}
    channel = Channel(p)
    swing = p["vd_high"] - p["vd_low"]
    reach = max(p["vi_high"] - VCM, VCM - p["vi_low"])
    leak_per_bit = reach * p["rdac_cint_s"] / (p["rin_cint_s"] * p["integrator_gain"] * swing)
    rising, falling = weights(decimation)
    spread = math.sqrt(float(rising @ rising + falling @ falling))
    sigma_a = p["noise_a_rthz"] * math.sqrt(CLOCK_HZ / 2)
    return {
        "loop": decimation * LOOP_SPAN_STEPS,
        "leak": decimation ** 2 * leak_per_bit,
        "noise": NOISE_SIGMAS * channel.gain_per_ampere() * sigma_a * spread,
    }


def error_bound(parameters, decimation=DECIMATION):
    return sum(error_terms(parameters, decimation).values())


# CHECKS

def exact_failures(words, bits, decimation=DECIMATION):
    """Indices of words that differ from the reference sinc2 of the same bits."""
    reference = sinc2_words(bits, decimation)
    if len(reference) < len(words):
        raise ValueError(f"{len(words)} words and only {len(reference)} complete frames of bits")
    return [index for index, word in enumerate(words) if word != reference[index]]


def input_failures(words, expected, bound, first=1):
    """Indices of words from first on that lie further than bound from the expected value."""
    if len(expected) < len(words):
        raise ValueError(f"{len(words)} words and only {len(expected)} expected values")
    return [index for index in range(first, len(words)) if abs(words[index] - expected[index]) > bound]
