#!/usr/bin/env python3
"""cobquad logic: the cocotb bench around the loop model, then the reset test in Icarus."""

import argparse
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "logic"
sys.path[:0] = [str(BENCH), str(ROOT)]

from cases import TESTS, expected_checks  # noqa: E402
from checks import BenchError, judge, listed_misses, reset_unknowns, tally  # noqa: E402

CORNERS = ("tt", "ss", "ff")
OPEN_ITEMS = ROOT / "signoff" / "pending"
TOP = "cobquad_logic"


class LogicBenchError(Exception):
    """A simulation or a tool that could not run."""


def sources():
    files = sorted((ROOT / "rtl").glob("*.sv"))
    if not files:
        raise LogicBenchError("no RTL under rtl/")
    return files


def command(arguments, folder, log):
    """Runs a tool into a log file; its output, or an error naming the log."""
    with open(folder / log, "w") as handle:
        result = subprocess.run(arguments, cwd=folder, stdout=handle, stderr=subprocess.STDOUT,
                                check=False)
    text = (folder / log).read_text()
    if result.returncode != 0:
        raise LogicBenchError(f"{arguments[0]} failed with code {result.returncode}, see {folder / log}")
    return text


def check_model():
    """The model and every corner's recorded parameters must load before anything runs."""
    from cobquad.acquisition import AcquisitionModel  # noqa: F401
    from cobquad.loop_parameters import LoopParameters

    for corner in CORNERS:
        LoopParameters.for_corner(corner)


def closed_loop(folder):
    """Runs every case; failed checks, and checks that never reported, by name."""
    from cocotb_tools.check_results import get_results
    from cocotb_tools.runner import get_runner

    results = folder / "checks.jsonl"
    results.unlink(missing_ok=True)
    os.environ["LOGIC_RESULTS"] = str(results)
    runner = get_runner("icarus")
    runner.build(
        sources=sources() + [BENCH / "logic_bench_top.sv"],
        hdl_toplevel="logic_bench_top",
        build_dir=folder / "cocotb",
        timescale=("1ns", "1ps"),
        always=True,
        log_file=folder / "build.log",
    )
    xml = runner.test(
        test_module="sequencer_bench",
        hdl_toplevel="logic_bench_top",
        build_dir=folder / "cocotb",
        test_dir=folder,
        seed=1,
        log_file=folder / "cocotb.log",
    )
    tests, crashed = get_results(xml)
    if tests != len(TESTS):
        raise LogicBenchError(f"{tests} cocotb tests ran, {len(TESTS)} expected")
    if not results.exists():
        raise LogicBenchError("the cases reported no checks")
    return tally(results.read_text().splitlines(), expected_checks()), crashed


def reset_test(folder):
    """Unknown output bits after reset, on the RTL and on Yosys's gates."""
    test = BENCH / "reset_test.sv"
    command(["iverilog", "-g2012", "-o", "reset_rtl.vvp", *map(str, sources()), str(test)],
            folder, "reset_rtl_build.log")
    rtl = reset_unknowns(command(["vvp", "-n", "reset_rtl.vvp"], folder, "reset_rtl.log"))

    script = f"read_slang {' '.join(map(str, sources()))} --top {TOP}; synth -top {TOP}; " \
             f"write_verilog -noattr gates.v"
    command(["yosys", "-q", "-p", script], folder, "yosys.log")
    library = subprocess.run(["yosys-config", "--datdir"], capture_output=True, text=True,
                             check=True).stdout.strip()
    command(["iverilog", "-g2012", "-o", "reset_gates.vvp", "gates.v",
             f"{library}/simcells.v", str(test)], folder, "reset_gates_build.log")
    gates = reset_unknowns(command(["vvp", "-n", "reset_gates.vvp"], folder, "reset_gates.log"))
    return rtl, gates


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--folder", help="run folder, when run outside signoff")
    arguments = parser.parse_args()
    folder = Path(arguments.folder or os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder = folder.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp", "yosys", "yosys-config"):
        if shutil.which(tool) is None:
            raise LogicBenchError(f"{tool} is not on PATH")

    check_model()
    if not OPEN_ITEMS.exists():
        raise LogicBenchError(f"no open-item list at {OPEN_ITEMS}")
    listed = listed_misses(OPEN_ITEMS.read_text())
    (failed, missing, unexpected), crashed = closed_loop(folder)
    counted, still, stale = judge(failed, missing, unexpected, listed, expected_checks())
    for name in failed:
        print(f"failed check: {name}" + (f" (listed: {listed[name]})" if name in listed else ""))
    for name in missing:
        print(f"check that did not report: {name}")
    for name in unexpected:
        print(f"check outside the case list: {name}")
    for name in stale:
        print(f"listed check that passed: {name}; remove its open item")
    print(f"crashed cases: {crashed}")
    rtl, gates = reset_test(folder)
    print(f"reset_unknowns_rtl = {rtl}")
    print(f"reset_unknowns_gates = {gates}")

    print(f"checks = {len(expected_checks())}")
    print(f"listed_misses = {len(still)}")
    print(f"failures = {len(counted) + len(stale) + crashed}")
    print(f"reset_unknowns = {rtl + gates}")
    usage = resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)
    seconds = sum(item.ru_utime + item.ru_stime for item in usage)
    print(f"cpu_minutes = {seconds / 60:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (LogicBenchError, BenchError, RuntimeError, OSError, ImportError, ValueError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)
