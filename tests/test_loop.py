"""The whole-loop check (knitpath.measure.loop_check, post swing and loop) on records of the
ideal loop with planted faults."""

import sys
from pathlib import Path

import numpy as np
import pytest

from knitpath import measure as m
from knitpath import post
from knitpath.wave import write_wave

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import synthwave as sw  # noqa: E402

RST = 6
NLOOP = RST + m.N_LOOP + 2
NSWING = RST + 290


def sine(n, amp=0.397, period=64):
    k = np.arange(n) - RST
    return np.where(k >= 0, amp * np.sin(2 * np.pi * (k + 0.5) / period), 0.0)


def pick(w, lo, hi, after=RST + 3):
    """First clock cycle from `after` whose |w| lies in lo..hi."""
    k = np.flatnonzero((np.abs(w) > lo) & (np.abs(w) < hi) & (np.arange(w.size) >= after))
    assert k.size, f"no cycle with |w| in {lo}..{hi}"
    return int(k[0])


def check(cols):
    return m.loop_check(cols, m.cycles_after_reset(cols))


def clean_w(n=NLOOP):
    return sw.loop_record(sine(n))[2]


# ---------------------------------------------------------------- the summer's gain

def test_summer_gain_from_the_capacitors():
    assert m.summer_gain() == pytest.approx(25 / (25 + 200 + 200 + 10))
    assert m.summer_gain(25e-15, 200e-15, 200e-15, 0.0) == pytest.approx(1 / 17)
    assert m.w_band(2e-3) == pytest.approx(2e-3 * 435 / 25)


# ---------------------------------------------------------------- known answers

def test_ideal_loop_has_no_miss():
    cols, bits, w = sw.loop_record(sine(NLOOP))
    chk = check(cols)
    assert chk.misses == 0 and chk.x2_misses == 0
    np.testing.assert_array_equal(chk.cycle, np.arange(NLOOP - RST))
    np.testing.assert_array_equal(chk.bits, bits[RST:])
    np.testing.assert_allclose(chk.w, w[RST:], atol=1e-9)
    assert np.max(np.abs(chk.x2_err)) < 1e-9
    assert np.max(np.abs(chk.x1_err)) < 1e-9


def test_planted_decision_miss_counts_one():
    w = clean_w()
    k = pick(w, 0.2, 1.0)
    cols, _, w2 = sw.loop_record(sine(NLOOP), flip=[k])
    chk = check(cols)
    assert chk.misses == 1
    assert chk.x2_misses == 0
    assert chk.miss_w_max == pytest.approx(abs(w2[k]), abs=1e-9)
    np.testing.assert_array_equal(np.flatnonzero(chk.wrong), [k - RST])


def test_miss_inside_the_band_is_not_counted():
    w = clean_w()
    k = pick(w, 0.002, 0.8 * m.w_band())
    cols, _, w2 = sw.loop_record(sine(NLOOP), flip=[k])
    chk = check(cols)
    assert chk.misses == 0
    assert chk.miss_w_max == pytest.approx(abs(w2[k]), abs=1e-9)
    assert np.sum(chk.wrong) == 1


def test_band_edges():
    w = clean_w()
    above = np.flatnonzero((np.abs(w) > 1.2 * m.w_band()) & (np.arange(w.size) >= RST + 3))
    k = int(above[np.argmin(np.abs(w[above]))])
    cols, _, w2 = sw.loop_record(sine(NLOOP), flip=[k])
    cyc = m.cycles_after_reset(cols)
    cmp_w = m.summer_gain() * abs(w2[k])
    assert m.loop_check(cols, cyc, band_cmp=0.99 * cmp_w).misses == 1
    assert m.loop_check(cols, cyc, band_cmp=1.01 * cmp_w).misses == 0


@pytest.mark.parametrize("slip, count", [(0.0, 0), (1.5e-3, 0), (2.5e-3, 1), (-3e-3, 1), (0.05, 1)])
def test_planted_x2_slip(slip, count):
    cols, _, _ = sw.loop_record(sine(NLOOP), x2_slip=(RST + 20, slip))
    chk = check(cols)
    assert chk.x2_misses == count
    assert np.max(np.abs(chk.x2_err)) == pytest.approx(abs(slip), abs=1e-9)


@pytest.mark.parametrize("slip, count", [(0.0, 0), (4e-3, 0), (6e-3, 1), (-6e-3, 1), (0.05, 1)])
def test_planted_x1_slip(slip, count):
    cols, _, _ = sw.loop_record(sine(NLOOP), x1_slip=(RST + 20, slip))
    chk = check(cols)
    assert chk.x1_misses == count
    assert chk.x2_misses == 0
    assert np.max(np.abs(chk.x1_err)) == pytest.approx(abs(slip), abs=1e-9)


def test_first_coefficient_off_by_a_unit_is_caught():
    # seven Ci1 units of eight: a1 = 2/7, every step 1/7 too large
    cols, _, _ = sw.loop_record(sine(NLOOP), a1=2 / 7)
    chk = check(cols)
    assert chk.x1_misses > NLOOP // 2
    cols, _, _ = sw.loop_record(sine(NLOOP), a1=0.25 * 1.01)
    assert check(cols).x1_misses == 0


