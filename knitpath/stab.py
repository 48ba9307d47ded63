"""Loop gain and phase margin by Tian's double injection, and the stability benches' post."""

from __future__ import annotations

import math
import os
import sys
from dataclasses import dataclass

import numpy as np

PHASES = ("ph1", "ph2")
RUNS = ("dm_v", "dm_i", "cm_v", "cm_i")
SIGNALS = ("opp", "opn", "xp", "xn", "vgp", "vgn", "iprbp", "iprbn", "iinjp", "iinjn")
GAIN_FREQ_HZ = 1e3


class StabError(Exception):
    """A measurement that cannot be made: bad data or a loop that is not a negative-feedback loop."""


# tian's loop gain

def tian_loop_gain(v_a, v_b, i_ab, i_inj):
    """Loop gain T at the tie of driver a and load b, positive real at low frequency for a
    negative-feedback loop.

    The voltage run injects Vz = v_b - v_a through the 0 V probe, and the current run injects
    i_inj into a, with i_ab the probe current from a to b. With x = v_a / Vz + i_ab / i_inj,
    T = -x / (1 + x) (M. Tian, V. Visvanathan, J. Hantgan, K. Kundert, "Striving for small-signal
    stability", IEEE Circuits and Devices Magazine, 2001, for this probe orientation).
    """
    v_a = np.asarray(v_a, dtype=complex)
    v_b = np.asarray(v_b, dtype=complex)
    i_ab = np.asarray(i_ab, dtype=complex)
    i_inj = np.asarray(i_inj, dtype=complex)
    vz = v_b - v_a
    if np.any(np.abs(vz) == 0) or np.any(np.abs(i_inj) == 0):
        raise StabError("zero injection: the voltage or current run injected nothing")
    x = v_a / vz + i_ab / i_inj
    if np.any(np.abs(1.0 + x) == 0):
        raise StabError("1 + x = 0: loop gain undefined")
    return -x / (1.0 + x)


@dataclass
class Margin:
    ugf_hz: float      # first frequency where |T| falls through 1
    pm_deg: float      # the smallest phase margin over all such crossings
    t_low: complex     # T at the lowest frequency


def phase_margin(freq, t):
    """Unity-gain frequency and phase margin of loop gain t(freq).

    Interpolates log|T| and the unwrapped phase linearly in log f between the samples around each
    downward crossing of |T| = 1; returns the first crossing's frequency and the worst margin.
    """
    freq = np.asarray(freq, dtype=float)
    t = np.asarray(t, dtype=complex)
    if freq.ndim != 1 or freq.size < 3 or freq.size != t.size:
        raise StabError("need at least 3 frequency points of loop gain")
    if not np.all(np.isfinite(freq)) or not np.all(np.isfinite(t)):
        raise StabError("loop gain has non-finite values")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise StabError("frequencies must be positive and increasing")
    mag = np.abs(t)
    if np.any(mag == 0):
        raise StabError("loop gain is exactly zero somewhere")
    ph = np.unwrap(np.angle(t))
    if abs(ph[0]) >= math.pi / 2:
        raise StabError(
            f"loop gain at {freq[0]:g} Hz has phase {math.degrees(ph[0]):.1f} deg: not a negative-"
            "feedback loop as measured (probe orientation or sign swapped?)")
    if mag[0] <= 1.0:
        raise StabError(f"|T| = {mag[0]:.3g} <= 1 at the lowest frequency: no crossover to measure")
    lm = np.log10(mag)
    lf = np.log10(freq)
    crossings = []
    for k in range(freq.size - 1):
        if lm[k] > 0.0 >= lm[k + 1]:
            w = lm[k] / (lm[k] - lm[k + 1])
            f_c = 10 ** (lf[k] + w * (lf[k + 1] - lf[k]))
            ph_c = ph[k] + w * (ph[k + 1] - ph[k])
            crossings.append((f_c, 180.0 + math.degrees(ph_c)))
    if not crossings:
        raise StabError("|T| never falls through 1 in the analysed band")
    return Margin(ugf_hz=crossings[0][0], pm_deg=min(p for _, p in crossings), t_low=complex(t[0]))


def value_at(freq, y, f0):
    """|y| at f0, interpolated linearly in log f and log |y|."""
    freq = np.asarray(freq, dtype=float)
    mag = np.abs(np.asarray(y, dtype=complex))
    if not freq[0] <= f0 <= freq[-1]:
        raise StabError(f"{f0:g} Hz lies outside the analysed band {freq[0]:g}..{freq[-1]:g} Hz")
    if np.any(mag <= 0):
        raise StabError("zero magnitude where a gain was expected")
    return float(10 ** np.interp(math.log10(f0), np.log10(freq), np.log10(mag)))


def worst(values):
    """The worst (smallest) of per-phase figures, given as a dict; the phase it came from too."""
    if not values:
        raise StabError("no figures to take the worst of")
    key = min(values, key=lambda k: values[k])
    return values[key], key


# ngspice wrdata files

