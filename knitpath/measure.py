"""Measurements on the benches' transient records."""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from .ideal import A1, A2, VREF_V
from .wave import WaveError, require, scale_of

DISCARD = 32          # cycles discarded after reset (dc, swing)
N_DC = 512            # cycles averaged by the dc bench (a run has DISCARD + N_DC = 544)
N_SWING = 256         # cycles of the held swing window after DISCARD
N_LOOP = 64           # cycles the loop bench checks
HOLD_BEFORE = 0.2e-9  # held samples: this long before each p1 and p2 falling edge
CM_TOL = 10e-3        # start-up: common modes within this of their targets
CM_FINAL = 8          # start-up: final common-mode errors are means over this many last cycles
VDD_SETTLED = 0.9     # start-up counts from vdd at this fraction of its final value

# summer capacitors per side and the rest of each top node's load: the comparator's input gate,
# the reset PMOS drain and 4 fF of wire, an estimate beside the gain that the loop bench measures
C_FF = 25e-15
C_X1 = 200e-15
C_X2 = 200e-15
C_TOP = 10e-15

# loop-check bands: a decision is judged only where the comparator sees more than W_BAND_CMP, and
# an x2 step may differ from a2 x1 by X2_BAND (an integrator slip or a dead x2 path is far larger)
W_BAND_CMP = 2e-3
X2_BAND = 2e-3

# an x1 step may differ from a1 (u - v vref) by X1_BAND: OTA1 at the gain row's 50 dB with beta
# 0.67 leaves up to 1.1 mV on the largest step and 1.4 mV of leakage at 0.3 V, and the top-plate
# switches' charge about 1 mV; one Ci1 unit of eight lost moves a step by 0.018 to 0.036 |u - v|.
X1_BAND = 5e-3
LOOP_FIRST = 0
LOOP_MIN_CHECKED = 0.5  # fewer decisions outside the band than this share of cycles: no check

# start-up pairs, each common mode and its reference
CM_TARGETS = (("cm1o", "vcm"), ("cm2o", "vcm"), ("cm1i", "vcmi"), ("cm2i", "vcmi"))


class MeasureError(Exception):
    """A record from which a figure can't be measured (never a zero or a pass)."""


def crossings(t, v, level, rising: bool = True) -> np.ndarray:
    """Times where v crosses `level` (a scalar or an array sampled with t), linearly interpolated.

    A sample exactly at the level counts as above it, so rising and falling crossings alternate.
    """
    t = np.asarray(t, dtype=float)
    d = np.asarray(v, dtype=float) - np.asarray(level, dtype=float)
    if d.shape != t.shape:
        raise MeasureError(f"crossings: {d.shape} values against {t.shape} times")
    hi = d >= 0
    if rising:
        idx = np.flatnonzero(~hi[:-1] & hi[1:])
    else:
        idx = np.flatnonzero(hi[:-1] & ~hi[1:])
    d0, d1 = d[idx], d[idx + 1]
    return t[idx] + (t[idx + 1] - t[idx]) * d0 / (d0 - d1)


def sample(t, v, at) -> np.ndarray:
    """v linearly interpolated at the times `at` (which must lie inside the record)."""
    t = np.asarray(t, dtype=float)
    at = np.asarray(at, dtype=float)
    if at.size and (at.min() < t[0] or at.max() > t[-1]):
        raise MeasureError(
            f"sample instant outside the record ({at.min():.4g}..{at.max():.4g} s "
            f"against {t[0]:.4g}..{t[-1]:.4g} s)")
    return np.interp(at, t, np.asarray(v, dtype=float))


def half_supply(wave) -> np.ndarray:
    """The digital threshold vdd/2, sample by sample."""
    require(wave, ["vdd"])
    return 0.5 * wave["vdd"]


def edges(wave, name: str, rising: bool) -> np.ndarray:
    """Crossings of column `name` through half supply."""
    require(wave, [name])
    return crossings(scale_of(wave), wave[name], half_supply(wave), rising)


@dataclass(frozen=True)
class Cycles:
    """Edge times of the framed cycles (one entry per cycle, cycle k at index k)."""

    p1_rise: np.ndarray
    p1_fall: np.ndarray
    p2_rise: np.ndarray
    p2_fall: np.ndarray

    def __len__(self) -> int:
        return len(self.p1_rise)

    @property
    def period(self) -> float:
        """Clock period: median spacing of the p1 rising edges."""
        if len(self) < 2:
            raise MeasureError("fewer than two cycles: no clock period")
        return float(np.median(np.diff(self.p1_rise)))

    @property
    def mid_p2(self) -> np.ndarray:
        """Midpoint of each cycle's phi2 (where dout is read)."""
        return 0.5 * (self.p2_rise + self.p2_fall)


