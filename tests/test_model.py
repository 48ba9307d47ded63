import math
import shutil
import tomllib
from pathlib import Path

import numpy as np
import pytest

from knitpath import ideal, measure, spectrum
from knitpath import model as m

NEEDS_ICARUS = pytest.mark.skipif(shutil.which("iverilog") is None or shutil.which("vvp") is None,
                                  reason="Icarus is not on PATH")

IDEAL = {
    "vref": 0.5, "a1": 0.25, "a2": 0.5, "c1": 8.0, "c2": 8.0, "beta1": 0.7, "beta2": 0.6,
    "kick": 0.0, "tau1": 1e-9, "slew1": 1e12, "t_phase": 23e-9, "x1_limit": 10.0, "offset": 0.0,
    "h0": 0.0, "h1": 1.0, "h2": 0.0, "h3": 0.0, "sigma_ph1": 0.0, "sigma_ph2": 0.0,
    "sigma_flicker": 0.0, "gain2": 1e12, "gain_points": 2, "gain_x0": -1.0, "gain_a0": 1e12,
    "gain_x1": 1.0, "gain_a1": 1e12, "seed": 1,
}


def kit_files(folder: Path, section: str = "cap_typ", carea: str = "1.5E-15") -> Path:
    (folder / "cornerCAP.lib").write_text(
        f".LIB {section}\n.param cap_carea = {carea}\n.param cap_cpara = 1.0\n\n"
        ".include capacitors_mod.lib\n.ENDL {section}\n")
    (folder / "capacitors_mod.lib").write_text(
        ".model cmim_core C (TC1=3.6E-6 TC2=2E-9 TNOM=27 CJ=cap_carea CJSW=40E-18)\n")
    header = folder / "header.spice"
    header.write_text(f"* tt\n.lib {folder / 'cornerCAP.lib'} {section}\n.temp 27\n")
    return header


def test_cap_ratios_from_a_netlist(tmp_path):
    text = """.subckt integ1 csp xp
X1 tp csp cap_cmim l=10u w=10u
X2 csp tp cap_cmim l=10u w=10u
x3 xp vgp cap_cmim w=20u l=20u
.ends
.subckt summer cmp
xa cmp bffp cap_cmim w=5u l=5u
xb cmp b1p cap_cmim w=10u l=20u m=2
.ends
"""
    cap = m.cap_model(kit_files(tmp_path).read_text())
    assert cap.area == pytest.approx(1.5e-15) and cap.perimeter == pytest.approx(40e-18)
    caps = m.cap_values(text, cap)

    # two 10 um squares against one 20 um square: 303.2 against 603.2 fF, not the areas' 0.5
    a1 = m.ratio(caps, "integ1", ("tp", "csp"), ("xp", "vgp"))
    assert a1 == pytest.approx(303.2 / 603.2)
    assert a1 != pytest.approx(0.5, rel=1e-3)

    # 2 x (300 + 2.4) fF against 37.5 + 0.8 fF: 15.791, where the areas alone give 16
    c1 = m.ratio(caps, "summer", ("cmp", "b1p"), ("cmp", "bffp"))
    assert c1 == pytest.approx(604.8 / 38.3)
    assert c1 != pytest.approx(16.0, rel=1e-3)
    with pytest.raises(m.ModelError):
        m.ratio(caps, "integ2", ("tp", "bp"), ("xp", "vgp"))
    with pytest.raises(m.ModelError):
        m.ratio(caps, "summer", ("cmp", "b2p"), ("cmp", "bffp"))


def test_summer_ratio_at_the_kit_corners(tmp_path):
    text = ".subckt summer cmp\nxa cmp bffp cap_cmim w=4.03u l=4.03u\nxb cmp b1p cap_cmim w=11.5u l=11.5u\n.ends\n"
    typ = m.cap_values(text, m.cap_model(kit_files(tmp_path).read_text()))
    assert m.ratio(typ, "summer", ("cmp", "b1p"), ("cmp", "bffp")) == pytest.approx(8.006, abs=1e-3)
    wcs = m.cap_values(text, m.cap_model(kit_files(tmp_path, "cap_wcs", "1.1*1.5E-15").read_text()))
    assert m.ratio(wcs, "summer", ("cmp", "b1p"), ("cmp", "bffp")) == pytest.approx(8.019, abs=1e-3)


def test_cap_model_fails_without_its_corner(tmp_path):
    header = kit_files(tmp_path)
    with pytest.raises(m.ModelError):
        m.cap_model("* tt\n.temp 27\n")
    with pytest.raises(m.ModelError):
        m.cap_model(header.read_text().replace("cap_typ", "cap_nokit"))
    kit_files(tmp_path, carea="mc_cap_carea")
    with pytest.raises(m.ModelError):
        m.cap_model(header.read_text())


