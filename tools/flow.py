#!/usr/bin/env python3
"""OpenROAD flow of the logic on ihp-sg13g2, and its timing, routing and power figures."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

PLATFORM = "ihp-sg13g2"
DESIGN = "badtick_logic"
WORK = Path("build/flow")

# each corner is timed in a session of its own, with one Liberty file loaded
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typ": "sg13g2_stdcell_typ_1p20V_25C.lib",
}

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def section(report, name):
    """The lines after '## name' up to the next section."""
    match = re.search(rf"^## {name}\s*$(.*?)(?=^## |\Z)", report, re.M | re.S)
    if not match:
        raise FlowError(f"no section '{name}' in the timing report")
    return match.group(1)


def worst_slack(report, name):
    """The least slack in a report_checks section, in ns."""
    text = section(report, name)
    found = re.findall(rf"^\s*({NUMBER})\s+slack \((MET|VIOLATED)\)\s*$", text, re.M)
    if not found:
        raise FlowError(f"no slack in section '{name}'")
    values = []
    for number, verdict in found:
        value = float(number)
        # a verdict that disagrees with the sign means the line was not read as written
        if (verdict == "MET") != (value >= 0):
            raise FlowError(f"slack {number} is marked {verdict} in section '{name}'")
        values.append(value)
    return min(values)


def derate_percent(sdc):
    """The smallest early and late derate on cell and net delays in an SDC as written by OpenSTA."""
    factors = {}
    for line in sdc.splitlines():
        words = line.split()
        if not words or words[0] != "set_timing_derate":
            continue
        if "-rise" in words or "-fall" in words or "-clock" in words or "-data" in words:
            raise FlowError(f"derate split by edge or path kind: {line.strip()}")
        kinds = [kind for kind in ("cell_delay", "net_delay", "cell_check") if f"-{kind}" in words]
        if len(words) > 3 + len(kinds) or not re.fullmatch(NUMBER, words[-1]):
            raise FlowError(f"unread derate: {line.strip()}")
        side = "early" if "-early" in words else "late" if "-late" in words else None
        if side is None:
            raise FlowError(f"derate without -early or -late: {line.strip()}")
        for kind in kinds or ("cell_delay", "net_delay", "cell_check"):
            factors[(side, kind)] = float(words[-1])
    margins = []
    for kind in ("cell_delay", "net_delay"):
        if ("early", kind) not in factors or ("late", kind) not in factors:
            raise FlowError(f"no early and late derate on {kind.replace('_', ' ')}s")
        margins += [1 - factors[("early", kind)], factors[("late", kind)] - 1]
    return round(100 * min(margins), 6)


def clock_period(sdc, clock="clk"):
    match = re.search(rf"^create_clock -name {clock} -period ({NUMBER}) ", sdc, re.M)
    if not match:
        raise FlowError(f"no clock {clock} in the SDC")
    return float(match.group(1))


def route_violations(log, drc):
    """Violations left by detailed routing: the log's last count, checked against the DRC report."""
    counts = re.findall(r"Number of violations = (\d+)", log)
    if not counts:
        raise FlowError("no violation count in the detailed-routing log")
    count = int(counts[-1])
    markers = len(re.findall(r"^\s*violation type:", drc, re.M))
    if markers != count:
        raise FlowError(f"the routing log counts {count} violations and the DRC report {markers}")
    return count


def cell_area(report):
    match = re.search(rf"^core cell area ({NUMBER}) um2$", section(report, "area"), re.M)
    if not match:
        raise FlowError("no cell area in the report")
    return float(match.group(1))


def total_power_mw(report):
    match = re.search(rf"^Total\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})",
                      section(report, "power"), re.M)
    if not match:
        raise FlowError("no total in the power report")
    return 1e3 * float(match.group(4))


def run(command, log, env=None):
    with open(log, "w") as out:
        status = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env).returncode
    if status != 0:
        tail = Path(log).read_text(errors="replace").splitlines()[-30:]
        raise FlowError(f"{command[0]} failed with status {status}, see {log}:\n" + "\n".join(tail))


def read(path):
    if not Path(path).is_file():
        raise FlowError(f"missing {path}")
    return Path(path).read_text(errors="replace")


def flow(root, flow_home):
    rtl = sorted((root / "rtl").glob("*.sv"))
    if not rtl:
        raise FlowError("no rtl/*.sv")

    # ORFS needs absolute paths because it runs from its own folder
    work = root / WORK
    for folder in ("results", "logs", "reports", "objects", "final"):
        shutil.rmtree(work / folder, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)
    env = dict(os.environ, BADTICK_ROOT=str(root))
    make = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={root}/flow/config.mk",
            f"WORK_HOME={work}", "NUM_CORES=1"]
    run(make + ["finish"], work / "make.log", env)

    results = work / "results" / PLATFORM / DESIGN / "base"
    violations = route_violations(read(work / "logs" / PLATFORM / DESIGN / "base" / "5_2_route.log"),
                                  read(work / "reports" / PLATFORM / DESIGN / "base" / "5_route_drc.rpt"))

    final = work / "final"
    final.mkdir()
    reports = {}
    for corner, liberty in LIBERTY.items():
        corner_env = dict(env,
                          BADTICK_LIB=str(flow_home / "platforms" / PLATFORM / "lib" / liberty),
                          BADTICK_ODB=str(results / "6_final.odb"),
                          BADTICK_SDC=str(root / "flow" / "constraint.sdc"),
                          BADTICK_SPEF=str(results / "6_final.spef"),
                          BADTICK_WRITTEN_SDC=str(final / f"{corner}.sdc"))
        if corner == "typ":
            corner_env["BADTICK_POWER"] = "1"
        log = final / f"{corner}.log"
        run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", "1",
             str(root / "flow" / "report.tcl")], log, corner_env)
        reports[corner] = read(log)

    written = [read(final / f"{corner}.sdc") for corner in ("slow", "fast")]
    periods = {clock_period(sdc) for sdc in written}
    derates = {derate_percent(sdc) for sdc in written}
    if len(periods) != 1 or len(derates) != 1:
        raise FlowError("the corners read different constraints")

    figures = {
        "period_ns": periods.pop(),
        "derate_percent": derates.pop(),
        "violations": violations,
        "setup_slack_slow_ns": worst_slack(reports["slow"], "setup"),
        "hold_slack_slow_ns": worst_slack(reports["slow"], "hold"),
        "setup_slack_fast_ns": worst_slack(reports["fast"], "setup"),
        "hold_slack_fast_ns": worst_slack(reports["fast"], "hold"),
        # typical corner, 1.2 V and 25 C, inputs at the 10 MHz hit rate
        "power_mw": total_power_mw(reports["typ"]),
        "area_um2": cell_area(reports["typ"]),
    }
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--flow-home", default=os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    args = parser.parse_args()
    try:
        figures = flow(Path.cwd().resolve(), Path(args.flow_home).resolve())
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