def read_wrdata(path):
    """Read an ngspice wrdata file (wr_singlescale, wr_vecnames) of complex vectors.

    Returns (freq, {name: complex array}).  Raises StabError if the file is missing, empty or
    not the expected layout: a header of 'frequency' then each name twice (real, imaginary).
    """
    if not os.path.isfile(path):
        raise StabError(f"missing file: {path}")
    with open(path, encoding="ascii", errors="replace") as fh:
        lines = [ln.split() for ln in fh if ln.strip()]
    if not lines:
        raise StabError(f"empty file: {path}")
    head, rows = lines[0], lines[1:]
    if not head or head[0] != "frequency":
        raise StabError(f"{path}: header does not start with 'frequency'")
    names = head[1:]
    if not names or len(names) % 2:
        raise StabError(f"{path}: expected each vector as a real/imaginary column pair")
    pairs = names[0::2]
    if names[1::2] != pairs:
        raise StabError(f"{path}: columns are not real/imaginary pairs of the same vector")
    if len(set(pairs)) != len(pairs):
        raise StabError(f"{path}: a vector name appears twice")
    if len(rows) < 3:
        raise StabError(f"{path}: fewer than 3 data rows")
    try:
        data = np.array([[float(v) for v in r] for r in rows])
    except ValueError as exc:
        raise StabError(f"{path}: non-numeric data ({exc})") from None
    if data.ndim != 2 or data.shape[1] != len(head):
        raise StabError(f"{path}: rows do not all have {len(head)} columns")
    if not np.all(np.isfinite(data)):
        raise StabError(f"{path}: non-finite values")
    freq = data[:, 0]
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise StabError(f"{path}: frequency column is not positive and increasing")
    vecs = {n: data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k, n in enumerate(pairs)}
    return freq, vecs


def load_runs(folder):
    """The four runs of a stability bench: {run: (freq, vectors)}, all on one frequency grid."""
    runs = {}
    for run in RUNS:
        runs[run] = read_wrdata(os.path.join(folder, f"stab_{run}.txt"))
    f0 = runs[RUNS[0]][0]
    for run in RUNS[1:]:
        f = runs[run][0]
        if f.shape != f0.shape or not np.allclose(f, f0, rtol=1e-9):
            raise StabError(f"stab_{run}.txt: frequency grid differs from stab_{RUNS[0]}.txt")
    for run, (_, vecs) in runs.items():
        for ph in PHASES:
            for sig in SIGNALS:
                if f"{ph}_{sig}" not in vecs:
                    raise StabError(f"stab_{run}.txt: vector {ph}_{sig} missing")
    return runs


# dm: p - n with the n-side sources in antiphase, cm: p + n with both in phase
def _mode(vecs, ph, name, mode):
    p = vecs[f"{ph}_{name}p"]
    n = vecs[f"{ph}_{name}n"]
    return p - n if mode == "dm" else p + n


def loop_gain(runs, ph, mode):
    """T(f) of phase ph, mode 'dm' or 'cm', from the voltage and current runs of that mode."""
    freq, vv = runs[f"{mode}_v"]
    _, vi = runs[f"{mode}_i"]
    v_a = _mode(vv, ph, "op", mode)           # driver side: opp, opn
    v_b = _mode(vv, ph, "x", mode)            # load side: xp, xn
    i_ab = -_mode(vi, ph, "iprb", mode)       # i(vprb) flows b -> a inside the probe
    i_inj = _mode(vi, ph, "iinj", mode)       # ammeter in series with each current source
    return freq, tian_loop_gain(v_a, v_b, i_ab, i_inj)


def ota_gain(runs, ph, f0=GAIN_FREQ_HZ):
    """|v(opp,opn) / v(vgp,vgn)| of the OTA itself, with its load, from the DM voltage run."""
    freq, vv = runs["dm_v"]
    return value_at(freq, _mode(vv, ph, "op", "dm") / _mode(vv, ph, "vg", "dm"), f0)


def figures(runs):
    """All figures of a stability bench, as an ordered list of (name, value)."""
    out = []
    pm, cm_pm, gain, ugf = {}, {}, {}, {}
    for ph in PHASES:
        freq, t = loop_gain(runs, ph, "dm")
        m = phase_margin(freq, t)
        pm[ph], ugf[ph] = m.pm_deg, m.ugf_hz
        a = ota_gain(runs, ph)
        gain[ph] = 20 * math.log10(a)
        t1k = value_at(freq, t, GAIN_FREQ_HZ)
        freq, tc = loop_gain(runs, ph, "cm")
        mc = phase_margin(freq, tc)
        cm_pm[ph] = mc.pm_deg
        out += [
            (f"pm_{ph}_deg", m.pm_deg),
            (f"ugf_{ph}_mhz", m.ugf_hz / 1e6),
            (f"gain_{ph}_db", gain[ph]),
            (f"loop_gain_{ph}_db", 20 * math.log10(t1k)),
            (f"beta_{ph}", t1k / a),
            (f"cm_pm_{ph}_deg", mc.pm_deg),
            (f"cm_ugf_{ph}_mhz", mc.ugf_hz / 1e6),
        ]
    out += [
        ("pm_deg", worst(pm)[0]),
        ("cm_pm_deg", worst(cm_pm)[0]),
        ("gain_db", worst(gain)[0]),
        ("ugf_mhz", ugf["ph2"] / 1e6),
    ]
    return out


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: python3 -m knitpath.stab [FOLDER]", file=sys.stderr)
        return 2
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("stab: no folder given and SIGNOFF_DIR is not set", file=sys.stderr)
        return 2
    try:
        figs = figures(load_runs(folder))
    except StabError as exc:
        print(f"stab: error: {exc}", file=sys.stderr)
        return 1
    for name, value in figs:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