def test_loop_coefficients_at_the_corner_of_the_header(tmp_path):
    header = kit_files(tmp_path)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(
        ".subckt integ1 a\nx1 tp csp cap_cmim w=10u l=10u\nx2 xp vgp cap_cmim w=20u l=20u\n.ends\n"
        ".subckt integ2 a\nx1 tp bp cap_cmim w=10u l=10u\nx2 xp vgp cap_cmim w=10u l=20u\n.ends\n"
        ".subckt summer a\nx1 cmp bffp cap_cmim w=5u l=5u\nx2 cmp b1p cap_cmim w=10u l=20u\n"
        "x3 cmp b2p cap_cmim w=10u l=20u\n.ends\n")
    k = m.loop_coefficients(netlist, header)
    assert k["a1"] == pytest.approx(151.6 / 603.2) and k["a2"] == pytest.approx(151.6 / 302.4)
    assert k["c1"] == pytest.approx(302.4 / 38.3) and k["c2"] == k["c1"]

    # a swing run's deck carries the corner's lines before its cells, which run_env keeps
    (tmp_path / "run.sp").write_text(header.read_text() + ".include cells.spice\n")
    header.unlink()
    assert m.loop_coefficients(netlist, m.run_env(tmp_path).header) == k
    with pytest.raises(m.ModelError):
        m.loop_coefficients(netlist, header)


def test_figures_skip_words_and_garbage():
    fig = m.figures("pm_deg = 61.5\nsome words\nx = nan\nbad = 1.2.3\n  y=2e-3\n")
    assert fig["pm_deg"] == 61.5 and fig["y"] == 2e-3 and math.isnan(fig["x"])
    assert "bad" not in fig
    with pytest.raises(m.ModelError):
        m.need(fig, "b", "x")
    with pytest.raises(m.ModelError):
        m.need(fig, "b", "missing")


def test_gain_table_orders_points_and_converts_db():
    x, a = m.gain_table({"gain_db_p020": 40.0, "gain_db_m020": 20.0, "gain_db_000": 60.0,
                         "gain_db_at0": 60.0, "range_v": 0.2})
    assert list(x) == [-0.2, 0.0, 0.2]
    assert list(a) == pytest.approx([10.0, 1000.0, 100.0])


def test_switch_polynomial_recovers_a_cubic():
    u = np.linspace(-0.354, 0.354, 9)
    held = 0.001 + 0.98 * u + 0.01 * u ** 2 - 0.05 * u ** 3
    fig = {f"level_{k}": float(v) for k, v in enumerate(u)}
    fig.update({f"held_{k}": float(v) for k, v in enumerate(held)})
    assert m.switch_polynomial(fig) == pytest.approx([0.001, 0.98, 0.01, -0.05], abs=1e-9)
    del fig["held_3"]
    with pytest.raises(m.ModelError):
        m.switch_polynomial(fig)


def test_deck_drops_netlist_cells_and_inlines_the_rest(tmp_path):
    root = tmp_path
    (root / "cir").mkdir()
    (root / "benches").mkdir()
    (root / "cir" / "a.spice").write_text(".subckt a x\n.ends\n")
    (root / "cir" / "top.spice").write_text(".subckt top x\nxa x a\n.ends\n")
    (root / "benches" / "fix.inc").write_text(".include cir/a.spice\n.include cir/top.spice\nv1 x 0 1\n")
    (root / "benches" / "b.sp").write_text("title\n.include benches/fix.inc\n.end\n")
    lines = m.deck_body(root / "benches" / "b.sp", {"a"}, root)
    assert lines == ["title", ".subckt top x", "xa x a", ".ends", "v1 x 0 1", ".end"]
    (root / "benches" / "c.sp").write_text("title\n.include cir/missing.spice\n")
    with pytest.raises(m.ModelError):
        m.deck_body(root / "benches" / "c.sp", {"a"}, root)


@NEEDS_ICARUS
def test_ideal_parameters_give_the_ideal_loop(tmp_path):
    exe = m.compile_model(tmp_path)
    n = 400
    run = m.sine_run(n, 0.3, 0.01, 0, 1)
    rows = m.run_model(exe, IDEAL, run, tmp_path / "held.txt")
    u = 0.3 * np.sin(2 * np.pi * 0.01 * np.arange(n))
    ref = ideal.run(u, vref=0.5)
    assert np.array_equal(rows[:, 1].astype(int), ref.v)
    assert rows[:, 2] == pytest.approx(ref.x1[:-1], abs=1e-9)
    assert rows[:, 3] == pytest.approx(ref.x1[1:], abs=1e-9)


