# ----------------------------------------------------------------------------
# trim_flow.py : moiret_trim through the stock flow and OpenSTA
# ----------------------------------------------------------------------------

import json
import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
STA_SCRIPT = ROOT / "flow" / "sta.tcl"
DESIGN = "moiret_trim"
PLATFORM = "sky130hd"
CORES = 2
FLOW_TIMEOUT_S = 30 * 60
STA_TIMEOUT_S = 5 * 60

SLOW_LIB = "sky130_fd_sc_hd__ss_100C_1v60.lib"
FAST_LIB = "sky130_fd_sc_hd__ff_n40C_1v95.lib"
CORNERS = ("slow", "fast")
FIGURE = re.compile(r"(?m)^(\w+) = (\S+)$")


def fail(message):
    sys.exit(f"trim_flow: {message}")


def run(command, log, timeout, env=None, cwd=None):
    with open(log, "w") as output:
        try:
            done = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT,
                                  timeout=timeout, env=env, cwd=cwd)
        except FileNotFoundError:
            fail(f"{command[0]} is not on PATH")
        except subprocess.TimeoutExpired:
            fail(f"{' '.join(command[:2])} did not finish within {timeout} s, see {log}")
    if done.returncode != 0:
        tail = "\n".join(Path(log).read_text(errors="replace").strip().splitlines()[-10:])
        fail(f"{command[0]} exited with status {done.returncode}, see {log}:\n{tail}")


def route_violations(work):
    """Detailed-route DRC count from the flow's metrics of the routing step."""
    metrics = work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.json"
    if not metrics.is_file():
        fail(f"no routing metrics {metrics}")
    values = json.loads(metrics.read_text())
    key = "detailedroute__route__drc_errors"
    if key not in values:
        fail(f"{metrics} holds no {key}")
    return int(values[key])


def main():
    target = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR")
    if not target:
        fail("give a folder or set SIGNOFF_DIR")
    folder = Path(target).resolve()
    inside = folder == ROOT or ROOT in folder.parents
    if inside and folder.relative_to(ROOT).parts[:1] != ("build",):
        fail(f"{folder} is inside the project but not under build/")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        fail("FLOW_HOME does not hold the flow's Makefile")
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    libs = pdk / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib"
    for lib in (SLOW_LIB, FAST_LIB):
        if not (libs / lib).is_file():
            fail(f"no Liberty {libs / lib}")

    work = folder / "orfs"
    work.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, PDK_ROOT=str(pdk), NUM_CORES=str(CORES))

    # flow
    started = time.monotonic()
    run(["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
         f"MOIRET_ROOT={ROOT}", "finish"], folder / "flow.log", FLOW_TIMEOUT_S, env)
    flow_s = time.monotonic() - started
    results = work / "results" / PLATFORM / DESIGN / "base"
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            fail(f"the flow left no {results / name}")

    # timing
    reports = folder / "sta"
    reports.mkdir(exist_ok=True)
    sta_env = dict(env, MOIRET_RESULTS=str(results), MOIRET_REPORTS=str(reports),
                   MOIRET_SDC=str(SDC), MOIRET_SLOW_LIB=str(libs / SLOW_LIB),
                   MOIRET_FAST_LIB=str(libs / FAST_LIB))
    run(["openroad", "-no_init", "-no_splash", "-exit", str(STA_SCRIPT)], folder / "sta.log",
        STA_TIMEOUT_S, sta_env, cwd=folder)
    printed = dict(FIGURE.findall((folder / "sta.log").read_text()))

    slacks = {}
    for kind in ("setup", "hold"):
        for corner in CORNERS:
            name = f"{kind}_slack_{corner}_ns"
            try:
                value = float(printed[name])
            except (KeyError, ValueError):
                fail(f"OpenSTA printed no {name}, see {folder / 'sta.log'}")
            # an unconstrained design reports a slack of 1e30
            if abs(value) > 1e3:
                fail(f"{name} is {value}: no path was timed")
            slacks[name] = value
    if printed.get("check_setup_lines") != "0":
        fail(f"check_setup found unconstrained or unclocked points, see {reports / 'check_setup.rpt'}")

    for name, value in slacks.items():
        print(f"{name} = {value:.3f}")
    print(f"flow_minutes = {flow_s / 60:.1f}")
    print(f"setup_slack_ns = {min(slacks[f'setup_slack_{corner}_ns'] for corner in CORNERS):.3f}")
    print(f"hold_slack_ns = {min(slacks[f'hold_slack_{corner}_ns'] for corner in CORNERS):.3f}")
    print(f"route_violations = {route_violations(work)}")


if __name__ == "__main__":
    main()
