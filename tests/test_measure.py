"""knitpath.measure on synthetic records with known answers (tests/cases/synthwave.py)."""

import sys
from pathlib import Path

import numpy as np
import pytest

from knitpath import measure as m

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import synthwave as sw  # noqa: E402

NS = 1e-9
RST = 6                   # clock cycles in reset: measured cycle k is clock cycle RST + k
NCYC = RST + 544


def clock(k):
    """Clock cycle of measured cycle k."""
    return RST + k


# ---------------------------------------------------------------- crossings

def test_crossings_rising_and_falling():
    t = np.arange(5.0)
    v = np.array([0.0, 2.0, 0.0, 2.0, 0.0])
    np.testing.assert_allclose(m.crossings(t, v, 1.0, rising=True), [0.5, 2.5])
    np.testing.assert_allclose(m.crossings(t, v, 1.0, rising=False), [1.5, 3.5])
    # Unequal slopes: the interpolation, not the midpoint.
    np.testing.assert_allclose(m.crossings([0, 1], [0, 4], 1.0), [0.25])
    np.testing.assert_allclose(m.crossings([0, 1], [4, 0], 1.0, rising=False), [0.75])


def test_crossings_level_per_sample():
    # v constant 0.7; level = vdd/2 with vdd stepping 1.2 -> 1.6 between t=1 and t=2.
    t = np.arange(4.0)
    level = 0.5 * np.array([1.2, 1.2, 1.6, 1.6])
    np.testing.assert_allclose(m.crossings(t, np.full(4, 0.7), level, rising=False), [1.5])
    assert m.crossings(t, np.full(4, 0.7), level, rising=True).size == 0


def test_crossings_touching_the_level_alternate():
    t = np.arange(3.0)
    v = np.array([0.0, 1.0, 0.0])
    assert m.crossings(t, v, 1.0, True).tolist() == [1.0]
    assert m.crossings(t, v, 1.0, False).tolist() == [1.0]


# ---------------------------------------------------------------- framing

def test_cycles_from_reset_release():
    w = sw.record(NCYC, bits=np.ones(NCYC))
    cyc = m.cycles_after_reset(w)
    assert len(cyc) == 544
    t0 = sw.cycle_start(clock(np.arange(544)))
    np.testing.assert_allclose(cyc.p1_rise, t0 + sw.P1_RISE * NS, rtol=0, atol=1e-15)
    np.testing.assert_allclose(cyc.p1_fall, t0 + sw.P1_FALL * NS, rtol=0, atol=1e-15)
    np.testing.assert_allclose(cyc.p2_rise, t0 + sw.P2_RISE * NS, rtol=0, atol=1e-15)
    np.testing.assert_allclose(cyc.p2_fall, t0 + sw.P2_FALL * NS, rtol=0, atol=1e-15)
    assert cyc.period == pytest.approx(50e-9, rel=1e-9)


def test_cycles_count_from_the_last_release():
    w = sw.record(NCYC, bits=np.ones(NCYC))
    t = w["time"]
    # A second reset pulse over clock cycles 10..12: cycle 0 is then clock cycle 13.
    a, b = sw.cycle_start(10) + 30 * NS, sw.cycle_start(12) + 30 * NS
    on = (t > a) & (t < b)
    w["rst"] = np.where(on, w["vdd"], w["rst"])
    cyc = m.cycles_after_reset(w)
    assert cyc.p1_rise[0] == pytest.approx(sw.cycle_start(13) + sw.P1_RISE * NS, abs=1e-15)
    assert len(cyc) == NCYC - 13


def test_incomplete_last_cycle_dropped():
    w = sw.record(NCYC, bits=np.ones(NCYC))
    keep = w["time"] < sw.cycle_start(NCYC - 1) + 40 * NS   # ends inside the last phi2
    w = {k: v[keep] for k, v in w.items()}
    assert len(m.cycles_after_reset(w)) == 543


