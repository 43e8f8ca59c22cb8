"""Flow bench: the correction logic through the stock ORFS flow, then routed DRC and timing at two corners."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = ROOT / "flow" / "correction"
PLATFORM = "ihp-sg13g2"
NICKNAME = "correction"
CORNERS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}
FLOW_TIMEOUT = 1800
TIMING_TIMEOUT = 300


class BenchError(RuntimeError):
    pass


def count_violations(report, log):
    """Routed violations: entries of the detailed router's report and its last count in the log.

    The larger of the two is taken, so that a report cut short cannot hide what the log counted.
    """
    entries = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    counts = re.findall(r"Number of violations = (\d+)", log)
    if not counts:
        raise BenchError("the route log gives no count of violations")
    return max(entries, int(counts[-1]))


def read_slacks(text):
    """Worst setup and hold slack in ns of one corner's timing run, each printed exactly once."""
    slacks = []
    for check in ("max", "min"):
        found = re.findall(rf"^worst slack {check}\s+(\S+)\s*$", text, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"worst {check} slack printed {len(found)} times")
        try:
            value = float(found[0])
        except ValueError:
            raise BenchError(f"worst {check} slack reads '{found[0]}'") from None
        if value != value or abs(value) > 1e6:
            raise BenchError(f"worst {check} slack reads '{found[0]}'")
        slacks.append(value)
    return tuple(slacks)


def worst(slacks):
    """Worst setup and hold slack over corners, from {corner: (setup, hold)}."""
    if not slacks:
        raise BenchError("no corner timed")
    return min(setup for setup, _ in slacks.values()), min(hold for _, hold in slacks.values())


def run(command, log, timeout, env=None):
    try:
        with open(log, "w") as stream:
            result = subprocess.run(command, cwd=ROOT, stdout=stream, stderr=subprocess.STDOUT,
                                    timeout=timeout, env=env)
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} timed out after {timeout} s; see {log}") from None
    if result.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command))} exited with {result.returncode}; see {log}")
    return Path(log).read_text(errors="replace")


def required(path):
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"the flow left no {path}")
    return path


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow"))
    work = folder / "orfs"
    work.mkdir(parents=True, exist_ok=True)
    flow_home = Path(os.environ.get("FLOW_HOME", ""))
    if not (flow_home / "Makefile").is_file():
        raise BenchError(f"no ORFS flow at FLOW_HOME '{flow_home}'")
    for tool in ("make", "openroad", "yosys"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on the path")

    # An earlier run's results must never be read, so we clear them first.
    for kind in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / kind / PLATFORM / NICKNAME, ignore_errors=True)

    # Through the final odb. The flow's own make lvs fails as installed, so it is left out.
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={DESIGN / 'config.mk'}", f"WORK_HOME={work}",
         "NUM_CORES=2", "finish"], folder / "flow.log", FLOW_TIMEOUT)

    results = work / "results" / PLATFORM / NICKNAME / "base"
    reports = work / "reports" / PLATFORM / NICKNAME / "base"
    logs = work / "logs" / PLATFORM / NICKNAME / "base"
    violations = count_violations(required(reports / "5_route_drc.rpt").read_text(),
                                  required(logs / "5_2_route.log").read_text())

    # one OpenROAD run for each corner, so that no clock latency mixes the two
    slacks = {}
    for corner, liberty in CORNERS.items():
        env = dict(os.environ,
                   TIMING_ODB=str(required(results / "6_final.odb")),
                   TIMING_SPEF=str(required(results / "6_final.spef")),
                   TIMING_SDC=str(required(DESIGN / "constraint.sdc")),
                   TIMING_LIBERTY=str(required(flow_home / "platforms" / PLATFORM / "lib" / liberty)))
        text = run(["openroad", "-exit", "-no_init", "-no_splash", DESIGN / "sta.tcl"],
                   folder / f"timing_{corner}.log", TIMING_TIMEOUT, env)
        slacks[corner] = read_slacks(text)
        print(f"{corner}: setup {slacks[corner][0]:.3f} ns, hold {slacks[corner][1]:.3f} ns", file=sys.stderr)
    setup, hold = worst(slacks)

    print(f"violations = {violations}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, OSError) as error:
        print(f"flow bench: {error}", file=sys.stderr)
        sys.exit(1)
