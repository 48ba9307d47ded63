"""Windowed-FFT SNDR and SFDR of a bitstream."""

from __future__ import annotations

from dataclasses import dataclass
from typing import Iterable

import numpy as np

BH4 = (0.35875, 0.48829, 0.14128, 0.01168)
OSR = 64
SIGNAL_HALF_WIDTH = 5     # signal = tone bin +- this many bins
FIRST_BAND_BIN = 2        # band bins FIRST_BAND_BIN .. N/(2 OSR)

# share of a bin-centred sinusoid's power in its peak bin (0.499)
PEAK_SHARE = BH4[0] ** 2 / (BH4[0] ** 2 + (BH4[1] ** 2 + BH4[2] ** 2 + BH4[3] ** 2) / 2)


class SpectrumError(Exception):
    """A sequence or setting from which SNDR/SFDR can't be computed."""


def blackman_harris(n: int) -> np.ndarray:
    """Periodic 4-term Blackman-Harris window of length n."""
    a0, a1, a2, a3 = BH4
    ph = 2 * np.pi * np.arange(n) / n
    return a0 - a1 * np.cos(ph) + a2 * np.cos(2 * ph) - a3 * np.cos(3 * ph)


def _check_n(n: int) -> None:
    if n < 16 or n & (n - 1):
        raise SpectrumError(f"record length {n} is not a power of two >= 16")


def band_edge_bin(n: int, osr: int = OSR) -> int:
    """Last band bin, N/(2 OSR)."""
    _check_n(n)
    if osr < 1 or n % (2 * osr):
        raise SpectrumError(f"N = {n} is not a multiple of 2 OSR = {2 * osr}")
    edge = n // (2 * osr)
    if edge < FIRST_BAND_BIN + 2 * SIGNAL_HALF_WIDTH + 2:
        raise SpectrumError(f"band of N = {n}, OSR = {osr} ends at bin {edge}: too few bins")
    return edge


def band_bins(n: int, osr: int = OSR) -> np.ndarray:
    """The band bins FIRST_BAND_BIN .. N/(2 OSR)."""
    return np.arange(FIRST_BAND_BIN, band_edge_bin(n, osr) + 1)


def is_prime(k: int) -> bool:
    if k < 2:
        return False
    if k % 2 == 0:
        return k == 2
    f = 3
    while f * f <= k:
        if k % f == 0:
            return False
        f += 2
    return True


def nearest_prime(x: float) -> int:
    """The prime nearest x; of two at equal distance, the lower."""
    lo = hi = int(np.floor(x))
    if hi < x:
        hi += 1
    while True:
        cands = [k for k in {lo, hi} if is_prime(k)]
        if cands:
            return min(cands, key=lambda k: (abs(k - x), k))
        lo -= 1
        hi += 1


def tone_bin(n: int, osr: int = OSR) -> int:
    """Test tone rule: the prime bin nearest fB/8 (fB = the band edge, bin N/(2 OSR))."""
    return nearest_prime(band_edge_bin(n, osr) / 8)


def bin_frequency(k: float, n: int, fs: float) -> float:
    return k * fs / n


def power_spectrum(x, remove_dc: bool = True) -> np.ndarray:
    """One-sided windowed power spectrum P[0 .. N/2], scaled so that white noise of variance s^2
    puts 2 s^2 / N in each bin on average and a sinusoid of amplitude A sums to A^2 / 2."""
    x = np.asarray(x, dtype=float)
    if x.ndim != 1:
        raise SpectrumError(f"expected a 1-D sequence, got shape {x.shape}")
    n = x.size
    _check_n(n)
    if not np.all(np.isfinite(x)):
        raise SpectrumError("sequence holds NaN or inf")
    w = blackman_harris(n)

    # remove the weighted mean first, because the main lobe spreads DC over bins 0 to 3 and the
    # band starts at bin 2 (without it a 0.01 FS offset beside a -3 dBFS tone reads 48 dB SNDR)
    if remove_dc:
        x = x - np.sum(w * x) / np.sum(w)
    spec = np.fft.rfft(w * x)
    p = 2.0 * np.abs(spec) ** 2 / (n * np.sum(w * w))
    p[0] /= 2.0
    p[-1] /= 2.0
    return p


