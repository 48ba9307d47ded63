"""Longer records of the real-number model from a corner's parameter file (`make sweep`):
SNDR against input level and tone frequency, and the dc transfer, with the datasheet's plots.

    python3 -m knitpath.sweep PARAMETERS OUT_DIR [PLOT_DIR]
"""

from __future__ import annotations

import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import model, spectrum

LEVELS_DBFS = tuple(sorted({*range(-90, 1, 5), -3}))
TONE_BINS = (31, 61, 127, 251, 509, 761, 1021)
DC_INPUTS = tuple(np.round(np.linspace(-0.95, 0.95, 39), 3))
DC_CYCLES = 4096


def sweep(params: Path, out: Path) -> dict[str, list]:
    p = model.read_parameters(params)
    out.mkdir(parents=True, exist_ok=True)
    exe = model.compile_model(out)
    n, start = model.RECORD, model.DISCARD

    def tone(level_db: float, k: int):
        amplitude = p["vref"] * 10 ** (level_db / 20)
        run = model.sine_run(start + n, amplitude, k / n, start, 1)
        rows = model.run_model(exe, {**p, "seed": 1}, run, out / f"tone_{k}_{level_db:+.0f}.txt")
        return rows[start:, 1]

    def dc(x: float):
        run = model.sine_run(start + DC_CYCLES, 0.0, 0.0, 0, 1, dc=x * p["vref"])
        rows = model.run_model(exe, {**p, "seed": 1}, run, out / f"dc_{x:+.3f}.txt")
        return float(np.mean(rows[start:, 1]))

    with ThreadPoolExecutor(model.POOL) as pool:
        by_level = list(pool.map(lambda lv: tone(lv, model.TONE_BIN), LEVELS_DBFS))
        by_bin = list(pool.map(lambda k: tone(model.SNDR_LEVEL_DBFS, k), TONE_BINS))
        means = list(pool.map(dc, DC_INPUTS))

    level_sndr = [spectrum.sndr_sfdr(b, tone_bin=model.TONE_BIN).sndr_db for b in by_level]
    bin_sndr = [spectrum.sndr_sfdr(b, tone_bin=k).sndr_db for b, k in zip(by_bin, TONE_BINS)]
    with open(out / "sweep.csv", "w") as f:
        f.write("kind,x,y\n")
        f.writelines(f"level_dbfs,{lv},{s:.3f}\n" for lv, s in zip(LEVELS_DBFS, level_sndr))
        f.writelines(f"tone_khz,{k * model.FS / n / 1e3:.3f},{s:.3f}\n"
                     for k, s in zip(TONE_BINS, bin_sndr))
        f.writelines(f"dc_fs,{x},{m:.5f}\n" for x, m in zip(DC_INPUTS, means))
    np.save(out / "spectrum_m3dbfs.npy", spectrum.power_spectrum(by_bin[TONE_BINS.index(model.TONE_BIN)]))
    return {"level": level_sndr, "bin": bin_sndr, "dc": means}


def plot(out: Path, plots: Path, title: str) -> None:
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    rows = [line.split(",") for line in (out / "sweep.csv").read_text().splitlines()[1:]]
    get = lambda kind: np.array([[float(x), float(y)] for k, x, y in rows if k == kind])  # noqa: E731
    plots.mkdir(parents=True, exist_ok=True)

    lv = get("level_dbfs")
    fig, ax = plt.subplots(figsize=(5, 3.2))
    ax.plot(lv[:, 0], lv[:, 1], "o-", ms=3)
    ax.axhline(70, ls="--", lw=0.8, color="C3", label="SNDR row, 70 dB at -3 dBFS")
    ax.set_xlabel("input level, dBFS")
    ax.set_ylabel("SNDR, dB")
    ax.set_title(f"SNDR against input level, {title}", fontsize=9)
    ax.legend(fontsize=7)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(plots / "sndr_level.png", dpi=100)
    plt.close(fig)

    p = np.load(out / "spectrum_m3dbfs.npy")
    f = np.arange(len(p)) * model.FS / model.RECORD
    ref = p[model.TONE_BIN - 2:model.TONE_BIN + 3].sum()
    fig, ax = plt.subplots(figsize=(5, 3.2))
    ax.semilogx(f[1:] / 1e3, 10 * np.log10(p[1:] / ref + 1e-30), lw=0.4)
    ax.axvline(model.FS / 2 / spectrum.OSR / 1e3, ls="--", lw=0.8, color="C3", label="band edge")
    ax.set_xlabel("frequency, kHz")
    ax.set_ylabel("dB relative to the tone")
    ax.set_ylim(-160, 5)
    ax.set_title(f"output spectrum at -3 dBFS, {title}, {model.RECORD} points", fontsize=9)
    ax.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(plots / "spectrum.png", dpi=100)
    plt.close(fig)

    dc = get("dc_fs")
    fig, ax = plt.subplots(figsize=(5, 3.2))
    ax.plot(dc[:, 0], dc[:, 1] - dc[:, 0], "o-", ms=3)
    ax.set_xlabel("dc input, fraction of full scale")
    ax.set_ylabel("bitstream mean - input, FS")
    ax.set_title(f"dc transfer error, {title}, {DC_CYCLES} cycles", fontsize=9)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(plots / "dc_transfer.png", dpi=100)
    plt.close(fig)


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) not in (2, 3):
        print("usage: python3 -m knitpath.sweep PARAMETERS OUT_DIR [PLOT_DIR]", file=sys.stderr)
        return 2
    params, out = Path(argv[0]), Path(argv[1])
    try:
        result = sweep(params, out)
        if len(argv) == 3:
            plot(out, Path(argv[2]), f"model, {params.parent.name}")
    except (model.ModelError, spectrum.SpectrumError, OSError, ValueError) as exc:
        print(f"knitpath.sweep: {exc}", file=sys.stderr)
        return 1
    for lv, s in zip(LEVELS_DBFS, result["level"]):
        print(f"sndr_db at {lv} dBFS = {s:.2f}")
    for k, s in zip(TONE_BINS, result["bin"]):
        print(f"sndr_db at {k * model.FS / model.RECORD / 1e3:.1f} kHz = {s:.2f}")
    print(f"peak sndr_db = {max(result['level']):.2f}")
    print(f"dc error, largest = {max(abs(m - x) for x, m in zip(DC_INPUTS, result['dc'])):.4f} FS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
