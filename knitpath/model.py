"""The real-number model's runs: `python3 -m knitpath.model model`, and `swing` as the swing bench's post."""

from __future__ import annotations

import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import measure, spectrum

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCE = ROOT / "model" / "knitpath_model.sv"

VREF_V = 0.5
SNDR_LEVEL_DBFS = -3.0
RECORD = 2 ** 17
TONE_BIN = 127
DISCARD = 1024
SEEDS = tuple(range(1, 17))  # a 4-seed figure moved 0.56 dB with a parameter's tenth digit
SWING_LEVEL_V = 0.397
SWING_FREQ = 78.125e3
FS = 20e6
SWING_CYCLES = 288
FLICKER_TO_SAMPLE = math.sqrt(spectrum.OSR)

BLOCK_BENCHES = ("stab1", "stab2", "step1", "noise1", "range1", "bootlin")
REPLAY_BENCHES = ("stab1", "stab2", "step1", "range1", "bootlin")
POOL = 3  # block benches and model runs at once: each is one thread
STAB_BENCHES = ("stab1", "stab2")


class ModelError(Exception):
    """A bench or model run that can't give its figures."""


@dataclass(frozen=True)
class Env:
    root: Path
    work: Path
    header: Path
    netlist: Path


def env_from(args) -> Env:
    work = Path(args.dir or os.environ.get("SIGNOFF_DIR") or "")
    if not str(work):
        raise ModelError("no run folder: set SIGNOFF_DIR or give --dir")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ModelError("SIGNOFF_HEADER and SIGNOFF_NETLIST must both be set")
    for p in (Path(header), Path(netlist)):
        if not p.is_file():
            raise ModelError(f"{p} is missing")
    work.mkdir(parents=True, exist_ok=True)
    return Env(ROOT, work.resolve(), Path(header).resolve(), Path(netlist).resolve())


# decks

SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE | re.MULTILINE)
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)


def defined_subckts(text: str) -> set[str]:
    return {m.group(1).lower() for m in SUBCKT.finditer(text)}


def deck_body(path: Path, known: set[str], root: Path) -> list[str]:
    """A deck's lines with its includes resolved: a cir/ file whose subcircuits the netlist
    already holds is dropped (the netlist is the corner's, integ1 extracted), any other file is
    inlined."""
    out = []
    for line in path.read_text().splitlines():
        m = INCLUDE.match(line)
        if not m:
            out.append(line)
            continue
        target = (root / m.group(1)).resolve()
        if not target.is_file():
            raise ModelError(f"{path.name}: included file {m.group(1)} is missing")
        names = defined_subckts(target.read_text())
        if names and names <= known:
            continue
        out += deck_body(target, known, root)
    return out


def write_deck(bench: str, env: Env, folder: Path) -> Path:
    source = env.root / "benches" / f"{bench}.sp"
    if not source.is_file():
        raise ModelError(f"bench deck {source} is missing")
    known = defined_subckts(env.netlist.read_text())
    lines = deck_body(source, known, env.root)
    deck = [lines[0], f".include {env.header}", f".include {env.netlist}"] + lines[1:]
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "run.sp"
    path.write_text("\n".join(deck) + "\n")
    return path


FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def figures(text: str) -> dict[str, float]:
    found = {}
    for line in text.splitlines():
        m = FIGURE.match(line)
        if not m:
            continue
        try:
            found[m.group(1)] = float(m.group(2))
        except ValueError:
            continue
    return found


def run_ngspice(folder: Path, deck: Path) -> str:
    proc = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True,
                          text=True)
    log = proc.stdout + proc.stderr
    (folder / "run.log").write_text(log)
    if proc.returncode != 0:
        raise ModelError(f"ngspice failed on {deck} (exit {proc.returncode}); log in "
                         f"{folder / 'run.log'}")
    for line in log.splitlines():
        low = line.lower()
        if low.startswith("error") or "timestep too small" in low:
            raise ModelError(f"ngspice error in {deck}: {line.strip()}")
    return proc.stdout


