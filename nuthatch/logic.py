"""Logic bench"""
import argparse
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys

from nuthatch import zcal_table

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ["nh_prbs7.sv", "nh_ser20to10.sv", "nh_tx_data.sv", "nh_sync2.sv", "nh_regs.sv",
           "nh_cal_seq.sv", "nh_tx_logic.sv"]
BENCH = ["nh_zcal_model.sv", "nh_tx_logic_tb.sv"]
RESET_BENCH = ["nh_tx_logic_reset_tb.sv"]
TOP = "nh_tx_logic"
GOOD_RCAL = "1k8"

# Scenarios after the twelve calibrations: name, scenario, corner, RCAL
EXTRA = [
    ("registers", "registers", "tt", GOOD_RCAL),
    ("drift", "drift", "tt", GOOD_RCAL),
    ("reset", "reset", "ss", GOOD_RCAL),
    ("timeout", "timeout", "ss", GOOD_RCAL),
    ("chatter", "chatter", "tt", GOOD_RCAL),
    ("bus", "bus", "tt", GOOD_RCAL),
    ("prbs", "prbs", "tt", GOOD_RCAL),
    ("mode_boundary", "mode_boundary", "tt", GOOD_RCAL),
    ("window_fault", "window_fault", "tt", GOOD_RCAL),
    ("start_tracking", "start_tracking", "ss", GOOD_RCAL),
]

RESULT = re.compile(r"^RESULT scenario=(\S+) case=(\d+) checks=(\d+) failures=(\d+) "
                    r"unreachable=([01]) flagged=([01])\s*$", re.M)
RESET = re.compile(r"^RESET samples=(\d+) unknown_outputs=(\d+)\s*$", re.M)
CELL = re.compile(r"^\s*(\d+)\s+(\$_\w+)\s*$", re.M)


class BenchError(Exception):
    """A simulation or synthesis that did not run, or output that cannot be read."""


def say(text):
    print(f"logic: {text}", file=sys.stderr, flush=True)


def case_list(windows):
    """Corner and RCAL of each case, in table order."""
    cases = sorted({key[:2] for key in windows})
    order = {name: index for index, name in enumerate(zcal_table.CORNERS)}
    rcals = list(zcal_table.RCALS)
    return sorted(cases, key=lambda case: (order.get(case[0], 99), rcals.index(case[1])
                                           if case[1] in rcals else 99))


def write_memories(windows, found, folder):
    """Window bits and found codes as memory files for the testbench."""
    cases = case_list(windows)
    bits = []
    codes = []
    for corner, rcal in cases:
        for line in zcal_table.LINES:
            codes.append(f"{found[(corner, rcal, line)]:02x}")
            for code in range(zcal_table.CODES):
                wlo, whi = windows[(corner, rcal, line, code)]
                bits.append(f"{whi * 2 + wlo:x}")
    (folder / "windows.mem").write_text("\n".join(bits) + "\n")
    (folder / "found.mem").write_text("\n".join(codes) + "\n")
    return cases


def parse_result(text, scenario):
    """Checks, failures and flags of one scenario's run."""
    # Icarus reports some run-time errors and still exits with 0
    for line in text.splitlines():
        if not line.startswith("FAIL ") and re.search(r"error|fatal", line, re.I):
            raise BenchError(f"{scenario}: the simulation reported '{line.strip()}'")
    results = RESULT.findall(text)
    if len(results) != 1:
        raise BenchError(f"{scenario}: {len(results)} RESULT lines")
    name, _, checks, failures, unreachable, flagged = results[0]
    if name != scenario:
        raise BenchError(f"{scenario}: RESULT names scenario {name}")
    checks, failures = int(checks), int(failures)
    if checks == 0:
        raise BenchError(f"{scenario}: no checks were made")
    listed = len(re.findall(r"^FAIL ", text, re.M))
    if listed != failures:
        raise BenchError(f"{scenario}: {listed} FAIL lines against failures={failures}")
    return {"checks": checks, "failures": failures, "unreachable": unreachable == "1",
            "flagged": flagged == "1"}


def parse_reset(text):
    """Outputs found unknown by the reset testbench."""
    results = RESET.findall(text)
    if len(results) != 1:
        raise BenchError(f"reset test printed {len(results)} RESET lines")
    samples, unknown = (int(value) for value in results[0])
    if samples == 0:
        raise BenchError("reset test took no samples")
    listed = len(re.findall(r"^UNKNOWN ", text, re.M))
    if listed != unknown:
        raise BenchError(f"reset test lists {listed} unknown outputs against {unknown}")
    return unknown


