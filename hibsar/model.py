"""Behavioural model of hibsar: charge redistribution on two bridge arrays, the SAR loop and the correction."""

import dataclasses

BITS = 11
GROUPS = 11
MSB = (0, 1, 2, 3, 4, 5)
SAMPLING_UNIT = 6
LSB = (7, 8, 9, 10)
SAMPLED = MSB + (SAMPLING_UNIT,)
# capacitor switched after decision j, as the controller orders them: m5 .. m0, then l3 .. l0
SWITCH_ORDER = (5, 4, 3, 2, 1, 0, 10, 9, 8, 7)
UNITS = (1, 2, 4, 8, 16, 32, 1, 1, 2, 4, 8)
MID_SCALE = 1 << (BITS - 1)
SEGMENT = 32
PRESET_P = (0,)
PRESET_N = (1,)


@dataclasses.dataclass
class Side:
    """One array as seen from its top plate.

    weights[g] is the top-plate step for one volt on the bottom plate of group g. pedestal is the
    top plate's distance from vcm once its reset switch has opened. sampling, where it was measured,
    is the top plate's step for one volt of input; otherwise the sampled groups' weights add up to it.
    """

    weights: tuple
    pedestal: float = 0.0
    sampling: float = None

    def __post_init__(self):
        if len(self.weights) != GROUPS:
            raise ValueError(f"a side has {GROUPS} weights, not {len(self.weights)}")

    @property
    def gain(self):
        if self.sampling is not None:
            return self.sampling
        return sum(self.weights[group] for group in SAMPLED)

    @property
    def ratio(self):
        """r: LSB units that one MSB unit weighs (16 when the bridge is ideal)."""
        msb_unit = sum(self.weights[group] for group in MSB) / 63
        lsb_unit = sum(self.weights[group] for group in LSB) / 15
        return msb_unit / lsb_unit


@dataclasses.dataclass
class Converter:
    positive: Side
    negative: Side
    offset: float = 0.0
    vref: float = 0.8
    vcm: float = 0.4

    def sample(self, vinp, vinn):
        """Top plates once the sampling plates have returned to vcm."""
        topp = self.vcm + self.positive.pedestal + self.positive.gain * (self.vcm - vinp)
        topn = self.vcm + self.negative.pedestal + self.negative.gain * (self.vcm - vinn)
        return topp, topn

    def preset(self, positive_groups=PRESET_P, negative_groups=PRESET_N):
        """Top plates after a preset frame: the preset plates leave vref (P) or ground (N) for vcm."""
        topp = self.vcm + self.positive.pedestal + sum(self.positive.weights[group] * (self.vcm - self.vref) for group in positive_groups)
        topn = self.vcm + self.negative.pedestal + sum(self.negative.weights[group] * self.vcm for group in negative_groups)
        return topp, topn

    def switch(self, topp, topn, step, bit):
        """Top plates after the capacitor that follows decision step has switched on this decision."""
        group = SWITCH_ORDER[step]
        topp += self.positive.weights[group] * ((self.vref if bit else 0.0) - self.vcm)
        topn += self.negative.weights[group] * ((0.0 if bit else self.vref) - self.vcm)
        return topp, topn

    def search(self, topp, topn, noise=0.0, rng=None):
        """Eleven decisions from these top plates. The comparator's outp is high when topn - topp > offset.

        noise is the comparator's input-referred rms noise, drawn for every decision from rng (a random.Random).
        """
        if noise and rng is None:
            raise ValueError("comparator noise needs a seeded generator")
        raw = 0
        for step in range(BITS):
            bit = topn - topp + (rng.gauss(0.0, noise) if noise else 0.0) > self.offset
            raw = raw << 1 | bit
            if step < len(SWITCH_ORDER):
                topp, topn = self.switch(topp, topn, step, bit)
        return raw

    def convert(self, vinp, vinn, noise=0.0, rng=None):
        return self.search(*self.sample(vinp, vinn), noise, rng)

    def residue(self, vinp, vinn, raw):
        """topn - topp before the eleventh decision, with the capacitors switched as the first ten bits of raw say."""
        topp, topn = self.sample(vinp, vinn)
        for step in range(len(SWITCH_ORDER)):
            topp, topn = self.switch(topp, topn, step, raw >> (BITS - 1 - step) & 1)
        return topn - topp

    def staircase(self, step, steps, positive_groups=PRESET_P, negative_groups=PRESET_N, noise=0.0, rng=None):
        """Codes D[0..steps] of one calibration repeat: the preset, then a step onto topp before each conversion."""
        topp, topn = self.preset(positive_groups, negative_groups)
        codes = [self.search(topp, topn, noise, rng)]
        for _ in range(steps):
            topp += step
            codes.append(self.search(topp, topn, noise, rng))
        return codes


def correct(raw, word):
    """dout = (raw - w M) >> 1, with M the MSB steps below raw."""
    if not 0 <= raw < 1 << BITS or not 0 <= word < 16:
        raise ValueError(f"raw {raw} or word {word} out of range")
    return (raw - word * (raw // SEGMENT)) >> 1


def missing_codes(codes):
    """Nmc at the first falling crossing of mid-scale: D[n-1] - D[n] - 1, or None without a crossing."""
    for before, after in zip(codes, codes[1:]):
        if before >= MID_SCALE > after:
            return before - after - 1
    return None


def calibration_word(counts):
    """w = (sum of Nmc over the repeats + 4) >> 3, as the controller averages eight repeats."""
    if len(counts) != 8 or any(count is None or count < 0 for count in counts):
        raise ValueError(f"calibration needs eight counts, not {counts}")
    return (sum(counts) + 4) >> 3


def calibrate(converter, step, steps=192, limit=8, noise=0.0, rng=None):
    """The word that the controller computes from eight repeats, or None where it would fail.

    Each repeat is a fresh staircase with its own comparator noise. Without noise every repeat is alike.
    """
    counts = []
    for _ in range(8 if noise else 1):
        count = missing_codes(converter.staircase(step, steps, noise=noise, rng=rng))
        if count is None or count > limit:
            return None
        counts.append(count)
    return calibration_word(counts if noise else counts * 8)


def ideal_side(gap=0.0, gain=0.97, parasitic=0.0):
    """A side whose LSB unit weighs 16 / (16 - gap / 2) of its ideal share: gap codes missing at each MSB boundary."""
    ratio = 16 - gap / 2
    msb_unit = gain / 64
    lsb_unit = msb_unit / ratio
    return Side(tuple(msb_unit * UNITS[group] if group in SAMPLED else lsb_unit * UNITS[group] for group in range(GROUPS)), parasitic)
