"""Logic bench: the start-up logic closed around the phase-domain model in cocotb on Icarus, and its reset test."""

import json
import os
import subprocess
import sys
import tempfile
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / f"whitap_{name}.sv" for name in
       ("synchroniser", "lock_monitor", "sequencer", "trim_calibration", "phase_walker", "registers", "logic")]
CASES = ROOT / "tests" / "logic"
TYPICAL_PARAMETERS = ROOT / "tests" / "cases" / "model_tt.json"
SLOW_FASTEST_PARAMETERS = ROOT / "tests" / "cases" / "logic_slow_fastest.json"
SLOW_REACHABLE_PARAMETERS = ROOT / "tests" / "cases" / "logic_slow_reachable.json"
TOPLEVEL = "logic_testbench"
TIMESCALE = ("1ns", "1fs")

# settings of the cases that the parameter files do not carry
CASE_SETTINGS = {"untrimmable_offset_steps": 5.0}


class NoLock(RuntimeError):
    """The run finished, but the logic and the model did not lock."""


class BenchError(RuntimeError):
    pass


def parse_results(path):
    """(case, passed, message) for every test case in a cocotb results file."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path.name} was not written")
    try:
        tree = ElementTree.parse(path)
    except ElementTree.ParseError as problem:
        raise BenchError(f"{path.name} is not readable: {problem}") from None
    results = []
    for case in tree.iter("testcase"):
        name = case.get("name")
        if not name:
            raise BenchError(f"{path.name} holds a test case without a name")
        if case.find("skipped") is not None:
            raise BenchError(f"case {name} was skipped")
        trouble = [element for element in case if element.tag in ("failure", "error")]
        message = "; ".join((element.get("message") or element.text or element.tag).strip()
                            for element in trouble)
        results.append((name, not trouble, message))
    if not results:
        raise BenchError(f"{path.name} lists no test case")
    return results


def parse_reset_log(text):
    """Output bits left unknown, from the reset test's log."""
    unknown = [line for line in text.splitlines() if line.startswith("unknown_outputs = ")]
    checks = [line for line in text.splitlines() if line.startswith("checks = ")]
    if len(unknown) != 1 or len(checks) != 1:
        raise BenchError("the reset test printed no single unknown_outputs and checks line")
    try:
        count = int(unknown[0].split("=")[1])
        check_count = int(checks[0].split("=")[1])
    except ValueError:
        raise BenchError(f"unreadable reset test line: {unknown[0]!r}") from None
    if check_count < 1 or count < 0:
        raise BenchError("the reset test made no check")
    return count


def work_folder(name):
    # The simulator runs in a folder of its own, so a relative path would point elsewhere there.
    base = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    base.mkdir(parents=True, exist_ok=True)
    return Path(tempfile.mkdtemp(prefix=f"{name}_", dir=base))


def require(*paths):
    missing = [str(path) for path in paths if not Path(path).exists()]
    if missing:
        raise BenchError(f"missing {', '.join(missing)}")


def run_reset_test(folder, sources=RTL):
    """Compile the RTL with the reset testbench in Icarus and return the unknown output bits."""
    require(*sources, CASES / "reset_test.sv")
    commands = folder / "reset_cmds.f"
    commands.write_text("+timescale+1ns/1ps\n")
    image = folder / "reset_test.vvp"
    log = folder / "reset_test.log"
    with open(log, "w") as out:
        compiled = subprocess.run(["iverilog", "-g2012", "-f", str(commands), "-s", "reset_test",
                                   "-o", str(image), *map(str, sources), str(CASES / "reset_test.sv")],
                                  stdout=out, stderr=subprocess.STDOUT)
        if compiled.returncode:
            raise BenchError(f"iverilog failed on the reset test; see {log}")
        ran = subprocess.run(["vvp", "-n", str(image)], stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                             text=True, timeout=120)
        out.write(ran.stdout)
    if ran.returncode:
        raise BenchError(f"vvp failed on the reset test; see {log}")
    return parse_reset_log(ran.stdout)