def reset_release(wave) -> float:
    """Time rst falls below half supply for the last time.

    Fails when rst never falls, is high at the end, or falls before vdd reached 90 % of its final
    value (the cycles after such a release would run on a rising supply).
    """
    require(wave, ["time", "rst", "vdd"])
    t = wave["time"]
    falls = edges(wave, "rst", rising=False)
    if wave["rst"][-1] >= 0.5 * wave["vdd"][-1]:
        raise MeasureError("rst is still high at the end of the record")
    if falls.size == 0:
        raise MeasureError("rst never falls below half supply: no reset release")
    t_rel = float(falls[-1])
    vdd_at = float(sample(t, wave["vdd"], t_rel))
    if vdd_at < VDD_SETTLED * wave["vdd"][-1]:
        raise MeasureError(
            f"rst released at {t_rel:.4g} s with vdd at {vdd_at:.4g} V, below "
            f"{VDD_SETTLED:.0%} of its final {wave['vdd'][-1]:.4g} V")
    return t_rel


def frame_cycles(wave, t_start: float) -> Cycles:
    """Cycles beginning at the p1 rising edges after t_start. Each holds its p1 falling, p2 rising
    and p2 falling edges in that order before the next p1 rising edge, and a cycle whose p2 has
    not fallen by the end of the record is dropped."""
    require(wave, ["time", "p1", "p2", "vdd"])
    r1 = edges(wave, "p1", True)
    f1 = edges(wave, "p1", False)
    r2 = edges(wave, "p2", True)
    f2 = edges(wave, "p2", False)
    r1 = r1[r1 > t_start]
    if r1.size == 0:
        raise MeasureError(f"no p1 rising edge after {t_start:.4g} s")
    t_end = wave["time"][-1]
    bounds = np.append(r1, np.inf)
    out = {"p1_fall": [], "p2_rise": [], "p2_fall": []}
    kept = 0
    for k in range(r1.size):
        lo, hi = bounds[k], bounds[k + 1]
        inside = [e[(e > lo) & (e < hi)] for e in (f1, r2, f2)]
        counts = [x.size for x in inside]
        if counts != [1, 1, 1]:
            if k == r1.size - 1 and max(counts) <= 1 and counts[2] == 0:
                break  # the record ends inside this cycle: incomplete, dropped
            raise MeasureError(
                f"cycle {k} at {lo:.6g} s: {counts[0]} p1 falling, {counts[1]} p2 rising, "
                f"{counts[2]} p2 falling edges before the next p1 rising edge (expected one each)")
        a, b, c = (float(x[0]) for x in inside)
        if not (lo < a < b < c):
            raise MeasureError(
                f"cycle {k} at {lo:.6g} s: phases overlap or are out of order "
                f"(p1 fall {a:.6g}, p2 rise {b:.6g}, p2 fall {c:.6g} s)")
        out["p1_fall"].append(a)
        out["p2_rise"].append(b)
        out["p2_fall"].append(c)
        kept += 1
    if kept == 0:
        raise MeasureError(f"no complete cycle after {t_start:.4g} s (record ends {t_end:.4g} s)")
    return Cycles(r1[:kept].copy(), *(np.array(out[k]) for k in ("p1_fall", "p2_rise", "p2_fall")))


def cycles_after_reset(wave) -> Cycles:
    """Cycle k = 0, 1, ... from the k-th p1 rising edge after the reset release."""
    return frame_cycles(wave, reset_release(wave))


def need_cycles(cyc: Cycles, n: int, what: str) -> None:
    if len(cyc) < n:
        raise MeasureError(f"{what} needs {n} complete cycles, the record has {len(cyc)}")


def bits(wave, cyc: Cycles) -> np.ndarray:
    """One bit per cycle: dout read mid-phi2, +1 above half supply, -1 below."""
    require(wave, ["time", "dout", "vdd"])
    t = wave["time"]
    tm = cyc.mid_p2
    d = sample(t, wave["dout"], tm)
    thr = 0.5 * sample(t, wave["vdd"], tm)
    return np.where(d > thr, 1, -1).astype(int)