def run_bench(bench: str, env: Env) -> dict[str, float]:
    folder = env.work / bench
    deck = write_deck(bench, env, folder)
    out = run_ngspice(folder, deck)
    if bench in STAB_BENCHES:
        proc = subprocess.run([sys.executable, "-m", "knitpath.stab", str(folder)],
                              cwd=env.root, capture_output=True, text=True)
        (folder / "post.log").write_text(proc.stdout + proc.stderr)
        if proc.returncode != 0:
            raise ModelError(f"{bench}: knitpath.stab failed: {proc.stderr.strip()}")
        out += proc.stdout
    return figures(out)


def need(fig: dict[str, float], bench: str, name: str) -> float:
    if name not in fig:
        raise ModelError(f"{bench} printed no {name}")
    val = fig[name]
    if not math.isfinite(val):
        raise ModelError(f"{bench}: {name} = {val}")
    return val


# capacitor ratios from the netlist

CAP_LINE = re.compile(r"^\s*x\S*\s+(\S+)\s+(\S+)\s+cap_cmim\b(.*)$", re.IGNORECASE)
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
CAP_LIB = re.compile(r"^\s*\.lib\s+(\S*cornerCAP\.lib)\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)


def si_value(text: str) -> float:
    m = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text.strip())
    if not m:
        raise ModelError(f"can't read {text!r} as a length")
    return float(m.group(1)) * SI[m.group(2)]


def number(text: str, where: str) -> float:
    """A kit parameter written as a product of plain numbers (0.9*1.5E-15)."""
    try:
        return math.prod(float(f) for f in text.split("*"))
    except ValueError:
        raise ModelError(f"{where}: can't read {text!r} as a number") from None


@dataclass(frozen=True)
class CapModel:
    area: float       # F/um2
    perimeter: float  # F/um

    def capacitance(self, w_um: float, l_um: float) -> float:
        return self.area * w_um * l_um + self.perimeter * 2 * (w_um + l_um)


