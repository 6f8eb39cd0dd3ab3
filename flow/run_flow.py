#!/usr/bin/env python3
"""Sequencer flow bench"""

import math
import os
import re
import shutil
import signal
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "sequencer"
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
POWER_CORNER = "typ"
TYPICAL_LIBERTY = "sg13g2_stdcell_typ_1p20V_25C.lib"
WORKLOAD = ("ten 4 us frames in QTH mode at DELAY 32 and QCODE 63 from a gate-level run of the routed netlist, "
            "HIT in every other frame")
ACTIVITY = "OpenSTA's default activity (every input 0.1 transitions a clock period at a duty of 0.5, propagated)"
FLOW_MINUTES = 12
DRC_MINUTES = 3
STA_MINUTES = 3

# KLayout rules on density over the whole chip or 800 um windows, which the chip's fill meets
CHIP_LEVEL = re.compile(r"(?i)\bdensity\b|coverage ratio")
SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")


class ReportError(Exception):
    pass


def number(text, where):
    """A finite number, or a ReportError naming the report."""
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: '{text}' is not a finite number")
    return value


def count(text, where):
    if not re.fullmatch(r"\d+", text):
        raise ReportError(f"{where}: '{text}' is not a count")
    return int(text)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def sections(text):
    """{name: body} of a report split at its '== name' lines."""
    found, name = {}, None
    for line in text.splitlines():
        header = re.fullmatch(r"== (\w+)", line.strip())
        if header:
            name = header[1]
            found[name] = []
        elif name:
            found[name].append(line)
    return {name: "\n".join(lines) for name, lines in found.items()}


def section(text, name, where):
    found = sections(text)
    if name not in found:
        raise ReportError(f"{where}: no section '{name}'")
    return found[name]


# Corner timing

def worst_slack(text, check, where):
    """The worst slack of the paths in a corner report, checked against the timer's own worst slack."""
    values = []
    for line in section(text, check, where).splitlines():
        if "slack (" in line:
            match = SLACK.match(line)
            if not match:
                raise ReportError(f"{where}: can't read '{line.strip()}'")
            values.append(number(match[1], where))
    if not values:
        raise ReportError(f"{where}: no {check} path")
    worst = min(values)

    side = "max" if check == "setup" else "min"
    lines = section(text, f"worst_{check}", where).strip().splitlines()
    stated = [re.fullmatch(rf"worst slack {side} (\S+)", line.strip()) for line in lines]
    if len(stated) != 1 or not stated[0]:
        raise ReportError(f"{where}: can't read the worst {check} slack from {lines}")
    if abs(number(stated[0][1], where) - worst) > 1e-4:
        raise ReportError(f"{where}: worst {check} slack {stated[0][1]} differs from its paths' {worst}")
    return worst


def unconstrained(text, where):
    """The endpoints that check_setup lists as unconstrained."""
    body = section(text, "unconstrained", where)
    match = re.search(r"There (?:are|is) (\d+) unconstrained endpoints?\.", body)
    if not match:
        return []
    names = [line.strip() for line in body.splitlines() if line.startswith("  ")]
    if len(names) != int(match[1]):
        raise ReportError(f"{where}: check_setup counts {match[1]} unconstrained endpoints and lists {len(names)}")
    return names


# Flow reports

def routing_violations(drc_report, route_log, where):
    """Violations left by the detailed router: its log's last count, which its report must list."""
    counts = []
    for line in route_log.splitlines():
        if "Number of violations" in line:
            match = re.fullmatch(r"\[INFO DRT-0199\]\s+Number of violations = (\S+)\.", line.strip())
            if not match:
                raise ReportError(f"{where}: can't read '{line.strip()}'")
            counts.append(count(match[1], where))
    if not counts:
        raise ReportError(f"{where}: the router log gives no count of violations")
    listed = len(re.findall(r"(?m)^violation type:", drc_report))
    if listed != counts[-1]:
        raise ReportError(f"{where}: the router counts {counts[-1]} violations and its report lists {listed}")
    return counts[-1]