def bit_mean(b, discard: int = DISCARD, n: int = N_DC) -> float:
    """Mean of the bits of cycles discard .. discard+n-1."""
    b = np.asarray(b)
    if b.size < discard + n:
        raise MeasureError(f"bit mean needs {discard + n} cycles, got {b.size}")
    return float(np.mean(b[discard:discard + n]))


def dc_error(mean: float, dcin: float) -> float:
    """err = |mean - dcin|, dcin in full-scale units."""
    return abs(float(mean) - float(dcin))


def held_instants(cyc: Cycles, first: int, n: int, hold: float = HOLD_BEFORE):
    """Held-sample instants of cycles first .. first+n-1: before each p1 and p2 falling edge.

    Returns (times, cycle index, phase 1 or 2), interleaved in time order
    (cycle first p1, cycle first p2, cycle first+1 p1, ...).
    """
    need_cycles(cyc, first + n, "the held window")
    sl = slice(first, first + n)
    times = np.column_stack([cyc.p1_fall[sl] - hold, cyc.p2_fall[sl] - hold]).ravel()
    cycle = np.repeat(np.arange(first, first + n), 2)
    phase = np.tile([1, 2], n)
    return times, cycle, phase


def peak_abs(values) -> float:
    """Largest |value| (the sign of the worst sample doesn't matter)."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("peak of no samples")
    return float(np.max(np.abs(values)))


@dataclass(frozen=True)
class Swing:
    held_peak: float      # largest |held sample|
    cont_peak: float      # largest |value| over the window, continuous
    times: np.ndarray     # the held instants
    held: np.ndarray      # the held samples
    cycle: np.ndarray
    phase: np.ndarray


def swing(wave, cyc: Cycles, name: str, first: int = DISCARD, n: int = N_SWING,
          hold: float = HOLD_BEFORE) -> Swing:
    """Held and continuous peak of |column| over cycles first .. first+n-1.

    Held: sampled `hold` before each p1 and p2 falling edge (2n samples). Continuous: every
    record point from the p1 rising edge of cycle `first` to the p2 falling edge of the last
    cycle of the window, plus both ends interpolated.
    """
    require(wave, ["time", name])
    t = wave["time"]
    v = wave[name]
    times, cycle, phase = held_instants(cyc, first, n, hold)
    held = sample(t, v, times)
    t0 = cyc.p1_rise[first]
    t1 = cyc.p2_fall[first + n - 1]
    inside = v[(t >= t0) & (t <= t1)]
    ends = sample(t, v, [t0, t1])
    cont = peak_abs(np.concatenate([inside, ends]))
    return Swing(peak_abs(held), cont, times, held, cycle, phase)


def final_held(wave, cyc: Cycles, name: str, cycle: int, hold: float = HOLD_BEFORE) -> float:
    """The held value of `name` at the p2 falling edge of `cycle` (sampled `hold` before it)."""
    need_cycles(cyc, cycle + 1, "the final held value")
    return float(sample(wave["time"], wave[name], cyc.p2_fall[cycle] - hold))


# loop check

def summer_gain(cff: float = C_FF, c1: float = C_X1, c2: float = C_X2, ctop: float = C_TOP) -> float:
    """Comparator input difference per volt of w: the top node's share of the Cff path."""
    return cff / (cff + c1 + c2 + ctop)


def w_band(band_cmp: float = W_BAND_CMP) -> float:
    """The decision band in w (volts differential at the summer's inputs)."""
    return band_cmp / summer_gain()


@dataclass(frozen=True)
class Loop:
    cycle: np.ndarray     # the checked cycles
    u: np.ndarray
    x1: np.ndarray        # held before the p1 falling edge
    x2: np.ndarray
    x1_next: np.ndarray   # held before the p2 falling edge
    x2_next: np.ndarray
    w: np.ndarray
    bits: np.ndarray
    w_band: float
    x2_band: float
    x1_band: float = X1_BAND

    @property
    def judged(self) -> np.ndarray:
        return np.abs(self.w) > self.w_band

    @property
    def wrong(self) -> np.ndarray:
        """Decisions whose sign disagrees with w, inside the band or not."""
        return np.where(self.w > 0, 1, -1) != self.bits

    @property
    def misses(self) -> int:
        return int(np.sum(self.wrong & self.judged))

    @property
    def miss_w_max(self) -> float:
        """Largest |w| of a wrong decision, inside the band or not (0 if none)."""
        return float(np.max(np.abs(self.w[self.wrong]), initial=0.0))

    @property
    def x2_err(self) -> np.ndarray:
        return (self.x2_next - self.x2) - A2 * self.x1

    @property
    def x1_err(self) -> np.ndarray:
        return (self.x1_next - self.x1) - A1 * (self.u - self.bits * VREF_V)

    @property
    def x2_misses(self) -> int:
        return int(np.sum(np.abs(self.x2_err) > self.x2_band))

    @property
    def x1_misses(self) -> int:
        return int(np.sum(np.abs(self.x1_err) > self.x1_band))


