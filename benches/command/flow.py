#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# flow.py          trimctl through the stock OpenROAD flow
# ------------------------------------------------------------------------------

import os
import shutil
import signal
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from madkeep import bench  # noqa: E402

FLOW = bench.ROOT / "flow"
RTL = bench.ROOT / "rtl"
FLOW_FILES = ["config.mk", "constraint.sdc"]
FIGURES = FLOW / "figures.tcl"

CORES = 2
FLOW_MINUTES = 17
CHECK_MINUTES = 3

# Five percent either way, as the SDC sets it and the flow writes it back
DERATES = ["set_timing_derate -early 0.9500", "set_timing_derate -late 1.0500"]


class FlowError(Exception):
    pass


def run(command, log, minutes, cwd, env):
    """Runs a command in a process group of its own, output to log."""
    with open(log, "w") as stream:
        process = subprocess.Popen(command, cwd=cwd, env=env, stdout=stream,
                                   stderr=subprocess.STDOUT, start_new_session=True)
        try:
            code = process.wait(timeout=60 * minutes)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise FlowError(f"{log.name}: no end after {minutes} minutes") from None
    if code != 0:
        raise FlowError(f"{log.name}: {command[0]} exited with {code}")
    return log.read_text()


def tools():
    """The flow's home and every program that the bench calls."""
    home = os.environ.get("FLOW_HOME")
    if not home or not (Path(home) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME is '{home}', which holds no Makefile")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set")
    missing = [name for name in ("make", "yosys", "openroad") if not shutil.which(name)]
    if missing:
        raise FlowError(f"not found: {', '.join(missing)}")
    return Path(home)


def stage(directory):
    """A fresh run folder with the flow's configuration and the RTL."""
    if directory.exists():
        shutil.rmtree(directory)
    (directory / "rtl").mkdir(parents=True)
    for name in FLOW_FILES:
        shutil.copy2(FLOW / name, directory / name)
    sources = sorted(RTL.glob("*.sv"))
    if not sources:
        raise FlowError(f"no SystemVerilog in {RTL}")
    for source in sources:
        shutil.copy2(source, directory / "rtl" / source.name)


def flow_variables(make, names, directory, env):
    """Values of the flow's own variables, as its Makefile sets them."""
    text = run([*make, *(f"print-{name}" for name in names)], directory / "variables.log",
               CHECK_MINUTES, directory, env)
    values = {}
    for line in text.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            values[name] = value.split()
    missing = [name for name in names if not values.get(name)]
    if missing:
        raise FlowError(f"the flow sets no {', '.join(missing)}")
    return values


def check(directory, env, name, **settings):
    """One session of figures.tcl, and what it printed."""
    return run(["openroad", "-no_init", "-no_splash", "-exit", str(FIGURES)],
               directory / f"figures_{name}.log", CHECK_MINUTES, directory, {**env, **settings})


def main():
    home = tools()
    if not os.environ.get("SIGNOFF_DIR"):
        raise FlowError("SIGNOFF_DIR is not set")
    directory = Path(os.environ["SIGNOFF_DIR"]).resolve() / "flow"
    stage(directory)

    # Yosys's abc can hang under a long TMPDIR where TERM is unset, so a
    # short one is given.
    env = {**os.environ, "TMPDIR": "/tmp"}
    make = ["make", "-f", str(home / "Makefile"), f"DESIGN_CONFIG={directory / 'config.mk'}",
            f"WORK_HOME={directory}", f"NUM_CORES={CORES}"]

    # Flow variables
    values = flow_variables(make, ["CORNERS", "RESULTS_DIR", "LOG_DIR"], directory, env)
    corners = values["CORNERS"]
    libraries = flow_variables(make, [f"{corner.upper()}_LIB_FILES" for corner in corners],
                               directory, env)
    results = Path(values["RESULTS_DIR"][0])
    logs = Path(values["LOG_DIR"][0])

    # Synthesis to the final report. No figure reads the GDS, so it is not
    # streamed. LVS is left out because the flow's deck cannot read a
    # resistor of the cells' CDL.
    run([*make, str(logs / "6_report.log"), str(results / "6_final.sdc")],
        directory / "make.log", FLOW_MINUTES, directory, env)
    for name in ("6_final.odb", "6_final.sdc", "6_final.spef"):
        if not (results / name).is_file():
            raise FlowError(f"the flow left no {name}")
    constraints = [" ".join(line.split()) for line in (results / "6_final.sdc").read_text().splitlines()]
    missing = [derate for derate in DERATES if derate not in constraints]
    if missing:
        raise FlowError(f"6_final.sdc lacks '{missing[0]}'")

    # Violations
    env["RESULTS"] = str(results)
    counts = bench.figures(check(directory, env, "violations", CHECK="violations"),
                           ["drc_violations", "antenna_violations", "unrouted_nets", "violations"])

    # Slack, each corner alone
    slack = {}
    for corner in corners:
        text = check(directory, env, corner, CHECK="timing",
                     LIBERTY=" ".join(libraries[f"{corner.upper()}_LIB_FILES"]))
        slack[corner] = bench.figures(text, ["setup_slack_ns", "hold_slack_ns"])
        for name, value in slack[corner].items():
            if abs(value) > 1e3:
                raise FlowError(f"{corner}: {name} is {value:g}, so no path was timed")

    for name in ("drc_violations", "antenna_violations", "unrouted_nets", "violations"):
        print(f"{name} = {counts[name]:.0f}")
    for corner in corners:
        for name in ("setup_slack", "hold_slack"):
            print(f"{name}_{corner}_ns = {slack[corner][f'{name}_ns']:.4f}")
    for name in ("setup_slack_ns", "hold_slack_ns"):
        print(f"{name} = {min(slack[corner][name] for corner in corners):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (FlowError, bench.BenchError, OSError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
