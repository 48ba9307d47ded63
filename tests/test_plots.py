"""knitpath.plots on a synthetic swing record: it writes a PNG, and a garbled record fails."""

import sys
from pathlib import Path

from knitpath import plots

sys.path.insert(0, str(Path(__file__).parent))
from test_post import swing_wave  # noqa: E402


def test_swing_plot_writes_png(tmp_path):
    swing_wave(tmp_path)
    out = tmp_path / "swing.png"
    assert plots.main(["swing", str(tmp_path), str(out)]) == 0
    assert out.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_swing_plot_needs_the_input_column(tmp_path):
    swing_wave(tmp_path, with_u=False)
    assert plots.main(["swing", str(tmp_path), str(tmp_path / "x.png")]) == 1
    assert not (tmp_path / "x.png").exists()


def test_swing_plot_usage():
    assert plots.main(["nokind"]) == 2