def loop_check(wave, cyc: Cycles, first: int = LOOP_FIRST, n: int | None = None,
               hold: float = HOLD_BEFORE, band_cmp: float = W_BAND_CMP,
               x2_band: float = X2_BAND, x1_band: float = X1_BAND) -> Loop:
    """Check cycles first .. first+n-1 (n = None: every complete cycle) from the held states.

    With u, x1 and x2 held before p1 falls, w = u + (C1/Cff) x1 + (C2/Cff) x2, and the cycle's bit
    must equal sign(w) wherever |w| exceeds the band. x2 held before p2 falls must be x2 before p1
    falls plus a2 x1, and x1 held before p2 falls x1 before p1 falls plus a1 (u - v vref), each
    within its band.
    """
    require(wave, ["time", "u", "x1", "x2", "dout", "vdd"])
    if n is None:
        n = len(cyc) - first
    if n < 1:
        raise MeasureError(f"loop check: no cycle from {first} (the record has {len(cyc)})")
    need_cycles(cyc, first + n, "the loop check")
    t = wave["time"]
    sl = slice(first, first + n)
    ta = cyc.p1_fall[sl] - hold
    tb = cyc.p2_fall[sl] - hold
    u = sample(t, wave["u"], ta)
    x1 = sample(t, wave["x1"], ta)
    x2 = sample(t, wave["x2"], ta)
    x1_next = sample(t, wave["x1"], tb)
    x2_next = sample(t, wave["x2"], tb)
    w = u + (C_X1 / C_FF) * x1 + (C_X2 / C_FF) * x2
    chk = Loop(np.arange(first, first + n), u, x1, x2, x1_next, x2_next, w, bits(wave, cyc)[sl],
               w_band(band_cmp), x2_band, x1_band)
    judged = int(np.sum(chk.judged))
    if judged < LOOP_MIN_CHECKED * n:
        raise MeasureError(
            f"loop check: only {judged} of {n} decisions have |w| above the band "
            f"{chk.w_band:.4g} V: too few to judge the loop")
    return chk


def loop_figures(chk: Loop) -> list[tuple[str, float | int]]:
    """The figures the loop and swing benches print."""
    return [("loop_misses", chk.misses), ("x2_misses", chk.x2_misses),
            ("loop_checked", int(np.sum(chk.judged))),
            ("miss_w_max_v", chk.miss_w_max),
            ("miss_cmp_max_mv", 1e3 * summer_gain() * chk.miss_w_max),
            ("w_band_v", chk.w_band), ("w_band_cmp_mv", 1e3 * summer_gain() * chk.w_band),
            ("x2_err_max_mv", 1e3 * peak_abs(chk.x2_err)), ("x2_band_mv", 1e3 * chk.x2_band),
            ("x1_err_max_mv", 1e3 * peak_abs(chk.x1_err)), ("x1_misses", chk.x1_misses),
            ("x1_band_mv", 1e3 * chk.x1_band)]


@dataclass(frozen=True)
class Decision:
    gain: float           # least-squares comparator input difference per volt of w
    vc: np.ndarray        # comparator input difference as clkc starts to rise
    cmp_misses: int       # dout against sign(vc), |vc| above the band: the comparator's own
    summer_misses: int    # sign(vc) against sign(w), |w| above the band: the summer's


def decision_check(wave, cyc: Cycles, chk: Loop, band_cmp: float = W_BAND_CMP,
                   at_frac: float = 0.1) -> Decision:
    """Split the loop check at the comparator input: `vc` (v(cmp) - v(cmn)) is sampled where
    clkc first rises through `at_frac` of vdd in each checked cycle, before its kick."""
    require(wave, ["time", "vc", "clkc", "vdd"])
    t = wave["time"]
    rises = crossings(t, wave["clkc"], at_frac * wave["vdd"], rising=True)
    at = []
    for k in chk.cycle:
        inside = rises[(rises > cyc.p1_rise[k]) & (rises < cyc.p2_rise[k])]
        if inside.size != 1:
            raise MeasureError(f"cycle {k}: {inside.size} clkc rising edges in phi1 (expected one)")
        at.append(inside[0])
    vc = sample(t, wave["vc"], at)
    ww = float(np.dot(chk.w, chk.w))
    if ww <= 0:
        raise MeasureError("decision check: w is zero in every cycle")
    gain = float(np.dot(vc, chk.w)) / ww
    cmp_bad = (np.where(vc > 0, 1, -1) != chk.bits) & (np.abs(vc) > band_cmp)
    sum_bad = (np.sign(vc) != np.sign(chk.w)) & chk.judged
    return Decision(gain, vc, int(np.sum(cmp_bad)), int(np.sum(sum_bad)))


