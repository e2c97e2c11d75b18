"""Flow bench: the logic through the stock ORFS flow, then the routed block's timing, rules and power."""

import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from whitap.sim import core_seconds, report

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PLATFORM = "ihp-sg13g2"
DESIGN = "whitap_logic"
CORES = 2
LIBRARIES = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
    "typical": "sg13g2_stdcell_typ_1p20V_25C.lib",
}
TESTBENCH_TOP = "power_testbench"
FLOW_MINUTES = 20
SESSION_MINUTES = 5


class FlowError(RuntimeError):
    pass


# report parsing

def _single(pattern, text, what):
    found = re.findall(pattern, text, flags=re.MULTILINE)
    if len(found) != 1:
        raise FlowError(f"expected one {what} line, found {len(found)}")
    return found[0]


def _number(word, what):
    try:
        value = float(word)
    except ValueError:
        raise FlowError(f"unreadable {what}: {word!r}") from None
    if not math.isfinite(value):
        raise FlowError(f"{what} is {word}, so no path was timed")
    return value


def parse_worst_slacks(text):
    """(setup, hold) worst slack in ns from report_worst_slack -max and -min."""
    setup = _single(r"^worst slack max (\S+)\s*$", text, "worst slack max")
    hold = _single(r"^worst slack min (\S+)\s*$", text, "worst slack min")
    return _number(setup, "worst setup slack"), _number(hold, "worst hold slack")


def parse_route_violations(text):
    """Violations left by the detailed router's last iteration."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", text, flags=re.MULTILINE)
    if not counts:
        raise FlowError("the detailed router's log gives no violation count")
    if not re.search(r"^\[INFO DRT-0198\] Complete detail routing\.", text, flags=re.MULTILINE):
        raise FlowError("the detailed router's log does not reach the end of routing")
    return int(counts[-1])


def parse_antennas(text):
    """(nets, pins) that break the antenna rule, from check_antennas."""
    nets = _single(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", text, "antenna net count")
    pins = _single(r"^\[INFO ANT-0001\] Found (\d+) pin violations\.\s*$", text, "antenna pin count")
    return int(nets), int(pins)


def parse_power_mw(text):
    """Total power in mW from report_power, with every pin's activity read from the simulation."""
    annotated = int(_single(r"^Annotated (\d+) pin activities\.\s*$", text, "annotated pin count"))
    unannotated = int(_single(r"^unannotated\s+(\d+)\s*$", text, "unannotated pin count"))
    if annotated == 0 or unannotated:
        raise FlowError(f"activity read on {annotated} pins and missing on {unannotated}")
    if re.search(r"vcd period .* differs from SDC clock period", text):
        raise FlowError("the simulated clock does not match the SDC, so the activity window is misread")
    if not re.search(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total", text, flags=re.MULTILINE):
        raise FlowError("no power table")
    total = _single(r"^Total\s+\S+\s+\S+\s+\S+\s+(\S+)\s+100\.0%\s*$", text, "total power")
    return _number(total, "total power") * 1e3


def parse_area(text):
    """(area in um^2, core utilization in %) from report_design_area."""
    area, utilization = _single(r"^Design area (\S+) um\^2 (\S+)% utilization\.\s*$", text, "design area")
    return _number(area, "design area"), _number(utilization, "utilization")


def parse_lock_ns(text):
    return _number(_single(r"^locked_at_ns = (\S+)\s*$", text, "lock time"), "lock time")


# steps

def run(command, log, minutes, **options):
    with open(log, "w") as out:
        try:
            done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, timeout=minutes * 60, **options)
        except subprocess.TimeoutExpired:
            raise FlowError(f"{Path(command[0]).name} ran past {minutes} minutes; see {log}") from None
    if done.returncode:
        raise FlowError(f"{Path(command[0]).name} failed with exit code {done.returncode}; see {log}")
    return Path(log).read_text(errors="replace")


def require(*paths):
    missing = [str(path) for path in paths if not Path(path).exists()]
    if missing:
        raise FlowError(f"missing {', '.join(missing)}")


