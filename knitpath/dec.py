from __future__ import annotations

import argparse
import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import numpy as np

from . import ideal, model, spectrum

RTL = "rtl/sinc3.sv"
BENCHES = {
    "bench": ("tb/sinc3_tb.sv", ("failures", "words")),
    "reset": ("tb/sinc3_reset_tb.sv", ("unknown_cycles", "cycles")),
}

SINE_SAMPLES = 2 ** 17
DC_SAMPLES = 2 ** 15
LEVEL_DB = -3.0
DC_LEVEL = 0.9


class DecError(Exception):
    pass


# the model at the plan's coefficients with a near-ideal OTA and switch, noise seeded
NOMINAL = {
    "vref": ideal.VREF_V, "a1": ideal.A1, "a2": ideal.A2, "c1": ideal.C1, "c2": ideal.C2,
    "beta1": 1 / (1 + ideal.A1), "beta2": 1 / (1 + ideal.A2), "kick": 0.0, "tau1": 1e-9,
    "slew1": 1e9, "t_phase": 23e-9, "x1_limit": 1.0, "offset": 0.0,
    "h0": 0.0, "h1": 1.0, "h2": 0.0, "h3": 0.0,
    "sigma_ph1": 20e-6, "sigma_ph2": 20e-6, "sigma_flicker": 0.0,
    "gain2": 1e4, "gain_points": 2, "gain_x0": -1.0, "gain_a0": 1e4, "gain_x1": 1.0, "gain_a1": 1e4,
}


def bits_from_model(folder: Path, sine_samples: int = SINE_SAMPLES, dc_samples: int = DC_SAMPLES,
                    level_db: float = LEVEL_DB, dc_level: float = DC_LEVEL) -> np.ndarray:
    exe = model.compile_model(folder)
    tone = spectrum.tone_bin(sine_samples) / sine_samples
    runs = [
        model.sine_run(sine_samples, ideal.VREF_V * ideal.dbfs(level_db), tone, 0, 1),
        model.sine_run(dc_samples, 0.0, 0.0, 0, 2, dc=dc_level * ideal.VREF_V),
        model.sine_run(dc_samples, 0.0, 0.0, 0, 3, dc=-dc_level * ideal.VREF_V),
    ]
    bits = [model.run_model(exe, {**NOMINAL, "seed": run["seed"]}, run, folder / f"model_{i}.txt")[:, 1]
            for i, run in enumerate(runs)]
    return (np.concatenate(bits) > 0).astype(np.uint8)


def write_bits(path: Path, bits) -> None:
    path.write_text("".join(f"{int(b)}\n" for b in bits))


def figures(output: str, names) -> dict[str, int]:
    values = {}
    for line in output.splitlines():
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(.*?)\s*", line)
        if not match or match[1] not in names:
            continue
        name, value = match[1], match[2]
        if name in values:
            raise DecError(f"{name} printed twice")
        if not re.fullmatch(r"\d+", value):
            raise DecError(f"unparsable figure line: {line!r}")
        values[name] = int(value)
    missing = [name for name in names if name not in values]
    if missing:
        raise DecError(f"no figure line for {', '.join(missing)}")
    return {name: values[name] for name in names}


def call(command: list[str], what: str) -> str:
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise DecError(f"{what}: {error}") from error
    if done.returncode != 0:
        sys.stderr.write(done.stdout + done.stderr)
        raise DecError(f"{what} exited with {done.returncode}")
    return done.stdout


def simulate(kind: str, folder: Path, bits: Path | None = None, netlist: Path | None = None,
             cells: Path | None = None) -> dict[str, int]:
    source, names = BENCHES[kind]
    if (netlist is None) != (cells is None):
        raise DecError("a netlist needs its cell models, and cell models a netlist")
    folder.mkdir(parents=True, exist_ok=True)
    compiled = folder / f"{Path(source).stem}.vvp"

    plusargs = []
    if kind == "bench":
        if bits is None:
            bits = folder / "bits.txt"
            write_bits(bits, bits_from_model(folder))
        plusargs.append(f"+bits={bits}")

    # the cells' timing checks are left out: Icarus can't read their edge-sensitive paths
    design = [RTL] if netlist is None else ["-gno-specify", str(cells), str(netlist)]
    call(["iverilog", "-g2012", "-o", str(compiled), *design, source], "iverilog")
    output = call(["vvp", "-n", str(compiled), *plusargs], "vvp")
    (folder / f"{Path(source).stem}.log").write_text(output)

    values = figures(output, names)
    for line in output.splitlines():
        if not re.match(r"\s*(\w+)\s*=", line) and "$finish" not in line:
            print(line, file=sys.stderr)
    return values


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m knitpath.dec")
    parser.add_argument("kind", choices=sorted(BENCHES))
    parser.add_argument("--dir", type=Path, help="work folder (default: SIGNOFF_DIR)")
    parser.add_argument("--bits", type=Path, help="bitstream file for bench (default: the model's)")
    parser.add_argument("--netlist", type=Path, help="gate netlist in place of the RTL")
    parser.add_argument("--cells", type=Path, help="Verilog models of the netlist's cells")
    args = parser.parse_args(argv)

    signoff_dir = os.environ.get("SIGNOFF_DIR")
    try:
        if signoff_dir or args.dir:
            values = simulate(args.kind, Path(args.dir or signoff_dir), args.bits, args.netlist,
                              args.cells)
        else:
            with tempfile.TemporaryDirectory(prefix="knitpath-dec-") as folder:
                values = simulate(args.kind, Path(folder), args.bits, args.netlist, args.cells)
    except (DecError, model.ModelError) as error:
        print(f"knitpath.dec {args.kind}: {error}", file=sys.stderr)
        return 1

    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