@pytest.mark.parametrize("change, message", [
    ("rst_high_at_end", "still high at the end"),
    ("rst_never", "never falls"),
    ("rst_early", "below 90% of its final"),
    ("overlap", "overlap"),
    ("glitch", "cycle 40 at .*expected one each"),
    ("glitch2", "cycle 40 at .*2 p2 rising, 2 p2 falling"),
])
def test_framing_refuses(change, message):
    w = sw.record(NCYC, bits=np.ones(NCYC))
    t = w["time"]
    if change == "rst_high_at_end":
        w["rst"] = np.where(t > sw.cycle_start(NCYC - 3), w["vdd"], w["rst"])
    elif change == "rst_never":
        w["rst"] = np.zeros_like(t) - 1.0   # never above half supply
    elif change == "rst_early":
        # Released at 70 ns while vdd (0 -> 1.2 V over 100 ns) is at 0.84 V, below 90 %.
        w["rst"] = np.where(t < 70 * NS, w["vdd"], 0.0)
    elif change == "overlap":
        c = sw.cycle_start(clock(40))   # p2 of cycle 40 rises at 20 ns, before p1 falls
        w["p2"] = np.where((t >= c + 20 * NS) & (t <= c + 49.0 * NS), w["vdd"], w["p2"])
    elif change == "glitch":
        c = sw.cycle_start(clock(40))   # p1 drops and recovers inside phi1 of cycle 40
        i = np.flatnonzero((t > c) & (t < c + 24 * NS))[1]
        w["p1"][i] = 0.0
    elif change == "glitch2":
        c = sw.cycle_start(clock(40))   # p2 drops and recovers inside phi2 of cycle 40
        i = np.flatnonzero((t > c + 26 * NS) & (t < c + 49 * NS))[0]
        w["p2"][i] = 0.0
    with pytest.raises(m.MeasureError, match=message):
        m.cycles_after_reset(w)


# ---------------------------------------------------------------- bits

def known_bits(seed=3):
    """Bits by clock cycle, chosen so a window shifted by one cycle, or read at phi1 (the
    previous cycle's bit), gives another mean."""
    b = np.random.default_rng(seed).choice([-1, 1], NCYC)
    b[clock(31)], b[clock(32)] = 1, -1
    b[clock(543)] = -1
    return b


def test_bits_read_mid_phi2():
    b = known_bits()
    w = sw.record(NCYC, bits=b)
    cyc = m.cycles_after_reset(w)
    got = m.bits(w, cyc)
    np.testing.assert_array_equal(got, b[RST:])
    mean = m.bit_mean(got)
    assert mean == pytest.approx(np.mean(b[clock(32):clock(544)]), abs=0)
    # Shifted windows, phi1 reading and a swapped sign all differ from it.
    assert mean != np.mean(b[clock(31):clock(543)])
    assert mean != 0


def test_bits_phi1_reading_would_differ():
    # The same record read mid-phi1 gives the previous cycle's bit: check the test can tell.
    b = known_bits()
    w = sw.record(NCYC, bits=b)
    cyc = m.cycles_after_reset(w)
    mid_p1 = 0.5 * (cyc.p1_rise + cyc.p1_fall)
    at_p1 = np.where(m.sample(w["time"], w["dout"], mid_p1) > 0.6, 1, -1)
    assert not np.array_equal(at_p1, m.bits(w, cyc))
    np.testing.assert_array_equal(at_p1[1:], b[RST:-1])


def test_bits_threshold_follows_vdd():
    # dout high level fixed at 0.7 V: a 0 while vdd = 1.6 V (0.7 < 0.8), a 1 once vdd = 1.2 V.
    b = np.ones(NCYC, dtype=int)
    w = sw.record(NCYC, bits=b)
    t = w["time"]
    w["dout"] = np.where(w["dout"] > 0.6, 0.7, 0.0)
    step = sw.cycle_start(clock(100))
    w["vdd"] = np.where((t >= 100 * NS) & (t < step), 1.6, w["vdd"])
    got = m.bits(w, m.cycles_after_reset(w))
    assert (got[:100] == -1).all() and (got[100:] == 1).all()


def test_bit_mean_window_and_shortage():
    b = -np.ones(600, dtype=int)
    b[32:32 + 384] = 1             # 384 ones, 128 minus ones in the window
    b[:32] = 1                     # discarded
    b[544:] = 1                    # after the window
    assert m.bit_mean(b) == 0.5
    assert m.bit_mean(b, discard=32, n=256) == 1.0
    with pytest.raises(m.MeasureError, match="544"):
        m.bit_mean(b[:543])


@pytest.mark.parametrize("mean, dcin, err", [(0.5, 0.48, 0.02), (0.48, 0.5, 0.02),
                                             (-0.25, 0.25, 0.5), (0.25, -0.25, 0.5)])
def test_dc_error_both_orders(mean, dcin, err):
    assert m.dc_error(mean, dcin) == pytest.approx(err)


# ---------------------------------------------------------------- held swing