def run_flow(work):
    """Synthesis to GDS in the stock flow; returns the results and logs folders."""
    require(FLOW_HOME / "Makefile", FLOW / "config.mk")
    environment = {**os.environ, "FLOW_HOME": str(FLOW_HOME)}
    # make runs from the work folder, because some steps write into the folder they start in
    run(["make", "-f", str(FLOW_HOME / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
         f"WORK_HOME={work}", f"FLOW_HOME={FLOW_HOME}", f"NUM_CORES={CORES}"],
        work / "flow.log", FLOW_MINUTES, cwd=work, env=environment)
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    require(*(results / f"6_final.{kind}" for kind in ("odb", "spef", "v", "gds")), logs / "5_2_route.log")
    return results, logs


def session(script, log, **variables):
    environment = {**os.environ, **{f"WHITAP_{name.upper()}": str(value) for name, value in variables.items()}}
    text = run(["openroad", "-no_init", "-exit", "-threads", "1", str(FLOW / script)], log, SESSION_MINUTES,
               cwd=Path(log).parent, env=environment)
    errors = [line for line in text.splitlines() if line.startswith("[ERROR") or line.startswith("Error:")]
    if errors:
        raise FlowError(f"{script}: {errors[0]}")
    return text


def locked_activity(work, results):
    """Gate-level run of the routed netlist in Icarus up to lock and through the window."""
    image = work / "power_testbench.vvp"
    run(["iverilog", "-g2012", "-gno-specify", "-s", TESTBENCH_TOP, "-o", str(image),
         str(FLOW / "power_testbench.sv"), str(FLOW_HOME / "platforms" / PLATFORM / "verilog" / "sg13g2_stdcell.v"),
         str(results / "6_final.v")], work / "power_compile.log", SESSION_MINUTES)
    text = run(["vvp", "-n", str(image)], work / "power_testbench.log", SESSION_MINUTES, cwd=work)
    require(work / "activity.vcd")
    return parse_lock_ns(text), work / "activity.vcd"


def main():
    started = time.monotonic()
    if os.environ.get("SIGNOFF_DIR"):
        work = Path(os.environ["SIGNOFF_DIR"]).resolve() / "orfs"
    else:
        work = ROOT / "build" / "flow"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    library = FLOW_HOME / "platforms" / PLATFORM / "lib"

    try:
        results, logs = run_flow(work)
        route_violations = parse_route_violations((logs / "5_2_route.log").read_text(errors="replace"))
        routed = {"odb": results / "6_final.odb", "spef": results / "6_final.spef", "sdc": FLOW / "whitap_logic.sdc"}

        slacks = {}
        for corner in ("slow", "fast"):
            text = session("timing.tcl", work / f"timing_{corner}.log", liberty=library / LIBRARIES[corner], **routed)
            slacks[corner] = parse_worst_slacks(text)

        lock_ns, vcd = locked_activity(work, results)
        text = session("power.tcl", work / "power.log", liberty=library / LIBRARIES["typical"],
                       vcd=vcd, scope=f"{TESTBENCH_TOP}/dut", **routed)
        power_mw = parse_power_mw(text)
        antenna_nets, antenna_pins = parse_antennas(text)
        area_um2, utilization_pct = parse_area(text)
    except FlowError as problem:
        print(f"flow bench: {problem}", file=sys.stderr)
        return 1

    print(f"routed block: {results / '6_final.gds'}, top cell {DESIGN}")
    report(setup_slack_slow_ns=slacks["slow"][0], setup_slack_fast_ns=slacks["fast"][0],
           hold_slack_slow_ns=slacks["slow"][1], hold_slack_fast_ns=slacks["fast"][1],
           route_violations=route_violations, antenna_violations=antenna_nets, antenna_pins=antenna_pins,
           power_mw=power_mw, lock_in_power_run_ns=lock_ns, area_um2=area_um2, utilization_pct=utilization_pct)
    report(wall_s=time.monotonic() - started, core_minutes=core_seconds() / 60)
    return 0


if __name__ == "__main__":
    sys.exit(main())
