"""Synthetic bench records with known answers, for the measurement tests.

Every column is piecewise linear with all its breakpoints on one shared time grid, so the
measurement's linear interpolation reproduces the intended values and edge times exactly.

Clock cycle c (c = 0, 1, ...) starts at t0 = OFFSET + c T; within it (ns after t0):
    p1 rises 0.0-0.1 (crossing 0.05), falls 24.0-24.1 (crossing 24.05)
    p2 rises 25.0-25.1 (crossing 25.05), falls 49.0-49.1 (crossing 49.05)
    dout ramps 24.6-24.7 to this cycle's bit (holds through phi2 and the next phi1)
    a phase signal (x1, x2, common modes) is h1 from 0.5 to 24.0, ramps to j1 by 24.3 (just after
    the p1 falling edge), steps to the kick q at 25.2, settles to h2 at 35.0, holds to 49.0,
    ramps to j2 by 49.3, and reaches the next cycle's h1 at 0.5.
Held samples (0.2 ns before the falling crossings) are at 23.85 and 48.85 ns: h1 and h2. A
sample 0.2 ns after a falling crossing (24.25, 49.25) reads mostly j1, j2.
"""

from __future__ import annotations

import numpy as np

T = 50e-9
NS = 1e-9
OFFSET = 10 * NS
# Per-cycle breakpoints (ns after t0).
GRID = np.array([0.0, 0.1, 0.5, 24.0, 24.1, 24.3, 24.6, 24.7, 25.0, 25.1, 25.2, 35.0,
                 49.0, 49.1, 49.3])
P1_RISE, P1_FALL, P2_RISE, P2_FALL = 0.05, 24.05, 25.05, 49.05
MID_P2 = 0.5 * (P2_RISE + P2_FALL)


def cycle_start(c):
    return OFFSET + np.asarray(c) * T


def time_grid(ncyc: int, extra=()) -> np.ndarray:
    t = (cycle_start(np.arange(ncyc))[:, None] + GRID[None, :] * NS).ravel()
    t = np.concatenate([[0.0], t, np.asarray(extra, dtype=float), [cycle_start(ncyc) - 0.5 * NS]])
    return np.unique(t)


def pwl(t, bt, bv):
    return np.interp(t, np.asarray(bt, dtype=float), np.asarray(bv, dtype=float))


def logic_phase(ncyc: int, which: int):
    """Breakpoints of p1 (which=1) or p2 (which=2) as 0/1 logic."""
    a, b = (0.0, 24.0) if which == 1 else (25.0, 49.0)
    bt, bv = [0.0], [0.0]
    for c in range(ncyc):
        t0 = cycle_start(c) / NS
        bt += [t0 + a, t0 + a + 0.1, t0 + b, t0 + b + 0.1]
        bv += [0, 1, 1, 0]
    return np.array(bt) * NS, np.array(bv, dtype=float)


def bit_signal(bits_per_cycle):
    """Breakpoints of dout (0/1 logic): low until the first decision."""
    bt, bv = [0.0], [0.0]
    prev = 0.0
    for c, b in enumerate(bits_per_cycle):
        t0 = cycle_start(c) / NS
        lvl = 1.0 if b > 0 else 0.0
        bt += [t0 + 24.6, t0 + 24.7]
        bv += [prev, lvl]
        prev = lvl
    return np.array(bt) * NS, np.array(bv)


def phase_signal(h1, h2, q=None, j1=None, j2=None, start=0.0):
    """Breakpoints of a held phase signal over clock cycles 0 .. len(h1)-1 (see module doc)."""
    h1 = np.asarray(h1, dtype=float)
    h2 = np.asarray(h2, dtype=float)
    q = h2 if q is None else np.asarray(q, dtype=float)
    j1 = h1 if j1 is None else np.asarray(j1, dtype=float)
    j2 = h2 if j2 is None else np.asarray(j2, dtype=float)
    bt, bv = [0.0], [start]
    for c in range(h1.size):
        t0 = cycle_start(c) / NS
        bt += [t0 + 0.5, t0 + 24.0, t0 + 24.3, t0 + 25.1, t0 + 25.2, t0 + 35.0, t0 + 49.0, t0 + 49.3]
        bv += [h1[c], h1[c], j1[c], j1[c], q[c], h2[c], h2[c], j2[c]]
    return np.array(bt) * NS, np.array(bv)