def antenna_violations(route_log, where):
    """Nets that the router's last antenna check found in violation."""
    counts = []
    for line in route_log.splitlines():
        if "ANT-0002" in line:
            match = re.fullmatch(r"\[INFO ANT-0002\] Found (\S+) net violations\.", line.strip())
            if not match:
                raise ReportError(f"{where}: can't read '{line.strip()}'")
            counts.append(count(match[1], where))
    if not counts:
        raise ReportError(f"{where}: the router log gives no antenna check")
    return counts[-1]


def klayout_violations(lyrdb, where):
    """({rule: items} judged here, {rule: items} of the chip-level density rules) from KLayout's report."""
    try:
        database = ElementTree.fromstring(lyrdb)
    except ElementTree.ParseError as error:
        raise ReportError(f"{where}: {error}") from None
    categories = database.find("categories")
    items = database.find("items")
    if categories is None or items is None:
        raise ReportError(f"{where}: no categories or items")
    described = {entry.findtext("name", ""): entry.findtext("description", "") for entry in categories.iter("category")}

    judged, chip_level = {}, {}
    for item in items.findall("item"):
        rule = item.findtext("category", "").strip("'")
        if not rule:
            raise ReportError(f"{where}: an item without a rule")
        found = chip_level if CHIP_LEVEL.search(described.get(rule, "")) else judged
        found[rule] = found.get(rule, 0) + 1
    return judged, chip_level


def electrical_violations(finish_report, where):
    """{check: count} of the flow's final slew, capacitance and fanout violations."""
    found = {}
    for check in ("max slew", "max cap", "max fanout"):
        counts = re.findall(rf"(?m)^{check} violation count (.*)$", finish_report)
        if not counts:
            raise ReportError(f"{where}: no {check} violation count")
        found[check] = count(counts[-1].strip(), where)
    return found


def total_power(finish_report, corner, where):
    """Total power in W at one corner from the flow's report_power."""
    parts = finish_report.split("report_power\n", 1)
    if len(parts) != 2:
        raise ReportError(f"{where}: no report_power section")
    blocks = re.split(r"(?m)^Corner: (\S+)\s*$", parts[1].split("\n=====", 1)[0])
    tables = dict(zip(blocks[1::2], blocks[2::2]))
    if corner not in tables:
        raise ReportError(f"{where}: no power at corner {corner}")
    rows = [line.split() for line in tables[corner].splitlines() if line.startswith("Total")]
    if len(rows) != 1 or len(rows[0]) < 5:
        raise ReportError(f"{where}: can't read the Total row at corner {corner}")
    return number(rows[0][4], where)


def workload_power(report, log, where):
    """Total power in W of a report_power on an annotated workload."""
    annotated = re.findall(r"(?m)^Annotated (\d+) pin activities", log)
    if len(annotated) != 1 or int(annotated[0]) == 0:
        raise ReportError(f"{where}: the workload annotated no pin activity")
    rows = [line.split() for line in report.splitlines() if line.startswith("Total")]
    if len(rows) != 1 or len(rows[0]) < 5:
        raise ReportError(f"{where}: can't read the Total row")
    return number(rows[0][4], where)


def cell_area(report_log, where):
    """Standard-cell area in um2 from the flow's cell type report, fill cells left out."""
    parts = report_log.split("Cell type report:", 1)
    if len(parts) != 2:
        raise ReportError(f"{where}: no cell type report")
    areas = {}
    for line in parts[1].splitlines()[1:]:
        match = re.fullmatch(r"\s+(\S.*?)\s+(\d+)\s+(\S+)\s*", line)
        if not match:
            break
        areas[match[1]] = number(match[3], where)
    if "Total" not in areas:
        raise ReportError(f"{where}: the cell type report has no Total row")
    return areas["Total"] - areas.get("Fill cell", 0.0)


