import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from knitpath import dec

ROOT = Path(__file__).resolve().parents[1]
FAULTS = ROOT / "tests" / "faults"


def command(kind, folder, *args, root=ROOT):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    env.pop("SIGNOFF_DIR", None)
    return subprocess.run([sys.executable, "-m", "knitpath.dec", kind, "--dir", str(folder), *args],
                          cwd=root, env=env, capture_output=True, text=True)


def figures(done):
    assert done.returncode == 0, done.stderr
    return {name: int(value) for name, value in
            (line.split(" = ") for line in done.stdout.splitlines())}


def test_bench_passes_on_the_rtl(tmp_path):
    values = figures(command("bench", tmp_path))
    assert values["failures"] == 0
    assert values["words"] >= 256


def test_reset_leaves_no_unknown_output(tmp_path):
    values = figures(command("reset", tmp_path))
    assert values["unknown_cycles"] == 0
    assert values["cycles"] >= 256


@pytest.mark.parametrize("patch", ["comb_delay.patch", "sinc3_width19.patch"])
def test_bench_catches_the_planted_fault(tmp_path, patch):
    copy = tmp_path / "project"
    for folder in ("rtl", "tb"):
        shutil.copytree(ROOT / folder, copy / folder)
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULTS / patch)], cwd=copy, check=True)

    values = figures(command("bench", tmp_path / "run", root=copy))
    assert values["failures"] > 0


@pytest.mark.parametrize("content", [None, ""], ids=["missing", "empty"])
def test_bench_fails_without_bits(tmp_path, content):
    bits = tmp_path / "bits.txt"
    if content is not None:
        bits.write_text(content)

    done = command("bench", tmp_path / "run", "--bits", str(bits))
    assert done.returncode != 0
    assert done.stdout == ""
    assert "bits file" in done.stderr


@pytest.mark.parametrize("output", [
    "failures = 0\n",
    "failures = 0\nwords = many\n",
    "failures = 0\nwords = 12\nwords = 12\n",
    "",
])
def test_figures_refuse_a_missing_or_garbled_line(output):
    with pytest.raises(dec.DecError):
        dec.figures(output, ("failures", "words"))


def test_a_netlist_needs_its_cell_models(tmp_path):
    done = command("bench", tmp_path / "run", "--netlist", str(tmp_path / "netlist.v"))
    assert done.returncode != 0
    assert done.stdout == ""
    assert "cell models" in done.stderr