def cap_model(header_text: str) -> CapModel:
    """cap_cmim's terms at the header's capacitor corner: the kit's cmim_core model takes
    CJ = cap_carea (per um2, set by the cornerCAP.lib section) and CJSW (per um of perimeter)."""
    m = CAP_LIB.search(header_text)
    if not m:
        raise ModelError("the corner header has no .lib line for cornerCAP.lib")
    corners, section = Path(m.group(1)), m.group(2)
    if not corners.is_file():
        raise ModelError(f"{corners} is missing")
    block = re.search(rf"^\.LIB\s+{re.escape(section)}\s*$(.*?)^\.ENDL",
                      corners.read_text(), re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not block:
        raise ModelError(f"{corners} has no section {section}")
    area = re.search(r"^\.param\s+cap_carea\s*=\s*(\S+)\s*$", block.group(1),
                     re.IGNORECASE | re.MULTILINE)
    models = re.findall(r"^\.include\s+(\S+)\s*$", block.group(1), re.IGNORECASE | re.MULTILINE)
    if not area or not models:
        raise ModelError(f"{corners} {section}: no cap_carea or no model file")
    core = re.search(r"^\.model\s+cmim_core\s+C\s*\((.*?)\)",
                     (corners.parent / models[-1]).read_text(), re.IGNORECASE | re.MULTILINE)
    if not core:
        raise ModelError(f"{models[-1]} has no cmim_core model")
    terms = dict(re.findall(r"(\w+)\s*=\s*(\S+)", core.group(1).upper()))
    if terms.get("CJ") != "CAP_CAREA" or "CJSW" not in terms:
        raise ModelError(f"{models[-1]}: cmim_core's CJ is not cap_carea or it has no CJSW")
    return CapModel(number(area.group(1), section), number(terms["CJSW"], models[-1]))


def cap_values(netlist_text: str, cap: CapModel) -> dict[str, dict[frozenset, float]]:
    """Per subcircuit, the summed cap_cmim capacitance (F) between each pair of nets."""
    caps: dict[str, dict[frozenset, float]] = {}
    current = None
    for line in netlist_text.splitlines():
        m = SUBCKT.match(line)
        if m:
            current = m.group(1).lower()
            caps.setdefault(current, {})
            continue
        if re.match(r"^\s*\.ends", line, re.IGNORECASE):
            current = None
            continue
        c = CAP_LINE.match(line)
        if c and current:
            params = dict(re.findall(r"(\w+)\s*=\s*(\S+)", c.group(3)))
            if "w" not in params or "l" not in params:
                raise ModelError(f"cap_cmim without w and l: {line.strip()}")
            value = cap.capacitance(si_value(params["w"]) * 1e6, si_value(params["l"]) * 1e6)
            value *= float(params.get("m", 1))
            key = frozenset((c.group(1).lower(), c.group(2).lower()))
            caps[current][key] = caps[current].get(key, 0.0) + value
    return caps


def ratio(caps, cell: str, num: tuple[str, str], den: tuple[str, str]) -> float:
    if cell not in caps:
        raise ModelError(f"the netlist has no subcircuit {cell}")
    top = caps[cell].get(frozenset(num), 0.0)
    bottom = caps[cell].get(frozenset(den), 0.0)
    if top <= 0 or bottom <= 0:
        raise ModelError(f"{cell}: no cap_cmim between {num} or between {den}")
    return top / bottom


def loop_coefficients(netlist: Path, header: Path) -> dict[str, float]:
    if not header.is_file():
        raise ModelError(f"{header} is missing")
    cap = cap_model(header.read_text())
    caps = cap_values(netlist.read_text(), cap)
    return {
        "a1": ratio(caps, "integ1", ("tp", "csp"), ("xp", "vgp")),
        "a2": ratio(caps, "integ2", ("tp", "bp"), ("xp", "vgp")),
        "c1": ratio(caps, "summer", ("cmp", "b1p"), ("cmp", "bffp")),
        "c2": ratio(caps, "summer", ("cmp", "b2p"), ("cmp", "bffp")),
    }


# parameters

RANGE_POINT = re.compile(r"^gain_db_([mp]?)(\d{3})$")


def gain_table(fig: dict[str, float]) -> tuple[np.ndarray, np.ndarray]:
    points = []
    for name, val in fig.items():
        m = RANGE_POINT.match(name)
        if m:
            x = int(m.group(2)) / 100 * (-1 if m.group(1) == "m" else 1)
            points.append((x, 10 ** (val / 20)))
    zero = [a for x, a in points if x == 0]
    if len(zero) > 1:
        points = [(x, a) for x, a in points if x != 0] + [(0.0, zero[0])]

    # range1 measures one side of the symmetric OTA
    if all(x >= 0 for x, _ in points):
        points += [(-x, a) for x, a in points if x > 0]
    points.sort()
    if len(points) < 3:
        raise ModelError("range1 printed fewer than three gain points")
    x = np.array([p[0] for p in points])
    a = np.array([p[1] for p in points])
    if np.any(np.diff(x) <= 0):
        raise ModelError("range1's gain points repeat an output voltage")
    return x, a


def output_limit(fig: dict[str, float]) -> float:
    """The largest output range1 held: the gain table carries the compression up to it."""
    held = [abs(v) for k, v in fig.items() if re.fullmatch(r"xd_\w+_v", k)]
    if not held:
        raise ModelError("range1 printed no held output")
    return max(held)


def switch_polynomial(fig: dict[str, float]) -> np.ndarray:
    """h0 .. h3 of held = h0 + h1 u + h2 u^2 + h3 u^3, least squares over bootlin's levels."""
    levels, held = [], []
    k = 0
    while f"level_{k}" in fig:
        levels.append(need(fig, "bootlin", f"level_{k}"))
        held.append(need(fig, "bootlin", f"held_{k}"))
        k += 1
    if k < 5:
        raise ModelError(f"bootlin printed {k} levels, fewer than five")
    return np.polynomial.polynomial.polyfit(levels, held, 3)


def parameters(block: dict[str, dict[str, float]], coefficients: dict[str, float],
               noise: bool = True) -> dict[str, float]:
    s1, s2, st, nz = (block[b] for b in ("stab1", "stab2", "step1", "noise1")) if noise else \
        (block["stab1"], block["stab2"], block["step1"], None)
    x, a = gain_table(block["range1"])
    h = switch_polynomial(block["bootlin"])
    a1 = coefficients["a1"]
    kick_dev = max(need(st, "step1", "kick_dn_v"), need(st, "step1", "kick_up_v"))
    step_v = need(st, "step1", "step_v")
    if step_v <= 0:
        raise ModelError(f"step1: step_v = {step_v}")
    slew_vus = 2 * min(need(st, "step1", "rec_rate_dn_vus"), need(st, "step1", "rec_rate_up_vus"))
    p = {
        "vref": VREF_V,
        **coefficients,
        "beta1": need(s1, "stab1", "beta_ph2"),
        "beta2": need(s2, "stab2", "beta_ph2"),
        "kick": max(kick_dev / step_v - a1, 0.0),
        "tau1": 1 / (2 * math.pi * need(s1, "stab1", "ugf_ph2_mhz") * 1e6),
        "slew1": slew_vus * 1e6,
        "t_phase": need(st, "step1", "t_phase_ns") * 1e-9,
        "x1_limit": output_limit(block["range1"]),
        "offset": 0.0,
        "h0": float(h[0]), "h1": float(h[1]), "h2": float(h[2]), "h3": float(h[3]),
        "sigma_ph1": need(nz, "noise1", "sig_ph1_uv") * 1e-6 if noise else 0.0,
        "sigma_ph2": need(nz, "noise1", "sig_ph2_uv") * 1e-6 if noise else 0.0,
        "sigma_flicker": (need(nz, "noise1", "flicker_inband_uv") * 1e-6 * FLICKER_TO_SAMPLE
                          if noise else 0.0),
        "gain2": 10 ** (need(s2, "stab2", "gain_db") / 20),
        "gain_points": len(x),
    }
    for i, (xi, ai) in enumerate(zip(x, a)):
        p[f"gain_x{i}"] = float(xi)
        p[f"gain_a{i}"] = float(ai)
    return p


def write_parameters(path: Path, p: dict[str, float]) -> None:
    path.write_text("".join(f"{k} {v:.10g}\n" for k, v in p.items()))


def read_parameters(path: Path) -> dict[str, float]:
    p = {}
    for line in path.read_text().splitlines():
        name, value = line.split()
        p[name] = float(value)
    p["gain_points"] = int(p["gain_points"])
    return p


# the model

def compile_model(work: Path) -> Path:
    exe = work / "knitpath_model.vvp"
    proc = subprocess.run(["iverilog", "-g2012", "-o", str(exe), str(MODEL_SOURCE)],
                          capture_output=True, text=True)
    if proc.returncode != 0:
        raise ModelError(f"iverilog failed: {proc.stderr.strip()}")
    return exe


def run_model(exe: Path, p: dict[str, float], run: dict, held: Path) -> np.ndarray:
    args = [f"+{k}={v:.10g}" for k, v in p.items()]
    args += [f"+{k}={v}" for k, v in run.items()] + [f"+held={held}"]
    proc = subprocess.run(["vvp", "-n", str(exe)] + args, capture_output=True, text=True)
    if proc.returncode != 0 or "model:" not in proc.stdout or "FATAL" in proc.stdout.upper():
        raise ModelError(f"model run failed: {(proc.stdout + proc.stderr).strip()[-400:]}")
    try:
        rows = np.loadtxt(held, ndmin=2)
    except (OSError, ValueError) as exc:
        raise ModelError(f"can't read the model's output {held}: {exc}") from None
    if rows.shape[1] != 4:
        raise ModelError(f"{held}: {rows.shape[1]} columns, not 4")
    return rows


def sine_run(cycles: int, amplitude: float, cycles_per_sample: float, start: int,
             seed: int, dc: float = 0.0) -> dict:
    return {"mode": "loop", "cycles": cycles, "dc": f"{dc:.10g}", "amplitude": f"{amplitude:.10g}",
            "tone_cycles_per_sample": f"{cycles_per_sample:.12g}", "tone_start": start,
            "seed": seed, "x1_start": 0, "x2_start": 0}


# benches

def run_benches(benches, env: Env) -> dict[str, dict[str, float]]:
    with ThreadPoolExecutor(POOL) as pool:
        return dict(zip(benches, pool.map(lambda b: run_bench(b, env), benches)))


def bench_model(env: Env) -> list[tuple[str, float]]:
    block = run_benches(BLOCK_BENCHES, env)
    p = parameters(block, loop_coefficients(env.netlist, env.header))
    write_parameters(env.work / "parameters.txt", p)
    exe = compile_model(env.work)

    amplitude = VREF_V * 10 ** (SNDR_LEVEL_DBFS / 20)
    quiet = {**p, "sigma_ph1": 0.0, "sigma_ph2": 0.0, "sigma_flicker": 0.0}
    runs = [({**p, "seed": seed}, f"loop_seed{seed}.txt") for seed in SEEDS]
    runs.append(({**quiet, "seed": 1}, "loop_quiet.txt"))

    def one(run):
        params, name = run
        return run_model(exe, params, sine_run(DISCARD + RECORD, amplitude, TONE_BIN / RECORD,
                                               DISCARD, params["seed"]), env.work / name)

    with ThreadPoolExecutor(POOL) as pool:
        done = list(pool.map(one, runs))
    records = [rows[DISCARD:, 1] for rows in done[:-1]]
    rows = done[-1]

    avg = spectrum.sndr_averaged(records, tone_bin=TONE_BIN)
    single = [r.sndr_db for r in avg.records]
    mean_p = np.mean([spectrum.power_spectrum(r) for r in records], axis=0)
    spur = spectrum.analyse(mean_p, RECORD, tone_bin=TONE_BIN)
    quiet_res = spectrum.sndr_sfdr(rows[DISCARD:, 1], tone_bin=TONE_BIN)
    return [
        ("sndr_db", avg.sndr_db),
        ("seeds", len(records)),
        ("sndr_single_min_db", min(single)),
        ("sndr_single_max_db", max(single)),
        ("sfdr_dbc", spur.sfdr_dbc),
        ("sfdr_bin", spur.spur_bin),
        ("sndr_noiseless_db", quiet_res.sndr_db),
        ("sfdr_noiseless_dbc", quiet_res.sfdr_dbc),
        ("a1", p["a1"]), ("a2", p["a2"]), ("c1", p["c1"]), ("c2", p["c2"]),
        ("gain1_db", 20 * math.log10(float(np.interp(0.0, [p[f"gain_x{i}"] for i in range(
            p["gain_points"])], [p[f"gain_a{i}"] for i in range(p["gain_points"])])))),
        ("beta1", p["beta1"]), ("tau1_ns", p["tau1"] * 1e9), ("slew1_v_us", p["slew1"] / 1e6),
        ("kick", p["kick"]), ("x1_limit_v", p["x1_limit"]),
        ("switch_h1", p["h1"]), ("switch_h2", p["h2"]), ("switch_h3", p["h3"]),
        ("sigma_ph1_uv", p["sigma_ph1"] * 1e6), ("sigma_ph2_uv", p["sigma_ph2"] * 1e6),
        ("sigma_flicker_uv", p["sigma_flicker"] * 1e6),
    ]


def read_replay(folder: Path) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """The swing run's checked cycles (u, bit) from cycle 32 and its held x1 over them, one row a
    cycle: before the phi1 and before the phi2 falling edge."""
    try:
        loop = np.loadtxt(folder / "loop.txt", comments="#", ndmin=2)
        held = np.loadtxt(folder / "x1_held.txt", comments="#", ndmin=2)
    except (OSError, ValueError) as exc:
        raise ModelError(f"can't read the swing run's loop.txt or x1_held.txt: {exc}") from None
    first = measure.DISCARD
    cycles = loop[:, 0].astype(int)
    keep = (cycles >= first) & (cycles < first + measure.N_SWING)
    if np.count_nonzero(keep) != measure.N_SWING or not np.all(
            np.diff(cycles[keep]) == 1) or cycles[keep][0] != first:
        raise ModelError("loop.txt does not hold every cycle of the swing window")

    window = np.full((measure.N_SWING, 2), np.nan)
    for cycle, phase, _, x1 in held:
        k = int(cycle) - first
        if 0 <= k < measure.N_SWING and phase in (1, 2):
            if not np.isnan(window[k, int(phase) - 1]):
                raise ModelError(f"x1_held.txt holds cycle {int(cycle)} phase {int(phase)} twice")
            window[k, int(phase) - 1] = x1
    if np.isnan(window).any():
        raise ModelError("x1_held.txt does not hold both phases of every cycle of the swing window")
    return loop[keep, 1], loop[keep, 5].astype(int), window


def replay(exe: Path, p: dict[str, float], u: np.ndarray, bits: np.ndarray, x1_start: float,
           work: Path) -> np.ndarray:
    """The model's held x1 (phi1, phi2; one row a cycle) on the given input and bits."""
    replay_in = work / "replay_in.txt"
    replay_in.write_text("".join(f"{a:.9e} {b:d}\n" for a, b in zip(u, bits)))
    rows = run_model(exe, {**p, "seed": 1},
                     {"mode": "replay", "replay": replay_in, "x1_start": f"{x1_start:.9e}",
                      "x2_start": 0}, work / "replay_held.txt")
    if rows.shape[0] != len(u):
        raise ModelError(f"the replay gave {rows.shape[0]} cycles of {len(u)}")
    return rows[:, 2:4]


def agreement(model_held: np.ndarray, held: np.ndarray) -> list[tuple[str, float]]:
    """Model against transistors over the replayed window: the peaks, and the largest per-cycle
    difference of the held x1 and its drift a cycle (least squares), both phases."""
    tr_peak = float(np.max(np.abs(held)))
    model_peak = float(np.max(np.abs(model_held)))
    diff = model_held - held
    drift = np.polyfit(np.arange(diff.size) / 2, diff.ravel(), 1)[0]
    return [
        ("model_peak_v", model_peak),
        ("swing_err_pct", 100 * abs(model_peak - tr_peak) / tr_peak),
        ("swing_cycle_err_pct", 100 * float(np.max(np.abs(diff))) / tr_peak),
        ("swing_cycle_drift_uv", drift * 1e6),
    ]


def run_env(folder: Path) -> Env:
    """The corner of a deck's run, from the deck that signoff wrote: its lines before the cells'
    include are the corner's header."""
    deck, cells = folder / "run.sp", folder / "cells.spice"
    for path in (deck, cells):
        if not path.is_file():
            raise ModelError(f"{path} is missing")
    lines = deck.read_text().splitlines()
    ends = [i for i, line in enumerate(lines) if line.strip().lower() == ".include cells.spice"]
    if not ends:
        raise ModelError(f"{deck}: no '.include cells.spice' line")
    work = folder / "model"
    work.mkdir(exist_ok=True)
    header = work / "header.spice"
    header.write_text("\n".join(lines[:ends[0]]) + "\n")
    return Env(ROOT, work.resolve(), header.resolve(), cells.resolve())


def swing_post(folder: Path) -> list[tuple[str, float]]:
    """The swing bench's figures, then the model's first integrator replayed on that run's own
    input and bits from its x1 at cycle 32, with parameters from the block benches at its corner."""
    proc = subprocess.run([sys.executable, "-m", "knitpath.post", "swing", "--dir", str(folder)],
                          cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(proc.stdout)
    if proc.returncode != 0:
        raise ModelError(f"the swing run's post failed: {proc.stderr.strip()}")
    tr_peak = need(figures(proc.stdout), "swing post", "x1_peak_v")

    env = run_env(folder)
    p = parameters(run_benches(REPLAY_BENCHES, env), loop_coefficients(env.netlist, env.header),
                   noise=False)
    write_parameters(env.work / "parameters.txt", p)
    exe = compile_model(env.work)

    u, bits, held = read_replay(folder)
    if abs(float(np.max(np.abs(held))) - tr_peak) > 1e-6:
        raise ModelError(f"x1_held.txt peaks at {np.max(np.abs(held)):.6g} V, the post at "
                         f"{tr_peak:.6g} V")
    out = agreement(replay(exe, p, u, bits, float(held[0, 0]), env.work), held)

    closed = run_model(exe, {**p, "seed": 1},
                       sine_run(SWING_CYCLES, SWING_LEVEL_V, SWING_FREQ / FS, 0, 1),
                       env.work / "closed_held.txt")
    window = closed[measure.DISCARD:measure.DISCARD + measure.N_SWING, 2:4]
    return out + [("closed_loop_model_peak_v", float(np.max(np.abs(window))))]


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m knitpath.model")
    ap.add_argument("bench", choices=("model", "swing"))
    ap.add_argument("--dir")
    args = ap.parse_args(argv)
    try:
        if args.bench == "model":
            out = bench_model(env_from(args))
        else:
            folder = Path(args.dir or os.environ.get("SIGNOFF_DIR") or "")
            if not str(folder):
                raise ModelError("no run folder: set SIGNOFF_DIR or give --dir")
            out = swing_post(folder.resolve())
    except (ModelError, spectrum.SpectrumError) as exc:
        print(f"knitpath.model {args.bench}: {exc}", file=sys.stderr)
        return 1
    if args.bench == "model":
        print("# the thermal part is an estimate from .noise (sigma per sample, seeded)")
    for name, value in out:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