# Running the tools

def run(command, log, minutes, environment=None, progress=None, cwd=None):
    """Run a command of our own into a log, in its own process group, and end that group on a time-out."""
    deadline = time.monotonic() + 60 * minutes
    with open(log, "w") as output:
        process = subprocess.Popen(command, stdout=output, stderr=subprocess.STDOUT, env=environment,
                                   start_new_session=True, cwd=cwd)
    with open(log, errors="replace") as written:
        pending = ""
        while True:
            try:
                process.wait(timeout=2)
                finished = True
            except subprocess.TimeoutExpired:
                finished = False
            lines = (pending + written.read()).split("\n")
            pending = lines.pop()
            for line in lines if progress else []:
                progress(line)
            if finished:
                break
            if time.monotonic() > deadline:
                os.killpg(process.pid, signal.SIGTERM)
                process.wait()
                raise ReportError(f"{command[0]} ran over {minutes} minutes; see {log}")
    if process.returncode != 0:
        raise ReportError(f"{' '.join(command[:2])} exited with {process.returncode}; see {log}")


def show_steps():
    """A progress callback that prints each flow step once, from the flow's table of elapsed times."""
    seen = set()

    def progress(line):
        match = re.match(r"(\d_(?:\d_)?[a-z_]+)\s+(\d+)\s+(\d+)\s", line)
        if match and match[1] not in seen:
            seen.add(match[1])
            print(f"  step {match[1]} done in {match[2]} s", flush=True)

    return progress