def count_latches(stat_text):
    """Latch cells in a Yosys stat report."""
    cells = CELL.findall(stat_text)
    if not cells:
        raise BenchError("the Yosys report lists no cells")
    return sum(int(count) for count, name in cells if "DLATCH" in name or "_SR_" in name)


def run(command, folder, timeout=600):
    """Run a tool and return its output, which must end cleanly."""
    if shutil.which(command[0]) is None:
        raise BenchError(f"{command[0]} is not installed")
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=timeout, env=dict(os.environ, TMPDIR="/tmp"))
    except subprocess.TimeoutExpired:
        raise BenchError(f"{command[0]} timed out after {timeout} s") from None
    output = result.stdout + result.stderr
    with (folder / f"{pathlib.Path(command[0]).name}.log").open("a") as log:
        log.write(output)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(command[:3])} exited with {result.returncode}: "
                         f"{output.strip()[-400:]}")
    return output


def synthesise(folder, rtl_folder):
    """Latches in the top after Yosys synthesis."""
    sources = " ".join(str(rtl_folder / name) for name in SOURCES)
    script = (f"read_slang {sources}; synth -top {TOP}; check -assert; "
              f"tee -q -o {folder / 'stat.txt'} stat")
    run(["yosys", "-q", "-p", script], folder)
    return count_latches((folder / "stat.txt").read_text())


def main():
    parser = argparse.ArgumentParser(description="self-checking bench of the lane logic")
    parser.add_argument("--table", default=str(zcal_table.TABLE))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    parser.add_argument("--rtl", default=str(ROOT / "rtl"),
                        help="folder of the design sources, the testbenches stay in rtl/tb")
    args = parser.parse_args()
    folder = pathlib.Path(args.out).resolve()
    rtl_folder = pathlib.Path(args.rtl).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        say(f"synthesising the top from {rtl_folder} in Yosys")
        latches = synthesise(folder, rtl_folder)
        say(f"{latches} latches after synthesis")

        say(f"reading {args.table}")
        windows, found = zcal_table.read_table(args.table)
        cases = write_memories(windows, found, folder)

        say("compiling the testbenches in Icarus")
        rtl = [str(rtl_folder / name) for name in SOURCES]
        bench = [str(ROOT / "rtl" / "tb" / name) for name in BENCH]
        reset = [str(ROOT / "rtl" / "tb" / name) for name in RESET_BENCH]
        run(["iverilog", "-g2012", "-o", "bench.vvp", *rtl, *bench], folder)
        run(["iverilog", "-g2012", "-o", "reset.vvp", *rtl, *reset], folder)

        runs = [(f"calibrate_{corner}_{rcal}", "calibrate", corner, rcal)
                for corner, rcal in cases]
        runs += EXTRA
        failures = latches
        flagged = 0
        for name, scenario, corner, rcal in runs:
            if (corner, rcal) not in cases:
                raise BenchError(f"{name}: the table has no {corner} {rcal} case")
            unreachable = int(rcal != GOOD_RCAL)
            output = run(["vvp", "-n", "bench.vvp", f"+scenario={scenario}",
                          f"+case_index={cases.index((corner, rcal))}",
                          f"+unreachable={unreachable}", f"+cases={len(cases)}",
                          "+windows=windows.mem",
                          "+found=found.mem"], folder)
            (folder / f"{name}.log").write_text(output)
            result = parse_result(output, scenario)
            if result["unreachable"] != bool(unreachable):
                raise BenchError(f"{name}: the testbench did not take the unreachable flag")
            failures += result["failures"]
            flagged += result["unreachable"] and result["flagged"]
            say(f"{name}: {result['checks']} checks, {result['failures']} failed"
                + (", flagged" if result["flagged"] else ""))
            for line in output.splitlines():
                if line.startswith("FAIL "):
                    say(line)

        say("reset test")
        output = run(["vvp", "-n", "reset.vvp"], folder)
        (folder / "reset.log").write_text(output)
        unknown = parse_reset(output)
        say(f"reset test: {unknown} outputs unknown")
    except (BenchError, zcal_table.TableError, OSError) as error:
        say(f"error: {error}")
        sys.exit(1)

    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"failures = {failures}")
    print(f"unreachable_flagged = {flagged}")
    print(f"reset_unknown_outputs = {unknown}")
    print(f"cpu_seconds = {cpu:.1f}")


if __name__ == "__main__":
    main()
