"""The sinc3 decimator through the stock ORFS flow for ihp-sg13g2: `python3 -m knitpath.flow`."""

from __future__ import annotations

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from . import dec, model

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
PLATFORM = "ihp-sg13g2"
DESIGN = "sinc3"
CORES = 1
CORNERS = ("slow", "fast")

# one corner's Liberty alone in each session, on the final layout and its parasitics; the stock
# flow extracts one SPEF at its nominal RC, which both corners read
STA = """read_liberty {liberty}
read_db {odb}
read_spef {spef}
read_sdc {sdc}
set_propagated_clock [all_clocks]
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
"""


class FlowError(Exception):
    """A flow run or a report that gives no figure."""


def flow_home() -> str:
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    return os.environ["FLOW_HOME"]


def work_folder() -> Path:
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    if folder.is_relative_to(Path(flow_home()).resolve()):
        raise FlowError(f"{folder}: inside FLOW_HOME")
    if folder.is_relative_to(ROOT) and not folder.is_relative_to(ROOT / "build"):
        raise FlowError(f"{folder}: inside the project's sources")
    return folder


def make(work: Path, *targets: str, log: Path | None = None) -> str:
    command = ["make", "-C", flow_home(), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"FLOW_HOME={flow_home()}", f"NUM_CORES={CORES}", *targets]
    with open(log or os.devnull, "w") as out:
        run = subprocess.run(command, stdout=subprocess.PIPE if log is None else out,
                             stderr=subprocess.STDOUT, text=True)
    if run.returncode:
        raise FlowError(f"{' '.join(targets)} failed (exit {run.returncode})" + (f", see {log}" if log else ""))
    return run.stdout or ""


def libraries(work: Path) -> dict[str, list[str]]:
    printed = make(work, *(f"print-{corner.upper()}_LIB_FILES" for corner in CORNERS))
    found = dict(re.findall(r"^(\w+)_LIB_FILES: (.*)$", printed, re.M))
    libs = {corner: found.get(corner.upper(), "").split() for corner in CORNERS}
    for corner, files in libs.items():
        if not files or not all(Path(file).is_file() for file in files):
            raise FlowError(f"no Liberty for the {corner} corner: {files}")
    return libs


def route_violations(logs: Path) -> int:
    log = logs / "5_2_route.log"
    if not log.is_file():
        raise FlowError(f"{log}: missing")

    # the router reports after each pass, and again after any antenna repair: the last one stands
    counts = re.findall(r"DRT-0199\]\s+Number of violations = (\d+)", log.read_text())
    if not counts:
        raise FlowError(f"{log}: no violation count")
    return int(counts[-1])


def slacks(work: Path, results: Path, corner: str, liberty: list[str]) -> tuple[float, float]:
    odb, spef = results / "6_final.odb", results / "6_final.spef"
    for path in (odb, spef, SDC):
        if not path.is_file():
            raise FlowError(f"{path}: missing")

    script = work / f"slack_{corner}.tcl"
    script.write_text(STA.format(liberty="\nread_liberty ".join(liberty), odb=odb, spef=spef, sdc=SDC))
    run = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(CORES), str(script)],
                         capture_output=True, text=True)
    (work / f"slack_{corner}.log").write_text(run.stdout + run.stderr)
    if run.returncode:
        raise FlowError(f"timing at {corner} failed (exit {run.returncode}), see {work}/slack_{corner}.log")

    found = dict(re.findall(r"^worst slack (max|min) (-?\d+\.\d+)\s*$", run.stdout, re.M))
    if set(found) != {"max", "min"}:
        raise FlowError(f"timing at {corner}: no finite worst slack, see {work}/slack_{corner}.log")
    return float(found["max"]), float(found["min"])


def netlist_bench(work: Path, results: Path) -> None:
    """The decimator's bench on the final netlist, the module the flow built."""
    netlist = results / "6_final.v"
    cells = Path(flow_home()) / "platforms" / PLATFORM / "verilog" / "sg13g2_stdcell.v"
    for path in (netlist, cells):
        if not path.is_file():
            raise FlowError(f"{path}: missing")
    try:
        values = dec.simulate("bench", work / "netlist_bench", netlist=netlist, cells=cells)
    except (dec.DecError, model.ModelError) as error:
        raise FlowError(f"bench on {netlist}: {error}") from error
    if values["failures"] or values["words"] < 256:
        raise FlowError(f"bench on {netlist}: {values['failures']} failures in {values['words']} words")


def main() -> int:
    try:
        work = work_folder()
        libs = libraries(work)

        # a fresh run: the stock Makefile doesn't see a changed config or SDC
        for kind in ("logs", "objects", "reports", "results"):
            shutil.rmtree(work / kind / PLATFORM / DESIGN, ignore_errors=True)
        work.mkdir(parents=True, exist_ok=True)

        # synthesis to the final layout and its parasitics; `make lvs` fails as installed and is not run
        make(work, "finish", log=work / "flow.log")

        logs = work / "logs" / PLATFORM / DESIGN / "base"
        results = work / "results" / PLATFORM / DESIGN / "base"
        figures = {"route_violations": route_violations(logs)}
        for corner in CORNERS:
            setup, hold = slacks(work, results, corner, libs[corner])
            figures[f"setup_slack_{corner}_ns"] = setup
            figures[f"hold_slack_{corner}_ns"] = hold
        netlist_bench(work, results)
    except (FlowError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