def main(work):
    started = time.monotonic()
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise ReportError(f"FLOW_HOME ({flow_home or 'unset'}) holds no ORFS flow")
    work = Path(work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    # Start from an empty run folder
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)

    # Run the stock flow, then its DRC target
    make = ["make", "-C", flow_home, f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}", "NUM_CORES=2"]
    print(f"flow: ORFS in {flow_home}, run folder {work}", flush=True)
    run(make + ["finish"], work / "flow.log", FLOW_MINUTES, progress=show_steps())
    print(f"flow: finished after {time.monotonic() - started:.0f} s", flush=True)
    run(make + ["drc"], work / "drc.log", DRC_MINUTES)
    print("flow: KLayout DRC done", flush=True)

    # Time the routed design one corner at a time
    slack = {}
    for corner, liberty in LIBERTY.items():
        report = work / f"timing_{corner}.rpt"
        report.unlink(missing_ok=True)
        environment = os.environ | {
            "CORNER_NAME": corner,
            "CORNER_LIBERTY": f"{flow_home}/platforms/{PLATFORM}/lib/{liberty}",
            "CORNER_REPORT": str(report),
            "FINAL_ODB": str(results / "6_final.odb"),
            "FINAL_SPEF": str(results / "6_final.spef"),
            "SEQUENCER_SDC": str(FLOW / "sequencer.sdc"),
        }
        for needed in ("FINAL_ODB", "FINAL_SPEF"):
            if not Path(environment[needed]).is_file():
                raise ReportError(f"the flow wrote no {environment[needed]}")
        run(["openroad", "-exit", "-no_init", "-threads", "2", str(FLOW / "time_corner.tcl")],
            work / f"timing_{corner}.log", STA_MINUTES, environment)
        text = read(report)
        if not text.startswith(f"corner {corner}\n"):
            raise ReportError(f"{report.name} is not the report of corner {corner}")
        slack[corner] = {check: worst_slack(text, check, report.name) for check in ("setup", "hold")}
        loose = unconstrained(text, report.name)
        print(f"timing {corner}: setup {slack[corner]['setup']:.4f} ns, hold {slack[corner]['hold']:.4f} ns, "
              f"unconstrained endpoints: {' '.join(loose) or 'none'}", flush=True)

    # Estimate power on a frame workload from a gate-level run of the routed netlist
    cells = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / PLATFORM / "libs.ref" / "sg13g2_stdcell" / "verilog"
    sources = [FLOW / "workload_tb.v", results / "6_final.v", cells / "sg13g2_stdcell.v", cells / "sg13g2_udp.v"]
    for source in sources:
        if not source.is_file():
            raise ReportError(f"missing {source}")
    run(["iverilog", "-g2012", "-DFUNCTIONAL", "-gno-specify", "-o", str(work / "workload.vvp")]
        + [str(source) for source in sources], work / "workload_build.log", STA_MINUTES)
    (work / "workload.vcd").unlink(missing_ok=True)
    run(["vvp", "-n", str(work / "workload.vvp")], work / "workload_run.log", STA_MINUTES, cwd=work)
    if "workload done" not in read(work / "workload_run.log"):
        raise ReportError("the gate-level workload run did not finish")
    power_report = work / "power_workload.rpt"
    power_report.unlink(missing_ok=True)
    environment = os.environ | {
        "CORNER_NAME": POWER_CORNER,
        "CORNER_LIBERTY": f"{flow_home}/platforms/{PLATFORM}/lib/{TYPICAL_LIBERTY}",
        "FINAL_ODB": str(results / "6_final.odb"),
        "FINAL_SPEF": str(results / "6_final.spef"),
        "SEQUENCER_SDC": str(FLOW / "sequencer.sdc"),
        "WORKLOAD_VCD": str(work / "workload.vcd"),
        "POWER_REPORT": str(power_report),
    }
    run(["openroad", "-exit", "-no_init", "-threads", "2", str(FLOW / "power_workload.tcl")],
        work / "power_workload.log", STA_MINUTES, environment)
    power_frames = workload_power(read(power_report), read(work / "power_workload.log"), power_report.name)
    print(f"power: {power_frames * 1e6:.1f} uW at {POWER_CORNER} on {WORKLOAD}", flush=True)

    # Read the flow's own checks
    route_log = read(logs / "5_2_route.log")
    routing = routing_violations(read(reports / "5_route_drc.rpt"), route_log, "5_2_route.log")
    read(reports / "drt_antennas.log")
    antenna = antenna_violations(route_log, "5_2_route.log")
    judged, chip_level = klayout_violations(read(reports / "6_drc.lyrdb"), "6_drc.lyrdb")
    finish_report = read(reports / "6_finish.rpt")
    electrical = electrical_violations(finish_report, "6_finish.rpt")
    rules = " ".join(f"{rule} {items}" for rule, items in sorted(judged.items()))
    print(f"checks: {routing} left by detailed routing, {antenna} antenna nets, "
          f"{sum(judged.values())} KLayout DRC{f' ({rules})' if rules else ''}, "
          + ", ".join(f"{value} {name}" for name, value in electrical.items()), flush=True)
    if chip_level:
        print("checks: chip-level density rules left to the chip's fill, not counted: "
              + " ".join(sorted(chip_level)), flush=True)
    violations = routing + antenna + sum(judged.values()) + sum(electrical.values())

    # Read area and power
    area = cell_area(read(logs / "6_report.log"), "6_report.log")
    power = total_power(finish_report, POWER_CORNER, "6_finish.rpt")
    print(f"power: at {POWER_CORNER}, with {ACTIVITY}", flush=True)
    print(f"flow: run time {time.monotonic() - started:.0f} s", flush=True)

    # Print the figures
    for check in ("setup", "hold"):
        for corner in LIBERTY:
            print(f"{check}_slack_ns = {slack[corner][check]:.4f}")
    print(f"violations = {violations}")
    print(f"area_um2 = {area:.2f}")
    print(f"power_uw = {power * 1e6:.1f}")
    print(f"power_frames_uw = {power_frames * 1e6:.1f}")
    return 0


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")
    try:
        sys.exit(main(folder))
    except ReportError as error:
        print(f"flow bench failed: {error}", flush=True)
        sys.exit(1)