def run_cases(folder, module, settings, test_filter=None):
    """Build the testbench and run one cocotb module; returns its (case, passed, message) list."""
    from cocotb_tools.runner import get_runner

    require(*RTL, CASES / "logic_testbench.sv", CASES / f"{module}.py")
    config = folder / "config.json"
    config.write_text(json.dumps(settings, indent=1) + "\n")
    results_folder = folder / "cases"
    results_xml = folder / "results.xml"
    if str(CASES) not in sys.path:
        sys.path.insert(0, str(CASES))
    if str(ROOT) not in sys.path:
        sys.path.append(str(ROOT))
    runner = get_runner("icarus")
    try:
        runner.build(sources=[*RTL, CASES / "logic_testbench.sv"], hdl_toplevel=TOPLEVEL,
                     build_dir=folder / "sim", timescale=TIMESCALE, always=True,
                     log_file=folder / "build.log")
        runner.test(test_module=module, hdl_toplevel=TOPLEVEL, build_dir=folder / "sim", test_dir=folder,
                    seed=1, results_xml=str(results_xml), log_file=folder / f"{module}.log",
                    test_filter=test_filter,
                    extra_env={"WHITAP_LOGIC_CONFIG": str(config),
                               "WHITAP_LOGIC_RESULTS": str(results_folder)})
    except (SystemExit, subprocess.CalledProcessError) as problem:
        raise BenchError(f"the {module} simulation did not run to its end ({problem}); see {folder}") from None
    return parse_results(results_xml)


def case_settings():
    require(TYPICAL_PARAMETERS, SLOW_FASTEST_PARAMETERS, SLOW_REACHABLE_PARAMETERS)
    return {"parameters": {"typical": str(TYPICAL_PARAMETERS), "slow_fastest": str(SLOW_FASTEST_PARAMETERS),
                           "slow_reachable": str(SLOW_REACHABLE_PARAMETERS)},
            **CASE_SETTINGS}


def lock_from_reset(parameters_path, frequency_hz, duty):
    """Seconds from reset release to the locked flag, band search included, for one parameter set.

    Raises NoLock when the run ends without the flag or with the model not locked under it, and
    BenchError when the simulation itself fails.
    """
    require(parameters_path)
    folder = work_folder("lock_from_reset")
    settings = {"single": {"parameters": str(Path(parameters_path).resolve()),
                           "frequency_hz": frequency_hz, "duty": duty},
                **CASE_SETTINGS}
    results = run_cases(folder, "lock_single", settings)
    summary_path = folder / "cases" / "lock_single.json"
    if not summary_path.exists():
        raise BenchError(f"the lock run wrote no summary; see {folder}")
    summary = json.loads(summary_path.read_text())
    if not all(passed for _, passed, _ in results) or summary["failures"]:
        raise NoLock(f"lock from reset failed at {frequency_hz / 1e6:g} MHz, duty {duty}: "
                         f"{'; '.join(summary['failures']) or results}")
    seconds = summary["figures"].get("lock_s")
    if seconds is None:
        raise BenchError(f"lock from reset gave no lock time; see {folder}")
    return seconds


def main(arguments=None):
    """Run every case and the reset test; a regular expression as argument runs only the cases it matches."""
    arguments = sys.argv[1:] if arguments is None else arguments
    folder = work_folder("cases")
    try:
        results = run_cases(folder, "sequencer_cases", case_settings(), arguments[0] if arguments else None)
        unknown = run_reset_test(folder)
    except BenchError as problem:
        print(f"logic bench: {problem}", file=sys.stderr)
        return 1

    for name, passed, message in results:
        summary_line = f"case {name}: {'pass' if passed else 'FAIL'}"
        # first line only and no '=', so these lines are never read as figures
        detail = message.splitlines()[0].replace("=", ":") if message else ""
        print(summary_line + (f", {detail}" if detail else ""))
    print(f"failures = {sum(not passed for _, passed, _ in results)}")
    print(f"cases = {len(results)}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
