"""knitpath.post, the benches' post script, on synthetic wave.txt files with known answers."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from knitpath import measure as m
from knitpath import post
from knitpath.wave import read_wave, write_wave

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import synthwave as sw  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
NS = 1e-9
RST = 6
NCYC = RST + 544


def bits_by_clock(seed=4):
    b = np.random.default_rng(seed).choice([-1, 1], NCYC)
    b[RST + 31], b[RST + 32], b[RST + 543] = 1, -1, -1
    return b


def dc_wave(d, b=None, **kw):
    b = bits_by_clock() if b is None else b
    h2 = np.full(NCYC, 0.02)
    h2[RST + 543] = -0.0371
    x1 = dict(h1=np.full(NCYC, 0.01), h2=h2, j1=np.full(NCYC, 0.3), j2=np.full(NCYC, 0.3))
    cols = sw.record(kw.pop("ncyc", NCYC), bits=b, x1=x1, **kw)
    write_wave(d / "wave.txt", {k: cols[k] for k in ("time", "p1", "p2", "rst", "vdd", "dout", "x1")})
    return b


def swing_wave(d, with_u=True):
    rng = np.random.default_rng(8)
    b = bits_by_clock()
    spec = {}
    for name, big in (("x1", 0.17), ("x2", 0.23)):
        h1 = rng.uniform(-0.1, 0.1, NCYC)
        h2 = rng.uniform(-0.1, 0.1, NCYC)
        q = rng.uniform(-0.2, 0.2, NCYC)
        h1[RST + 31] = h2[RST + 288] = 0.5          # outside the window
        q[RST + 31] = q[RST + 288] = 0.7
        h2[RST + 150] = -big
        q[RST + 77] = -0.41 if name == "x1" else 0.25
        spec[name] = dict(h1=h1, h2=h2, q=q, j1=np.full(NCYC, 0.35), j2=np.full(NCYC, -0.35))
    u = lambda t: 0.3 * np.sin(2 * np.pi * 78.125e3 * t)  # noqa: E731
    cols = sw.record(NCYC, bits=b, x1=spec["x1"], x2=spec["x2"], extra_cols={"u": u})
    names = [k for k in post.COLUMNS["swing"] if with_u or k != "u"]
    write_wave(d / "wave.txt", {k: cols[k] for k in names})
    return b, spec


def startup_wave(d, settle=9, off_at_end=False):
    n = 60
    z = np.zeros(n)
    err = {c: (z.copy(), z.copy()) for c in ("cm1o", "cm1i", "cm2o", "cm2i")}
    first = 16    # first p1 rising edge after vdd at 90 % (792 ns): clock cycle 16
    err["cm2i"][1][:first + settle] = -0.03
    if off_at_end:
        err["cm1o"][0][-1] = 0.02
    cols = sw.startup_record(n, [0.0, 800 * NS, 1000 * NS], [0.0, 1.0, 1.1], err,
                             rst_until=1500 * NS)
    write_wave(d / "wave.txt", {k: cols[k] for k in post.COLUMNS["startup"]})


def run_main(capsys, *argv):
    rc = post.main(list(argv))
    out, err = capsys.readouterr()
    return rc, out, err


def parse(out):
    figs = {}
    for line in out.splitlines():
        name, eq, val = line.partition(" = ")
        assert eq, f"not a figure line: {line!r}"
        figs[name] = val
    return figs


# ---------------------------------------------------------------- figures

def test_dc(tmp_path, capsys, monkeypatch):
    b = dc_wave(tmp_path)
    monkeypatch.setenv("SIGNOFF_DCIN", "0.0625")
    rc, out, err = run_main(capsys, "dc", "--dir", str(tmp_path))
    assert rc == 0, err
    figs = parse(out)
    assert list(figs) == ["mean", "err", "bits", "x1_final_v"]
    mean = np.mean(b[RST + 32:RST + 544])
    assert float(figs["mean"]) == mean
    assert float(figs["err"]) == pytest.approx(abs(mean - 0.0625), abs=1e-12)
    assert figs["bits"] == "512"
    assert float(figs["x1_final_v"]) == pytest.approx(-0.0371, abs=1e-9)
    lines = (tmp_path / "bits.txt").read_text().split()
    assert [int(x) for x in lines] == b[RST:].tolist()


RUSAGE_LOG = """No. of Data Rows : 86000
Transient timepoints = 80000

Transient iterations = 360000