@dataclass(frozen=True)
class Result:
    n: int
    osr: int
    tone_bin: int
    band_edge: int
    signal_power: float
    noise_power: float
    spur_bin: int
    spur_bin_power: float     # the largest band bin outside the signal bins, as it is
    sndr_db: float
    sfdr_dbc: float           # spur referred to a sinusoid (largest bin / PEAK_SHARE)
    sfdr_bin_dbc: float       # signal power / largest bin


def db(ratio: float) -> float:
    if not ratio > 0:
        raise SpectrumError(f"power ratio {ratio!r} is not positive")
    return float(10 * np.log10(ratio))


def sndr_db(signal_power: float, noise_power: float) -> float:
    """SNDR from a signal and a noise power."""
    if not (signal_power > 0 and noise_power > 0):
        raise SpectrumError(
            f"signal power {signal_power!r} or noise power {noise_power!r} is not positive")
    return db(signal_power / noise_power)


def analyse(p, n: int, osr: int = OSR, tone_bin: int | None = None) -> Result:
    """Signal, noise and spur of a one-sided power spectrum p (length n/2 + 1).

    tone_bin None takes the largest band bin as the tone.
    """
    p = np.asarray(p, dtype=float)
    if p.shape != (n // 2 + 1,):
        raise SpectrumError(f"power spectrum of {p.size} bins for N = {n}")
    band = band_bins(n, osr)
    edge = int(band[-1])
    if tone_bin is None:
        tone_bin = int(band[np.argmax(p[band])])
    tone_bin = int(tone_bin)
    if not band[0] <= tone_bin <= edge:
        raise SpectrumError(f"tone bin {tone_bin} outside the band bins {band[0]}..{edge}")
    sig = np.arange(max(tone_bin - SIGNAL_HALF_WIDTH, 0), tone_bin + SIGNAL_HALF_WIDTH + 1)
    noise_bins = band[(band < sig[0]) | (band > sig[-1])]
    signal_power = float(np.sum(p[sig]))
    noise_power = float(np.sum(p[noise_bins]))
    j = int(np.argmax(p[noise_bins]))
    spur_bin = int(noise_bins[j])
    spur = float(p[spur_bin])
    return Result(
        n=n, osr=osr, tone_bin=tone_bin, band_edge=edge,
        signal_power=signal_power, noise_power=noise_power,
        spur_bin=spur_bin, spur_bin_power=spur,
        sndr_db=sndr_db(signal_power, noise_power),
        sfdr_dbc=sndr_db(signal_power * PEAK_SHARE, spur),
        sfdr_bin_dbc=sndr_db(signal_power, spur),
    )


def sndr_sfdr(x, osr: int = OSR, tone_bin: int | None = None) -> Result:
    """SNDR and SFDR of a +-1 bitstream or any real sequence of power-of-two length."""
    x = np.asarray(x, dtype=float)
    return analyse(power_spectrum(x), x.size, osr, tone_bin)


@dataclass(frozen=True)
class Averaged:
    sndr_db: float
    signal_power: float    # mean over the records
    noise_power: float     # mean over the records
    records: tuple         # the per-record Results


def sndr_averaged(records: Iterable, osr: int = OSR, tone_bin: int | None = None) -> Averaged:
    """SNDR from the signal power and the noise power each averaged over several records
    (one per noise seed), each record measured as in `sndr_sfdr`."""
    res = tuple(sndr_sfdr(x, osr, tone_bin) for x in records)
    if not res:
        raise SpectrumError("no records to average")
    if len({r.tone_bin for r in res}) != 1:
        raise SpectrumError(f"records disagree on the tone bin: {[r.tone_bin for r in res]}")
    s = float(np.mean([r.signal_power for r in res]))
    q = float(np.mean([r.noise_power for r in res]))
    return Averaged(sndr_db(s, q), s, q, res)


__all__ = [
    "BH4", "OSR", "SIGNAL_HALF_WIDTH", "FIRST_BAND_BIN", "PEAK_SHARE", "SpectrumError",
    "blackman_harris", "band_edge_bin", "band_bins", "is_prime", "nearest_prime",
    "tone_bin", "bin_frequency", "power_spectrum", "Result", "db", "sndr_db", "analyse",
    "sndr_sfdr", "Averaged", "sndr_averaged",
]