def swing_record(peak_at, peak_value, rng_seed=5):
    """x1 held values small (|x| <= 0.1) except one planted peak; larger values outside the
    window (measured cycles 31 and 288), junk just after every falling edge (0.4), kicks 0.45
    at most inside the window and 0.6 outside it."""
    rng = np.random.default_rng(rng_seed)
    n = NCYC
    h1 = rng.uniform(-0.1, 0.1, n)
    h2 = rng.uniform(-0.1, 0.1, n)
    q = rng.uniform(-0.3, 0.3, n)
    j1 = np.where(np.arange(n) % 2, 0.4, -0.4)
    j2 = -j1
    for c in (clock(31), clock(288)):
        h1[c], h2[c], q[c] = -0.5, 0.5, 0.6
    q[clock(200)] = -0.45
    cyc_k, phase = peak_at
    (h1 if phase == 1 else h2)[clock(cyc_k)] = peak_value
    x1 = dict(h1=h1, h2=h2, q=q, j1=j1, j2=j2)
    return sw.record(n, bits=np.ones(n), x1=x1), x1


@pytest.mark.parametrize("peak_at, peak_value, other_at, other_value", [
    ((32, 1), -0.3, (287, 2), 0.2),      # larger negative first, smaller positive last
    ((287, 2), 0.3, (32, 1), -0.2),      # larger positive last, smaller negative first
    ((100, 2), -0.25, (101, 1), 0.24),
    ((101, 1), 0.25, (100, 2), -0.24),
])
def test_held_peak_known(peak_at, peak_value, other_at, other_value):
    w, x1 = swing_record(peak_at, peak_value)
    (x1["h1"] if other_at[1] == 1 else x1["h2"])[clock(other_at[0])] = other_value
    w = sw.record(NCYC, bits=np.ones(NCYC), x1=x1)
    cyc = m.cycles_after_reset(w)
    s = m.swing(w, cyc, "x1")
    assert s.held.size == 512
    assert s.held_peak == pytest.approx(abs(peak_value), abs=1e-12)
    assert s.cont_peak == pytest.approx(0.45, abs=1e-12)
    # The instants: 0.2 ns before each falling edge of cycles 32 .. 287, in time order.
    c = clock(np.arange(32, 288))
    want = np.column_stack([sw.held_times(c, 1), sw.held_times(c, 2)]).ravel()
    np.testing.assert_allclose(s.times, want, rtol=0, atol=1e-15)
    np.testing.assert_array_equal(s.cycle[:4], [32, 32, 33, 33])
    np.testing.assert_array_equal(s.phase[:4], [1, 2, 1, 2])
    np.testing.assert_allclose(s.held[::2], x1["h1"][c], atol=1e-12)
    np.testing.assert_allclose(s.held[1::2], x1["h2"][c], atol=1e-12)


def test_sampling_after_the_edge_would_differ():
    w, _ = swing_record((100, 1), 0.3)
    cyc = m.cycles_after_reset(w)
    before = m.swing(w, cyc, "x1")
    after = m.swing(w, cyc, "x1", hold=-0.2 * NS)   # what a swapped edge would read
    assert before.held_peak == pytest.approx(0.3, abs=1e-12)
    assert after.held_peak > 0.33


def test_swing_needs_the_window():
    w, _ = swing_record((100, 1), 0.3)
    keep = w["time"] < sw.cycle_start(clock(287)) + 40 * NS   # cycle 287 incomplete
    w = {k: v[keep] for k, v in w.items()}
    with pytest.raises(m.MeasureError, match="288 complete cycles"):
        m.swing(w, m.cycles_after_reset(w), "x1")


def test_final_held_reads_p2_of_the_last_cycle():
    x1 = dict(h1=np.full(NCYC, -0.11), h2=np.full(NCYC, 0.05), j1=np.full(NCYC, 0.3),
              j2=np.full(NCYC, -0.3))
    x1["h2"][clock(543)] = 0.0123
    x1["h1"][clock(543)] = -0.0456
    w = sw.record(NCYC, bits=np.ones(NCYC), x1=x1)
    cyc = m.cycles_after_reset(w)
    assert m.final_held(w, cyc, "x1", 543) == pytest.approx(0.0123, abs=1e-12)


def test_peak_abs_both_orders():
    assert m.peak_abs([0.1, -0.3, 0.2]) == 0.3
    assert m.peak_abs([-0.2, 0.3, -0.1]) == 0.3
    with pytest.raises(m.MeasureError):
        m.peak_abs([])


# ---------------------------------------------------------------- start-up

SU_NCYC = 60
# vdd: 0 -> 1.0 V over 800 ns, then to its final 1.1 V at 1000 ns. 90 % of 1.1 V = 0.99 V is
# reached at 792 ns (90 % of a typed 1.2 V would be 980 ns). The first p1 rising edge after it
# is clock cycle 16's (810.05 ns): start-up cycle j is clock cycle 16 + j.
SU_BT = [0.0, 800 * NS, 1000 * NS]
SU_BV = [0.0, 1.0, 1.1]
SU_T90 = 792 * NS
SU_FIRST = 16


