"""The ideal second-order 1-bit feed-forward loop, one step a clock cycle."""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from . import spectrum

A1 = 0.25
A2 = 0.5
C1 = 8.0
C2 = 8.0
FS = 20e6          # clock frequency (T = 50 ns)
VREF_V = 0.5       # vrefp - vrefn: full scale +-0.5 V differential


@dataclass(frozen=True)
class LoopRun:
    v: np.ndarray    # bits, +1/-1, one per cycle
    x1: np.ndarray   # states x1[0 .. n] (n + 1 values: before each cycle and after the last)
    x2: np.ndarray


def run(u, vref: float = 1.0, a1: float = A1, a2: float = A2, c1: float = C1, c2: float = C2,
        x1: float = 0.0, x2: float = 0.0) -> LoopRun:
    """Run the loop on the input samples u from the states x1, x2. With vref = 1 the values are in
    full-scale units, with vref = 0.5 in volts differential."""
    u = np.asarray(u, dtype=float)
    n = u.size
    v = np.empty(n, dtype=int)
    s1 = np.empty(n + 1)
    s2 = np.empty(n + 1)
    s1[0], s2[0] = x1, x2
    for k, uk in enumerate(u.tolist()):
        w = uk + c1 * x1 + c2 * x2
        vk = 1 if w > 0 else -1
        v[k] = vk
        x1, x2 = x1 + a1 * (uk - vk * vref), x2 + a2 * x1
        s1[k + 1] = x1
        s2[k + 1] = x2
    return LoopRun(v, s1, s2)


def sine(n: int, amplitude: float, freq: float, fs: float = FS, phase: float = 0.0) -> np.ndarray:
    """u[k] = amplitude sin(2 pi freq k / fs + phase), k = 0 .. n-1."""
    return amplitude * np.sin(2 * np.pi * freq * np.arange(n) / fs + phase)


def dbfs(level_db: float) -> float:
    """Peak amplitude of a sine at level_db relative to full scale (1.0)."""
    return float(10 ** (level_db / 20))


def dc_mean(dcin: float, discard: int = 32, n: int = 512) -> float:
    """Bitstream mean over cycles discard .. discard+n-1 for a DC input (FS units)."""
    r = run(np.full(discard + n, float(dcin)))
    return float(np.mean(r.v[discard:]))


def held_x1_peak(x1_states, first: int = 32, n: int = 256) -> float:
    """Largest |held x1| over cycles first .. first+n-1. x1 held before phi1 falls in cycle k is
    x1[k], and before phi2 falls it is x1[k+1], so the window is x1[first .. first+n]."""
    x1_states = np.asarray(x1_states)
    if x1_states.size < first + n + 1:
        raise ValueError(f"need {first + n + 1} states, got {x1_states.size}")
    return float(np.max(np.abs(x1_states[first:first + n + 1])))


def swing_peak(level_db: float = -2.0, freq: float = FS / 256, first: int = 32, n: int = 256,
               vref: float = 1.0) -> float:
    """Held |x1| peak of the swing bench's stimulus (-2 dBFS at fs/256) on the ideal loop."""
    u = sine(first + n + 1, dbfs(level_db) * vref, freq)
    return held_x1_peak(run(u, vref=vref).x1, first, n)


def tone_sndr(level_db: float = -3.0, nfft: int = 2 ** 17, discard: int = 1024,
              osr: int = spectrum.OSR) -> spectrum.Result:
    """SNDR/SFDR of the loop at the test-tone bin (spectrum.tone_bin) after `discard` samples."""
    k = spectrum.tone_bin(nfft, osr)
    u = sine(discard + nfft, dbfs(level_db), k * FS / nfft)
    bits = run(u).v[discard:]
    return spectrum.sndr_sfdr(bits, osr, tone_bin=k)


__all__ = ["A1", "A2", "C1", "C2", "FS", "VREF_V", "LoopRun", "run", "sine", "dbfs", "dc_mean",
           "held_x1_peak", "swing_peak", "tone_sndr"]