Transient analysis time = 1100.5
"""


def test_dc_cost_from_run_log(tmp_path, capsys, monkeypatch):
    dc_wave(tmp_path)
    (tmp_path / "run.log").write_text(RUSAGE_LOG)
    monkeypatch.setenv("SIGNOFF_DCIN", "0.0625")
    rc, out, err = run_main(capsys, "dc", "--dir", str(tmp_path))
    assert rc == 0, err
    figs = parse(out)
    assert list(figs)[4:] == ["points_per_cycle", "iters_per_cycle", "cpu_s_per_cycle"]
    wave = read_wave(tmp_path / "wave.txt")
    periods = (wave["time"][-1] - wave["time"][0]) / 50e-9
    assert float(figs["points_per_cycle"]) == pytest.approx(80000 / periods, rel=1e-6)
    assert float(figs["iters_per_cycle"]) == pytest.approx(360000 / periods, rel=1e-6)
    assert float(figs["cpu_s_per_cycle"]) == pytest.approx(1100.5 / periods, rel=1e-6)


def test_run_log_without_rusage_fails(tmp_path, capsys, monkeypatch):
    dc_wave(tmp_path)
    (tmp_path / "run.log").write_text(RUSAGE_LOG.replace("Transient iterations = 360000", ""))
    monkeypatch.setenv("SIGNOFF_DCIN", "0.0625")
    rc, out, err = run_main(capsys, "dc", "--dir", str(tmp_path))
    assert rc != 0 and out == ""
    assert "Transient iterations" in err


def test_dc_from_signoff_dir(tmp_path, capsys, monkeypatch):
    dc_wave(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_DCIN", "-0.25")
    rc, out, err = run_main(capsys, "dc")
    assert rc == 0, err
    assert "err = " in out


def test_swing(tmp_path, capsys):
    b, spec = swing_wave(tmp_path)
    rc, out, err = run_main(capsys, "swing", "--dir", str(tmp_path))
    assert rc == 0, err
    figs = parse(out)
    assert list(figs)[:4] == ["x1_peak_v", "x1_cont_peak_v", "x2_peak_v", "cycles"]
    assert [name for name, _ in m.loop_figures(m.loop_check(
        read_wave(tmp_path / "wave.txt"), m.cycles_after_reset(read_wave(tmp_path / "wave.txt"))))] \
        == list(figs)[4:]
    assert float(figs["x1_peak_v"]) == pytest.approx(0.17, abs=1e-9)
    assert float(figs["x1_cont_peak_v"]) == pytest.approx(0.41, abs=1e-9)
    assert float(figs["x2_peak_v"]) == pytest.approx(0.23, abs=1e-9)
    assert figs["cycles"] == "256"
    assert [int(x) for x in (tmp_path / "bits.txt").read_text().split()] == b[RST:].tolist()
    rows = (tmp_path / "x1_held.txt").read_text().splitlines()
    assert rows[0].startswith("#")
    held = np.array([r.split() for r in rows[1:]], dtype=float)
    assert held.shape == (512, 4)
    np.testing.assert_array_equal(held[:4, 0], [32, 32, 33, 33])
    np.testing.assert_array_equal(held[:4, 1], [1, 2, 1, 2])
    c = RST + np.arange(32, 288)
    np.testing.assert_allclose(held[0::2, 2], sw.held_times(c, 1), rtol=0, atol=1e-15)
    np.testing.assert_allclose(held[1::2, 2], sw.held_times(c, 2), rtol=0, atol=1e-15)
    np.testing.assert_allclose(held[0::2, 3], spec["x1"]["h1"][c], atol=1e-9)
    np.testing.assert_allclose(held[1::2, 3], spec["x1"]["h2"][c], atol=1e-9)


@pytest.mark.parametrize("settle", [5, 12])
def test_startup(tmp_path, capsys, settle):
    startup_wave(tmp_path, settle)
    rc, out, err = run_main(capsys, "startup", "--dir", str(tmp_path))
    assert rc == 0, err
    figs = parse(out)
    assert list(figs) == ["cycles", "cm1o_err_mv", "cm2o_err_mv", "cm1i_err_mv", "cm2i_err_mv"]
    assert all(float(figs[k]) == pytest.approx(0, abs=1e-9) for k in list(figs)[1:])
    # From 792 ns to the p1 rising edge of clock cycle 16 + settle (810.05 ns + 50 ns each).
    assert float(figs["cycles"]) == pytest.approx(settle + 18.05 / 50, abs=2e-3)


# ---------------------------------------------------------------- failures: no figure, non-zero

def fails(capsys, *argv, match=""):
    rc, out, err = run_main(capsys, *argv)
    assert rc != 0
    assert out == ""
    assert match in err, err
    return err


def test_no_folder_given(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    fails(capsys, "startup", match="SIGNOFF_DIR")


def test_folder_or_wave_missing(tmp_path, capsys):
    fails(capsys, "swing", "--dir", str(tmp_path / "nope"), match="not a folder")
    fails(capsys, "swing", "--dir", str(tmp_path), match="no such file")


@pytest.mark.parametrize("text", ["", "time p1 p2\n", "time p1\n0 1\n1e-9 x\n", "time p1\n0 1 2\n"])
@pytest.mark.parametrize("kind", ["dc", "swing", "startup"])
def test_bad_wave(tmp_path, capsys, monkeypatch, kind, text):
    monkeypatch.setenv("SIGNOFF_DCIN", "0")
    (tmp_path / "wave.txt").write_text(text)
    fails(capsys, kind, "--dir", str(tmp_path), match="FAIL")


@pytest.mark.parametrize("value, match", [(None, "not set"), ("", "not set"), ("half", "not a number"),
                                          ("nan", "not finite")])
def test_dc_needs_dcin(tmp_path, capsys, monkeypatch, value, match):
    dc_wave(tmp_path)
    if value is None:
        monkeypatch.delenv("SIGNOFF_DCIN", raising=False)
    else:
        monkeypatch.setenv("SIGNOFF_DCIN", value)
    fails(capsys, "dc", "--dir", str(tmp_path), match=match)


def test_dc_too_few_cycles_leaves_no_stale_bits(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DCIN", "0")
    (tmp_path / "bits.txt").write_text("+1\n")          # from an earlier run
    dc_wave(tmp_path, b=bits_by_clock()[:NCYC - 1], ncyc=NCYC - 1)
    fails(capsys, "dc", "--dir", str(tmp_path), match="544 complete cycles")
    assert not (tmp_path / "bits.txt").exists()


def test_missing_column(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DCIN", "0")
    dc_wave(tmp_path)
    fails(capsys, "swing", "--dir", str(tmp_path), match="missing column(s) x2")


def test_startup_never_settles(tmp_path, capsys):
    startup_wave(tmp_path, 5, off_at_end=True)
    # the last cycle's p1 sample is 20 mV off: 1.25 mV over the 16 samples of the last 8 cycles
    fails(capsys, "startup", "--dir", str(tmp_path),
          match="final errors cm1o +1.25, cm2o +0, cm1i +0, cm2i +0 mV")


# ---------------------------------------------------------------- the command line itself

def cli(*argv, env_extra=None):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env["PYTHONPATH"] = str(ROOT)
    env.update(env_extra or {})
    return subprocess.run([sys.executable, "-m", "knitpath.post", *argv], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)


def test_cli_pass_and_failures(tmp_path):
    startup_wave(tmp_path, 7)
    p = cli("startup", env_extra={"SIGNOFF_DIR": str(tmp_path)})
    assert p.returncode == 0, p.stderr
    assert p.stdout.startswith("cycles = 7.36")
    p = cli("startup")                                   # neither --dir nor SIGNOFF_DIR
    assert p.returncode != 0 and p.stdout == "" and "SIGNOFF_DIR" in p.stderr
    (tmp_path / "wave.txt").write_text("")
    p = cli("startup", "--dir", str(tmp_path))
    assert p.returncode != 0 and p.stdout == "" and "empty" in p.stderr
    (tmp_path / "wave.txt").unlink()
    p = cli("dc", "--dir", str(tmp_path), env_extra={"SIGNOFF_DCIN": "0"})
    assert p.returncode != 0 and p.stdout == "" and "no such file" in p.stderr
    p = cli("power", "--dir", str(tmp_path))
    assert p.returncode != 0 and p.stdout == ""


def test_on_a_record_written_by_ngspice(tmp_path):
    # tests/cases/ngspice_bench.sp: the phases as pulse sources (p1 crosses half supply at
    # 0.55 / 24.55 ns of each 50 ns, p2 at 25.55 / 49.55 ns), rst released at 290.05 ns, dout
    # high for one cycle in three, x1 = 0.08 sin(2 pi 78.125 kHz t), x2 = 0.12 cos(same).
    p = subprocess.run(["ngspice", "-b", str(ROOT / "tests/cases/ngspice_bench.sp")],
                       cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert p.returncode == 0, p.stdout[-2000:] + p.stderr[-2000:]
    r = cli("dc", "--dir", str(tmp_path), env_extra={"SIGNOFF_DCIN": "-0.33"})
    assert r.returncode == 0, r.stderr
    figs = parse(r.stdout)
    # Cycle 0 is clock cycle 6; dout is high in cycles k = 0 mod 3: 171 of 32..543.
    assert float(figs["mean"]) == (171 - 341) / 512
    assert float(figs["err"]) == pytest.approx(abs(-170 / 512 + 0.33), abs=1e-9)
    t_final = (6 + 543) * 50e-9 + 49.55e-9 - 0.2e-9
    assert float(figs["x1_final_v"]) == pytest.approx(
        0.08 * np.sin(2 * np.pi * 78125 * t_final), abs=1e-5)
    r = cli("swing", "--dir", str(tmp_path))
    assert r.returncode == 0, r.stderr
    figs = parse(r.stdout)
    assert float(figs["x1_peak_v"]) == pytest.approx(0.08, abs=1e-4)
    assert float(figs["x1_cont_peak_v"]) == pytest.approx(0.08, abs=1e-6)
    assert float(figs["x2_peak_v"]) == pytest.approx(0.12, abs=1e-4)
    assert int(figs["loop_checked"]) > 200
    bits = [int(x) for x in (tmp_path / "bits.txt").read_text().split()]
    assert bits[:6] == [1, -1, -1, 1, -1, -1]