def cm_zero(z):
    return {n: (z, z) for n in ("cm1o", "cm1i", "cm2o", "cm2i")}


def su_errors(settle):
    """Held common-mode errors by clock cycle; the last violation is in start-up cycle
    settle - 1, so the answer is `settle`."""
    z = np.zeros(SU_NCYC)
    err = {n: (z.copy(), z.copy()) for n in ("cm1o", "cm1i", "cm2o", "cm2i")}
    j = SU_FIRST
    err["cm1o"][0][:j + 4] = 0.05          # off until start-up cycle 4
    err["cm1o"][1][:j + 4] = 0.05
    err["cm2o"][0][:] = 0.0099             # inside the 10 mV bound, both signs
    err["cm2o"][1][:] = -0.0099
    err["cm2i"][1][:j + 7] = -0.02
    err["cm1i"][0][j + settle - 3] = 0.012   # one late excursion before p1 falls ...
    err["cm2i"][1][j + settle - 1] = -0.011  # ... and the last one before p2 falls
    return err


@pytest.mark.parametrize("settle", [9, 14])
def test_startup_known(settle):
    w = sw.startup_record(SU_NCYC, SU_BT, SU_BV, su_errors(settle), rst_until=1500 * NS)
    st = m.startup(w)
    assert st.settled_cycle == settle
    assert st.t_supply == pytest.approx(SU_T90, abs=1e-15)
    t_set = sw.cycle_start(SU_FIRST + settle) + sw.P1_RISE * NS
    assert st.cycles == pytest.approx((t_set - SU_T90) / 50e-9, abs=2e-3)
    assert st.cycles == pytest.approx(settle + 0.361, abs=2e-3)


def test_startup_final_errors():
    # the last 8 cycles' mean of both held samples, signed, each common mode against its target
    err = su_errors(9)
    err["cm1o"][0][-8:] = 0.004
    err["cm1o"][1][-8:] = 0.002
    err["cm2i"][1][-4:] = -0.008
    st = m.startup(sw.startup_record(SU_NCYC, SU_BT, SU_BV, err))
    assert st.final_err["cm1o"] == pytest.approx(0.003, abs=1e-9)
    assert st.final_err["cm2o"] == pytest.approx(0.0, abs=1e-9)
    assert st.final_err["cm1i"] == pytest.approx(0.0, abs=1e-9)
    assert st.final_err["cm2i"] == pytest.approx(-0.002, abs=1e-9)


def test_startup_period_from_the_record():
    # The same record on a 60 ns clock (time scaled by 1.2) takes the same number of cycles.
    w = sw.startup_record(SU_NCYC, SU_BT, SU_BV, su_errors(14))
    w["time"] = w["time"] * 1.2
    st = m.startup(w)
    assert st.period == pytest.approx(60e-9, rel=1e-9)
    assert st.cycles == pytest.approx(14.361, abs=2e-3)


def test_startup_first_cycle_settled_is_not_zero():
    z = np.zeros(SU_NCYC)
    w = sw.startup_record(SU_NCYC, SU_BT, SU_BV, cm_zero(z))
    st = m.startup(w)
    assert st.settled_cycle == 0
    assert st.cycles == pytest.approx(0.361, abs=2e-3)


@pytest.mark.parametrize("which", ["cm1o", "cm1i", "cm2o", "cm2i"])
def test_startup_never_settles(which):
    err = su_errors(9)
    err[which][1][-1] = 0.0101 if which.endswith("o") else -0.0101
    w = sw.startup_record(SU_NCYC, SU_BT, SU_BV, err)
    with pytest.raises(m.MeasureError, match="not settled"):
        m.startup(w)


def test_startup_targets_not_swapped():
    # Input common modes held at vcm (and outputs at vcmi) must not read as settled.
    z = np.zeros(SU_NCYC)
    w = sw.startup_record(SU_NCYC, SU_BT, SU_BV, cm_zero(z))
    w["cm1i"], w["cm2i"] = w["cm1o"].copy(), w["cm2o"].copy()
    with pytest.raises(m.MeasureError, match="not settled"):
        m.startup(w)


def test_startup_needs_a_ramp():
    z = np.zeros(SU_NCYC)
    w = sw.startup_record(SU_NCYC, [0.0, 1 * NS], [1.2, 1.2], cm_zero(z))
    with pytest.raises(m.MeasureError, match="no ramp"):
        m.startup(w)