def test_dead_x2_path_is_caught():
    # the summer's x2 switch open: the comparator decides on u + 8 x1 while x2 integrates
    cols, _, _ = sw.loop_record(sine(NLOOP), c2=0.0)
    chk = check(cols)
    assert chk.misses >= 5
    assert chk.x2_misses == 0


def test_sampling_after_the_edge_would_differ():
    cols, _, _ = sw.loop_record(sine(NLOOP))
    chk = m.loop_check(cols, m.cycles_after_reset(cols), hold=-0.25e-9)
    assert chk.x2_misses > 0


def test_too_few_decisions_outside_the_band():
    cols, _, _ = sw.loop_record(np.zeros(NLOOP))
    cols["u"] = np.zeros_like(cols["u"])
    for name in ("x1", "x2"):
        cols[name] = 1e-4 * np.sin(cols["time"] / 7e-9)
    with pytest.raises(m.MeasureError, match="too few"):
        check(cols)


def test_decision_check_splits_comparator_and_summer():
    w = clean_w()
    k = pick(w, 0.2, 1.0)
    cols, _, _ = sw.loop_record(sine(NLOOP), vc_gain=0.05, vc_flip=[k])
    cyc = m.cycles_after_reset(cols)
    chk = m.loop_check(cols, cyc)
    dec = m.decision_check(cols, cyc, chk)
    assert chk.misses == 0
    assert dec.summer_misses == 1 and dec.cmp_misses == 1
    cols, _, _ = sw.loop_record(sine(NLOOP), vc_gain=0.05)
    dec = m.decision_check(cols, cyc, chk)
    assert dec.gain == pytest.approx(0.05, rel=1e-6)
    assert dec.summer_misses == 0 and dec.cmp_misses == 0


# ---------------------------------------------------------------- post: figures and failures

def write(d, cols, kind):
    write_wave(d / "wave.txt", {k: cols[k] for k in post.COLUMNS[kind]})


def figures(capsys, *argv):
    rc = post.main(list(argv))
    out, err = capsys.readouterr()
    assert rc == 0, err
    return dict(line.split(" = ") for line in out.splitlines())


def test_post_loop_counts_a_planted_miss(tmp_path, capsys):
    w = clean_w()
    k = pick(w, 0.2, 1.0)
    cols, _, _ = sw.loop_record(sine(NLOOP), vc_gain=0.05, flip=[k])
    write(tmp_path, cols, "loop")
    figs = figures(capsys, "loop", "--dir", str(tmp_path))
    assert figs["loop_misses"] == "1"
    assert figs["x2_misses"] == "0"
    assert figs["x1_misses"] == "0"
    assert float(figs["x1_band_mv"]) == pytest.approx(1e3 * m.X1_BAND)
    assert figs["cycles"] == str(NLOOP - RST)
    assert float(figs["w_band_cmp_mv"]) == pytest.approx(1e3 * m.W_BAND_CMP)
    assert float(figs["summer_gain"]) == pytest.approx(0.05, rel=1e-3)
    assert figs["cmp_misses"] == "1" and figs["summer_misses"] == "0"
    rows = (tmp_path / "loop.txt").read_text().splitlines()
    assert len(rows) == 1 + NLOOP - RST
    assert rows[1 + k - RST].split()[-1] == "1"


def test_post_swing_prints_the_loop_figures(tmp_path, capsys):
    w = sw.loop_record(sine(NSWING, period=256))[2]
    k = pick(w, 0.2, 1.0, after=RST + 100)
    cols, _, _ = sw.loop_record(sine(NSWING, period=256), flip=[k], x2_slip=(RST + 150, 0.01))
    write(tmp_path, cols, "swing")
    figs = figures(capsys, "swing", "--dir", str(tmp_path))
    assert figs["loop_misses"] == "1"
    assert figs["x2_misses"] == "1"
    assert figs["cycles"] == "256"


@pytest.mark.parametrize("kind", ["swing", "loop"])
def test_post_missing_or_garbled_record_fails(tmp_path, capsys, kind):
    rc = post.main([kind, "--dir", str(tmp_path)])
    out, err = capsys.readouterr()
    assert rc != 0 and out == "" and "no such file" in err
    cols, _, _ = sw.loop_record(sine(NLOOP), vc_gain=0.05)
    write(tmp_path, cols, "loop")
    text = (tmp_path / "wave.txt").read_text().splitlines()
    text[40] = text[40].replace("e", "x", 1)
    (tmp_path / "wave.txt").write_text("\n".join(text) + "\n")
    rc = post.main([kind, "--dir", str(tmp_path)])
    out, err = capsys.readouterr()
    assert rc != 0 and out == "" and "not a number" in err
    del cols["u"]
    write_wave(tmp_path / "wave.txt", cols)
    rc = post.main([kind, "--dir", str(tmp_path)])
    out, err = capsys.readouterr()
    assert rc != 0 and out == "" and "missing column(s) u" in err


def test_post_loop_too_short(tmp_path, capsys):
    cols, _, _ = sw.loop_record(sine(RST + 40), vc_gain=0.05)
    write(tmp_path, cols, "loop")
    rc = post.main(["loop", "--dir", str(tmp_path)])
    out, err = capsys.readouterr()
    assert rc != 0 and out == "" and f"{m.N_LOOP} complete cycles" in err