# start-up

def supply_up_time(wave, frac: float = VDD_SETTLED) -> float:
    """First time vdd reaches `frac` of its final (last-sample) value."""
    require(wave, ["time", "vdd"])
    t, vdd = wave["time"], wave["vdd"]
    final = float(vdd[-1])
    if final <= 0:
        raise MeasureError(f"final vdd {final:.4g} V: no supply")
    level = frac * final
    if vdd[0] >= level:
        raise MeasureError(
            f"vdd starts at {vdd[0]:.4g} V, already at {frac:.0%} of {final:.4g} V: "
            "no ramp recorded")
    ups = crossings(t, vdd, level, rising=True)
    return float(ups[0])


@dataclass(frozen=True)
class Startup:
    cycles: float         # clock periods from vdd at 90 % to the start of the settled cycle
    settled_cycle: int    # index of that cycle, counted from the first p1 edge after vdd at 90 %
    t_supply: float       # vdd at 90 %
    t_settled: float      # p1 rising edge of the settled cycle
    period: float         # median p1 period
    worst_err: np.ndarray  # per cycle, the largest |cm - target| over its samples (V)
    final_err: dict        # each common mode's mean signed error over the last CM_FINAL cycles (V)


def startup(wave, tol: float = CM_TOL, hold: float = HOLD_BEFORE) -> Startup:
    """Clock periods from vdd at 90 % of its final value until the first cycle from which on, to
    the end of the record, every common mode sampled `hold` before each p1 and p2 falling edge
    is within `tol` of its target (cm1o, cm2o -> vcm; cm1i, cm2i -> vcmi)."""
    cols = sorted({c for pair in CM_TARGETS for c in pair})
    require(wave, ["time", "vdd", "p1", "p2", *cols])
    t = wave["time"]
    t_up = supply_up_time(wave)
    cyc = frame_cycles(wave, t_up)
    period = cyc.period
    times = np.column_stack([cyc.p1_fall - hold, cyc.p2_fall - hold])  # (cycles, 2)
    worst = np.zeros(len(cyc))
    final = {}
    for cm, ref in CM_TARGETS:
        err = sample(t, wave[cm], times) - sample(t, wave[ref], times)
        worst = np.maximum(worst, np.abs(err).max(axis=1))
        final[cm] = float(err[-CM_FINAL:].mean())
    ok = worst <= tol
    if not ok[-1]:
        each = ", ".join(f"{cm} {v * 1e3:+.3g}" for cm, v in final.items())
        raise MeasureError(
            f"common modes not settled at the end of the record (last cycle off by "
            f"{worst[-1] * 1e3:.3g} mV > {tol * 1e3:.3g} mV; final errors {each} mV)")
    bad = np.flatnonzero(~ok)
    first_ok = int(bad[-1]) + 1 if bad.size else 0
    t_set = float(cyc.p1_rise[first_ok])
    return Startup((t_set - t_up) / period, first_ok, t_up, t_set, period, worst, final)


__all__ = [
    "DISCARD", "N_DC", "N_SWING", "N_LOOP", "HOLD_BEFORE", "CM_TOL", "CM_FINAL", "VDD_SETTLED",
    "CM_TARGETS",
    "MeasureError", "WaveError", "crossings", "sample", "half_supply", "edges", "Cycles",
    "reset_release", "frame_cycles", "cycles_after_reset", "need_cycles", "bits", "bit_mean",
    "dc_error", "held_instants", "peak_abs", "Swing", "swing", "final_held", "supply_up_time",
    "Startup", "startup", "C_FF", "C_X1", "C_X2", "C_TOP", "W_BAND_CMP", "X2_BAND", "X1_BAND", "LOOP_FIRST",
    "summer_gain", "w_band", "Loop", "loop_check", "loop_figures", "Decision", "decision_check",
]