def record(ncyc: int, vdd=1.2, vdd_ramp=100 * NS, rst_cycles: int = 6, bits=None,
           x1=None, x2=None, extra_cols=None, rst=True):
    """A dc/swing-style record of `ncyc` clock cycles.

    rst is high from the start and falls in the phi2 of clock cycle rst_cycles-1, so measured
    cycle k is clock cycle rst_cycles + k. `bits`, `x1`, `x2` are indexed by clock cycle; x1 and
    x2 are dicts of phase_signal arguments. vdd ramps linearly from 0 over vdd_ramp.
    """
    tr = cycle_start(rst_cycles - 1) + 30 * NS
    t = time_grid(ncyc, extra=[vdd_ramp, tr, tr + 0.1 * NS])
    v_dd = pwl(t, [0.0, vdd_ramp], [0.0, vdd])
    cols = {"time": t, "vdd": v_dd}
    for name, which in (("p1", 1), ("p2", 2)):
        cols[name] = v_dd * pwl(t, *logic_phase(ncyc, which))
    if rst:
        cols["rst"] = v_dd * pwl(t, [0.0, tr, tr + 0.1 * NS], [1.0, 1.0, 0.0])
    else:
        cols["rst"] = np.zeros_like(t)
    if bits is not None:
        cols["dout"] = v_dd * pwl(t, *bit_signal(bits))
    for name, spec in (("x1", x1), ("x2", x2)):
        if spec is not None:
            cols[name] = pwl(t, *phase_signal(**spec))
    for name, fn in (extra_cols or {}).items():
        cols[name] = fn(t)
    return cols


def held_times(c, phase):
    """Held instants of clock cycle c (phase 1 or 2)."""
    return cycle_start(c) + ((P1_FALL if phase == 1 else P2_FALL) - 0.2) * NS


def startup_record(ncyc: int, vdd_bt, vdd_bv, cm_err, vcm=0.61, vcmi=0.245, junk=0.05,
                   rst_until=None):
    """A start-up record: vdd PWL (breakpoints vdd_bt, vdd_bv), phases scaled by vdd, and the
    four common modes cm1o, cm1i, cm2o, cm2i = target + error. cm_err maps each name to
    (e1, e2): its held errors (V) per clock cycle before the p1 and the p2 falling edge. Just
    after each falling edge every common mode is off by `junk`; the phi2 kick is off by 3 junk.
    vcm and vcmi are the pin levels (not the nominal 0.60 / 0.25 V on purpose).
    """
    t = time_grid(ncyc, extra=vdd_bt)
    v_dd = pwl(t, vdd_bt, vdd_bv)
    cols = {"time": t, "vdd": v_dd}
    for name, which in (("p1", 1), ("p2", 2)):
        cols[name] = v_dd * pwl(t, *logic_phase(ncyc, which))
    if rst_until is not None:
        cols["rst"] = v_dd * pwl(t, [0.0, rst_until, rst_until + 0.1 * NS], [1.0, 1.0, 0.0])
    cols["vcm"] = np.full_like(t, vcm)
    cols["vcmi"] = np.full_like(t, vcmi)
    targets = {"cm1o": vcm, "cm2o": vcm, "cm1i": vcmi, "cm2i": vcmi}
    for name, target in targets.items():
        e1, e2 = (np.asarray(e, dtype=float) for e in cm_err[name])
        jj = np.full(ncyc, target + junk)
        cols[name] = pwl(t, *phase_signal(target + e1, target + e2, q=np.full(ncyc, target + 3 * junk),
                                          j1=jj, j2=jj, start=0.0))
    return cols