@NEEDS_ICARUS
def test_replay_follows_the_given_bits_and_a_kick_slows_settling(tmp_path):
    exe = m.compile_model(tmp_path)
    u = np.full(6, 0.1)
    bits = np.array([1, -1, 1, 1, -1, -1])
    replay = tmp_path / "in.txt"
    replay.write_text("".join(f"{a} {b}\n" for a, b in zip(u, bits)))
    run = {"mode": "replay", "replay": replay, "x1_start": 0.02, "x2_start": 0}
    rows = m.run_model(exe, IDEAL, run, tmp_path / "held.txt")
    x1 = 0.02 + np.cumsum(0.25 * (u - 0.5 * bits))
    assert list(rows[:, 1]) == list(bits)
    assert rows[:, 3] == pytest.approx(x1, abs=1e-9)
    slow = {**IDEAL, "kick": 0.5, "slew1": 5e6}
    rows = m.run_model(exe, slow, run, tmp_path / "held2.txt")
    assert abs(rows[0, 3] - x1[0]) > 0.05


@NEEDS_ICARUS
def test_model_run_fails_on_a_missing_parameter_or_file(tmp_path):
    exe = m.compile_model(tmp_path)
    partial = {k: v for k, v in IDEAL.items() if k != "kick"}
    with pytest.raises(m.ModelError):
        m.run_model(exe, partial, m.sine_run(10, 0.1, 0.01, 0, 1), tmp_path / "h.txt")
    run = {"mode": "replay", "replay": tmp_path / "none.txt", "x1_start": 0, "x2_start": 0}
    with pytest.raises(m.ModelError):
        m.run_model(exe, IDEAL, run, tmp_path / "h2.txt")


