"""The long benches' figures from a run folder's wave.txt."""

from __future__ import annotations

import argparse
import math
import os
import sys
from pathlib import Path

import numpy as np

from . import measure as m
from .wave import WaveError, read_wave

COLUMNS = {
    "dc": ("time", "p1", "p2", "rst", "vdd", "dout", "x1"),
    "swing": ("time", "p1", "p2", "rst", "vdd", "dout", "x1", "x2", "u"),
    "loop": ("time", "p1", "p2", "rst", "vdd", "dout", "x1", "x2", "u", "vc", "clkc"),
    "startup": ("time", "p1", "p2", "vdd", "cm1o", "cm1i", "cm2o", "cm2i", "vcm", "vcmi"),
}
OUTPUTS = ("bits.txt", "x1_held.txt", "loop.txt")


class PostError(Exception):
    """A post step that can't produce its figures."""


def dcin_from_env() -> float:
    raw = os.environ.get("SIGNOFF_DCIN")
    if raw is None or not raw.strip():
        raise PostError("SIGNOFF_DCIN is not set: the dc bench needs its input in full-scale units")
    try:
        val = float(raw)
    except ValueError:
        raise PostError(f"SIGNOFF_DCIN = {raw!r} is not a number") from None
    if not math.isfinite(val):
        raise PostError(f"SIGNOFF_DCIN = {raw!r} is not finite")
    return val


def write_bits(path: Path, b) -> None:
    path.write_text("".join(f"{int(x):+d}\n" for x in b), encoding="ascii")


def write_held(path: Path, sw: m.Swing) -> None:
    lines = ["# cycle phase time_s x1_v\n"]
    lines += [f"{c:d} {p:d} {t:.12e} {v:.9e}\n"
              for c, p, t, v in zip(sw.cycle, sw.phase, sw.times, sw.held)]
    path.write_text("".join(lines), encoding="ascii")


def write_loop(path: Path, chk: m.Loop) -> None:
    lines = ["# cycle u_v x1_v x2_v w_v bit x2_err_v wrong\n"]
    lines += [f"{c:d} {u:.6e} {a:.6e} {b:.6e} {w:.6e} {v:+d} {e:.3e} {int(x):d}\n"
              for c, u, a, b, w, v, e, x in zip(chk.cycle, chk.u, chk.x1, chk.x2, chk.w,
                                                  chk.bits, chk.x2_err, chk.wrong)]
    path.write_text("".join(lines), encoding="ascii")


def post_dc(d: Path, wave) -> list[tuple[str, float | int]]:
    dcin = dcin_from_env()
    cyc = m.cycles_after_reset(wave)
    m.need_cycles(cyc, m.DISCARD + m.N_DC, "dc")
    b = m.bits(wave, cyc)
    mean = m.bit_mean(b, m.DISCARD, m.N_DC)
    x1_final = m.final_held(wave, cyc, "x1", m.DISCARD + m.N_DC - 1)
    write_bits(d / "bits.txt", b)
    return [("mean", mean), ("err", m.dc_error(mean, dcin)), ("bits", m.N_DC),
            ("x1_final_v", x1_final)]


def post_swing(d: Path, wave) -> list[tuple[str, float | int]]:
    cyc = m.cycles_after_reset(wave)
    m.need_cycles(cyc, m.DISCARD + m.N_SWING, "swing")
    s1 = m.swing(wave, cyc, "x1", m.DISCARD, m.N_SWING)
    s2 = m.swing(wave, cyc, "x2", m.DISCARD, m.N_SWING)
    b = m.bits(wave, cyc)
    write_bits(d / "bits.txt", b)
    write_held(d / "x1_held.txt", s1)
    chk = m.loop_check(wave, cyc)
    write_loop(d / "loop.txt", chk)
    return [("x1_peak_v", s1.held_peak), ("x1_cont_peak_v", s1.cont_peak),
            ("x2_peak_v", s2.held_peak), ("cycles", m.N_SWING), *m.loop_figures(chk)]


def post_loop(d: Path, wave) -> list[tuple[str, float | int]]:
    cyc = m.cycles_after_reset(wave)
    m.need_cycles(cyc, m.LOOP_FIRST + m.N_LOOP, "loop")
    chk = m.loop_check(wave, cyc)
    dec = m.decision_check(wave, cyc, chk)
    write_bits(d / "bits.txt", m.bits(wave, cyc))
    write_loop(d / "loop.txt", chk)
    return [*m.loop_figures(chk), ("cycles", len(chk.cycle)), ("summer_gain", dec.gain),
            ("summer_gain_est", m.summer_gain()), ("cmp_misses", dec.cmp_misses),
            ("summer_misses", dec.summer_misses)]


def post_startup(d: Path, wave) -> list[tuple[str, float | int]]:
    st = m.startup(wave)
    return [("cycles", st.cycles), *((f"{cm}_err_mv", v * 1e3) for cm, v in st.final_err.items())]


RUSAGE = (("points_per_cycle", "Transient timepoints"), ("iters_per_cycle", "Transient iterations"),
          ("cpu_s_per_cycle", "Transient analysis time"))


def cost(d: Path, wave) -> list[tuple[str, float]]:
    """The run's time points, Newton iterations and CPU seconds a simulated clock period."""
    log = d / "run.log"
    if not log.is_file():
        return []
    labels = {label for _, label in RUSAGE}
    found = {}
    for line in log.read_text(encoding="utf-8", errors="replace").splitlines():
        key, eq, val = line.partition(" = ")
        if eq and key.strip() in labels:
            try:
                found[key.strip()] = float(val.split()[0])
            except (ValueError, IndexError):
                raise PostError(f"{log}: unreadable line {line!r}") from None
    missing = [v for _, v in RUSAGE if v not in found]
    if missing:
        raise PostError(f"{log}: no {', '.join(missing)} (the deck's rusage line)")
    span = float(wave["time"][-1] - wave["time"][0])
    rises = m.edges(wave, "p1", True)
    if rises.size < 2:
        raise PostError("fewer than two p1 rising edges: no clock period")
    periods = span / float(np.median(np.diff(rises)))
    return [(name, found[label] / periods) for name, label in RUSAGE]


KINDS = {"dc": post_dc, "swing": post_swing, "loop": post_loop, "startup": post_startup}


def fmt(value) -> str:
    if isinstance(value, (int, np.integer)):
        return f"{int(value):d}"
    value = float(value)
    if not math.isfinite(value):
        raise PostError(f"figure {value!r} is not finite")
    return f"{value:.9g}"


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m knitpath.post",
                                 description="Measure a knitpath bench's wave.txt.")
    ap.add_argument("kind", choices=sorted(KINDS))
    ap.add_argument("--dir", dest="dir", default=None,
                    help="run folder holding wave.txt (default: $SIGNOFF_DIR)")
    args = ap.parse_args(argv)
    d = args.dir or os.environ.get("SIGNOFF_DIR")
    if not d:
        print(f"knitpath.post {args.kind}: no folder: give --dir or set SIGNOFF_DIR",
              file=sys.stderr)
        return 2
    d = Path(d)
    try:
        if not d.is_dir():
            raise PostError(f"{d}: not a folder")
        for name in OUTPUTS:  # never leave an earlier run's files beside a failed one
            (d / name).unlink(missing_ok=True)
        wave = read_wave(d / "wave.txt", COLUMNS[args.kind])
        figs = KINDS[args.kind](d, wave) + cost(d, wave)
        lines = [f"{name} = {fmt(val)}" for name, val in figs]
    except (WaveError, m.MeasureError, PostError, OSError) as exc:
        print(f"knitpath.post {args.kind}: FAIL: {exc}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
