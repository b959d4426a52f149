"""Spectrum of a coherently sampled tone: SFDR, harmonics and SNDR."""

import numpy as np

# A coherent tone leaves only noise and distortion next to its bin. With a rectangular window, a
# tone off its bin by 0.3 % of a bin already puts -50 dBc into the neighbours.
LEAKAGE_LIMIT_DB = -50.0


def _db(ratio):
    return 20.0 * np.log10(ratio)


class Spectrum:
    """One-sided amplitude spectrum of N samples, bins 0 to N/2, without a window."""

    def __init__(self, samples):
        samples = np.asarray(samples, dtype=float)
        if samples.ndim != 1 or samples.size < 8:
            raise ValueError(f"need a one-dimensional record of at least 8 samples, got shape {samples.shape}")
        if not np.all(np.isfinite(samples)):
            raise ValueError("samples contain NaN or infinity")
        self.size = samples.size
        amplitude = np.abs(np.fft.rfft(samples - samples.mean())) * 2.0 / self.size
        if self.size % 2 == 0:
            amplitude[-1] /= 2.0
        amplitude[0] = 0.0
        self.amplitude = amplitude
        self.fundamental = int(np.argmax(amplitude))
        if amplitude[self.fundamental] == 0.0:
            raise ValueError("record has no tone")
        self._check_coherent()

    def _check_coherent(self):
        peak = self.amplitude[self.fundamental]
        for neighbour in (self.fundamental - 1, self.fundamental + 1):
            if 1 <= neighbour < self.amplitude.size and _db(self.amplitude[neighbour] / peak) > LEAKAGE_LIMIT_DB:
                raise ValueError(
                    f"tone leaks into bin {neighbour} ({_db(self.amplitude[neighbour] / peak):.1f} dBc), "
                    "the record is not coherent"
                )

    def harmonic_bin(self, order):
        """Bin of the given harmonic after folding about DC and N/2."""
        folded = (order * self.fundamental) % self.size
        return min(folded, self.size - folded)

    def harmonic_db(self, order):
        """Harmonic amplitude against the fundamental, in dBc (negative)."""
        spur = self.amplitude[self.harmonic_bin(order)]
        return _db(max(spur, np.finfo(float).tiny) / self.amplitude[self.fundamental])

    def sfdr_db(self):
        """Fundamental against the largest other bin, DC excluded."""
        others = np.delete(self.amplitude, [0, self.fundamental])
        return _db(self.amplitude[self.fundamental] / max(others.max(), np.finfo(float).tiny))

    def sndr_db(self):
        """Fundamental power against the power of every other bin, DC excluded."""
        power = self.amplitude**2
        rest = power.sum() - power[self.fundamental]
        return 10.0 * np.log10(power[self.fundamental] / max(rest, np.finfo(float).tiny))


def read_samples(path, count):
    """Reads one sample a line (the last column) and checks the count."""
    lines = [line.split() for line in open(path).read().splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path} is empty")
    try:
        samples = np.array([float(words[-1]) for words in lines])
    except ValueError as error:
        raise ValueError(f"{path} has a line that is not a number: {error}") from None
    if samples.size != count:
        raise ValueError(f"{path} has {samples.size} samples, expected {count}")
    return samples