def test_bench_without_signoff_environment_fails(monkeypatch, tmp_path, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert m.main(["model", "--dir", str(tmp_path)]) == 1
    assert "=" not in capsys.readouterr().out


def test_one_sided_gain_table_is_mirrored():
    x, a = m.gain_table({"gain_db_000": 60.0, "gain_db_p010": 54.0, "gain_db_p020": 40.0})
    assert list(x) == [-0.2, -0.1, 0.0, 0.1, 0.2]
    assert a[0] == pytest.approx(a[-1]) and a[1] == pytest.approx(a[3])


def test_output_limit_is_the_largest_held_output():
    fig = {"xd_000_v": 0.0, "xd_p040_v": 0.399, "xd_p050_v": 0.4999, "range_v": 0.156}
    assert m.output_limit(fig) == pytest.approx(0.4999)
    with pytest.raises(m.ModelError):
        m.output_limit({"range_v": 0.156})


def test_run_env_takes_the_header_from_the_deck(tmp_path):
    (tmp_path / "run.sp").write_text("* run at tt\n.lib models mos_tt\n.temp 27\n.include cells.spice\nv1 a 0 1\n")
    (tmp_path / "cells.spice").write_text(".subckt x a\n.ends\n")
    env = m.run_env(tmp_path)
    assert env.header.read_text() == "* run at tt\n.lib models mos_tt\n.temp 27\n"
    assert env.netlist == (tmp_path / "cells.spice").resolve()
    (tmp_path / "run.sp").write_text("* no include\n")
    with pytest.raises(m.ModelError):
        m.run_env(tmp_path)


def third_harmonic_dbc(x, cycles):
    p = spectrum.power_spectrum(x)
    tone = p[cycles - 4:cycles + 5].sum()
    third = p[3 * cycles - 4:3 * cycles + 5].sum()
    return 10 * math.log10(third / tone)


@NEEDS_ICARUS
def test_compressed_gain_gives_the_third_harmonic_of_the_charge_balance(tmp_path):
    # virtual ground e = -(v + c v^3)/a0 at output v, so the small-signal gain is a0/(1 + 3 c v^2)
    a0, c, beta, a1, vref = 1000.0, 2.0833, 0.7, 0.25, 0.5
    n, cycles, amplitude = 8192, 32, 0.4
    points = np.linspace(-0.5, 0.5, 15)
    table = {"gain_points": points.size}
    for i, v in enumerate(points):
        table[f"gain_x{i}"] = float(v)
        table[f"gain_a{i}"] = a0 / (1 + 3 * c * v ** 2)
    p = {**IDEAL, **table, "beta1": beta}

    # bits held at +1, the input steps a slow cosine through the integrator
    ideal_x1 = amplitude * np.cos(2 * np.pi * cycles * np.arange(n + 1) / n)
    drive = np.diff(ideal_x1) / a1
    replay = tmp_path / "in.txt"
    replay.write_text("".join(f"{vref + d:.12e} 1\n" for d in drive))
    rows = m.run_model(m.compile_model(tmp_path), p,
                       {"mode": "replay", "replay": replay, "x1_start": amplitude, "x2_start": 0},
                       tmp_path / "held.txt")

    def ground_integral(v):
        return (v + c * v ** 3) / a0

    expected = np.empty(n)
    x = amplitude
    for k, d in enumerate(drive):
        rhs = x + (1 / beta - a1) * ground_integral(x) + a1 * d
        y = rhs
        for _ in range(6):
            y -= (y + ground_integral(y) / beta - rhs) / (1 + (1 + 3 * c * y ** 2) / (a0 * beta))
        expected[k] = x = y

    predicted = third_harmonic_dbc(expected, cycles)
    assert -75 < predicted < -65
    assert third_harmonic_dbc(rows[:, 3], cycles) == pytest.approx(predicted, abs=0.5)


def cycle_band_pct():
    config = tomllib.loads((m.ROOT / "signoff" / "knitpath.toml").read_text())
    (row,) = [r for r in config["spec"] if r["name"] == "swing_cycle_err"]
    assert row["figure"] == "swing.swing_cycle_err_pct"
    return row["max"]


@NEEDS_ICARUS
def test_replay_of_a_model_record_holds_its_band_and_catches_gain_and_slew(tmp_path):
    points = np.linspace(-0.5, 0.5, 5)
    table = {"gain_points": points.size}
    for i, v in enumerate(points):
        table[f"gain_x{i}"] = float(v)
        table[f"gain_a{i}"] = 2500.0 / (1 + 24 * v ** 2)
    p = {**IDEAL, **table, "c1": 8.14, "c2": 8.14, "beta1": 0.67, "beta2": 0.44, "gain2": 3500.0,
         "kick": 0.18, "tau1": 1.64e-9, "slew1": 85e6, "x1_limit": 0.5}
    exe = m.compile_model(tmp_path)
    freq = m.SWING_FREQ / m.FS
    rows = m.run_model(exe, p, m.sine_run(m.SWING_CYCLES, m.SWING_LEVEL_V, freq, 0, 1),
                       tmp_path / "record.txt")
    window = slice(measure.DISCARD, measure.DISCARD + measure.N_SWING)
    u = m.SWING_LEVEL_V * np.sin(2 * np.pi * freq * np.arange(m.SWING_CYCLES))[window]
    bits = rows[window, 1].astype(int)
    held = rows[window, 2:4]

    def figures(params):
        out = m.agreement(m.replay(exe, params, u, bits, float(held[0, 0]), tmp_path), held)
        return dict(out)

    band = cycle_band_pct()
    same = figures(p)
    assert same["swing_cycle_err_pct"] < 0.01 * band
    low_gain = figures({**p, **{f"gain_a{i}": 100.0 for i in range(points.size)}})
    assert low_gain["swing_cycle_err_pct"] > band
    slow = figures({**p, "slew1": 5e6})
    assert slow["swing_cycle_err_pct"] > band


def test_replay_reader_needs_both_phases_of_every_cycle(tmp_path):
    first, n = measure.DISCARD, measure.N_SWING
    cycles = np.arange(first + n)
    u = 0.1 * np.sin(cycles / 10)
    with open(tmp_path / "loop.txt", "w") as f:
        f.write("# cycle u_v x1_v x2_v w_v bit x2_err_v wrong\n")
        for k in cycles:
            f.write(f"{k} {u[k]:.6e} 0 0 0 {1 if k % 2 else -1:+d} 0 0\n")
    lines = [f"{k} {ph} {k * 5e-8 + ph * 2.5e-8:.6e} {0.001 * k + ph * 1e-4:.9e}\n"
             for k in range(first, first + n) for ph in (1, 2)]
    (tmp_path / "x1_held.txt").write_text("# cycle phase time_s x1_v\n" + "".join(lines))
    got_u, bits, held = m.read_replay(tmp_path)
    assert got_u == pytest.approx(u[first:]) and list(bits[:2]) == [-1, 1]
    assert held.shape == (n, 2) and held[0, 1] == pytest.approx(0.001 * first + 2e-4)
    (tmp_path / "x1_held.txt").write_text("# cycle phase time_s x1_v\n" + "".join(lines[:-1]))
    with pytest.raises(m.ModelError):
        m.read_replay(tmp_path)
