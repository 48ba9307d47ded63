import subprocess
import sys

import pytest

from knitpath import merge

NETLIST = """\
* two fingers of one device, the second drawn mirrored, a third finger of another W, a cap
.subckt cell d g s b
X0 d g s b sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=2u l=0.13u pre_layout=0
X1 s g d b sg13_lv_nmos ad=3p pd=6u as=1p ps=4u w=2u l=0.13u pre_layout=0
X2 d g s b sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.13u pre_layout=0
X3 d s cap_cmim l=8u w=8u
X4 d g s b sg13_lv_pmos ad=1p pd=4u as=1p ps=4u
+ w=2u l=0.13u pre_layout=0
.ends cell
"""


def params(line):
    return dict(item.split("=", 1) for item in line.split()[6:])


def test_parallel_fingers_become_one_instance():
    out, counts = merge.merge(NETLIST.splitlines(keepends=True))
    assert counts == (4, 3)
    devices = [line for line in out if line.startswith("X")]
    assert [line.split()[0] for line in devices] == ["X0", "X2", "X3", "X4"]
    first = params(devices[0])
    assert first["m"] == "2"
    # X1's drain is X0's source: its areas are taken in X0's orientation
    assert float(first["ad"]) == pytest.approx((1e-12 + 1e-12) / 2)
    assert float(first["as"]) == pytest.approx((2e-12 + 3e-12) / 2)
    assert float(first["pd"]) == pytest.approx((4e-6 + 4e-6) / 2)
    assert float(first["ps"]) == pytest.approx((8e-6 + 6e-6) / 2)
    assert "m" not in params(devices[1])


def test_other_lines_pass_unchanged():
    out, _ = merge.merge(NETLIST.splitlines(keepends=True))
    assert "X3 d s cap_cmim l=8u w=8u\n" in out
    assert out[0].startswith("*") and out[1].startswith(".subckt") and out[-1] == ".ends cell\n"
    # a continued line is joined and kept whole
    assert params([line for line in out if line.startswith("X4")][0])["w"] == "2u"


def test_refuses_a_netlist_without_mos(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt cell a b\nC1 a b 1p\n.ends cell\n")
    result = subprocess.run([sys.executable, "-m", "knitpath.merge", str(source),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode != 0 and "no MOS" in result.stderr