def held_constant(ncyc: int, values):
    """Breakpoints of a signal that holds values[c] through clock cycle c, stepping at its
    start (0.0-0.1 ns)."""
    bt, bv = [0.0], [float(values[0])]
    for c in range(ncyc):
        t0 = cycle_start(c) / NS
        prev = values[c - 1] if c else values[0]
        bt += [t0, t0 + 0.1]
        bv += [prev, values[c]]
    return np.array(bt) * NS, np.array(bv, dtype=float)


def loop_states(u, rst_cycles: int, flip=(), x2_slip=None, c2: float = 8.0, a1: float = 0.25,
                x1_slip=None):
    """The ideal loop (a1 = 0.25, a2 = 0.5, c1 = 8, Vref 0.5 V) run on u (one value a clock
    cycle), states zero through the reset. Decisions in `flip` (clock cycles) are inverted;
    x2_slip and x1_slip = (clock cycle, volts) add to that cycle's x2 or x1 step. c2 = 0 decides
    as a loop whose x2 path is dead, while x2 still integrates; a1 integrates x1 at another
    coefficient.
    Returns bits, x1 and x2 (n + 1 states: before each cycle and after the last) and w."""
    n = len(u)
    bits = -np.ones(n, dtype=int)
    x1 = np.zeros(n + 1)
    x2 = np.zeros(n + 1)
    w = np.zeros(n)
    for c in range(n):
        if c < rst_cycles:
            continue
        w[c] = u[c] + 8.0 * x1[c] + 8.0 * x2[c]
        seen = u[c] + 8.0 * x1[c] + c2 * x2[c]
        bits[c] = 1 if seen > 0 else -1
        if c in flip:
            bits[c] = -bits[c]
        x1[c + 1] = x1[c] + a1 * (u[c] - 0.5 * bits[c])
        x2[c + 1] = x2[c] + 0.5 * x1[c]
        if x2_slip is not None and c == x2_slip[0]:
            x2[c + 1] += x2_slip[1]
        if x1_slip is not None and c == x1_slip[0]:
            x1[c + 1] += x1_slip[1]
    return bits, x1, x2, w


def loop_record(u, rst_cycles: int = 6, vc_gain=None, vc_flip=(), **kw):
    """A swing/loop record of the ideal loop on u (see loop_states): held states h1 = x[c],
    h2 = x[c + 1], kicks and junk just after each edge. With vc_gain, also the comparator input
    vc = vc_gain w (inverted in the clock cycles vc_flip) held through phi1, and clkc rising
    24.0-24.1 ns and falling 25.1-25.2 ns of every cycle."""
    u = np.asarray(u, dtype=float)
    n = u.size
    bits, x1, x2, w = loop_states(u, rst_cycles, **kw)
    junk = np.where(np.arange(n) % 2, 0.3, -0.3)
    sx = {name: dict(h1=x[:-1], h2=x[1:], q=x[1:] + junk, j1=x[:-1] - junk, j2=x[1:] + junk)
          for name, x in (("x1", x1), ("x2", x2))}
    extra = {"u": lambda t: pwl(t, *held_constant(n, u))}
    if vc_gain is not None:
        vc = vc_gain * w
        vc[list(vc_flip)] *= -1
        extra["vc"] = lambda t: pwl(t, *phase_signal(vc, -vc, q=3 * vc, j1=vc, j2=-vc))
        bt, bv = [0.0], [0.0]
        for c in range(n):
            t0 = cycle_start(c) / NS
            bt += [t0 + 24.0, t0 + 24.1, t0 + 25.1, t0 + 25.2]
            bv += [0.0, 1.0, 1.0, 0.0]
        ck = (np.array(bt) * NS, np.array(bv))
        extra["clkc"] = lambda t: pwl(t, *ck)
    cols = record(n, rst_cycles=rst_cycles, bits=bits, x1=sx["x1"], x2=sx["x2"], extra_cols=extra)
    if "clkc" in cols:
        cols["clkc"] = cols["clkc"] * cols["vdd"]
    return cols, bits, w
