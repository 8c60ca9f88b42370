"""Logic bench"""
import argparse
import os
import pathlib
import re
import resource
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

from nuthatch import zcal_table

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ["nh_prbs7.sv", "nh_ser20to10.sv", "nh_tx_data.sv", "nh_sync2.sv", "nh_regs.sv",
           "nh_cal_seq.sv", "nh_tx_logic.sv"]
BENCH = ["nh_zcal_model.sv", "nh_tx_logic_tb.sv"]
RESET_BENCH = ["nh_tx_logic_reset_tb.sv"]
TOP = "nh_tx_logic"
GOOD_RCAL = "1k8"
OPEN_RCAL = "open"

# Training bench
TRAIN_BENCH = ["nh_zcal_model.sv", "cocotb/nh_train_top.sv"]
TRAIN_TOP = "nh_train_top"
TRAIN_MODULE = "training_bench"
TRAIN_FOLDER = ROOT / "tests" / "cocotb"
TRAIN_SOURCE = ROOT / "train" / "nh_train.c"
TRAIN_TABLE = ROOT / "tests" / "cases" / "training_eyes.txt"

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
TRAINING = re.compile(r"^TRAINING checks=(\d+) failures=(\d+)\s*$", re.M)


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


def run(command, folder, timeout=600, env=None):
    """Run a tool and return its output, which must end cleanly."""
    if shutil.which(command[0]) is None:
        raise BenchError(f"{command[0]} is not installed")
    try:
        result = subprocess.run(command, cwd=folder, capture_output=True, text=True,
                                timeout=timeout,
                                env=dict(os.environ, TMPDIR="/tmp", **(env or {})))
    except subprocess.TimeoutExpired as error:
        with (folder / f"{pathlib.Path(command[0]).name}.log").open("a") as log:
            for part in (error.stdout, error.stderr):
                log.write(part.decode(errors="replace") if isinstance(part, bytes) else part or "")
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


def parse_training(text):
    """Checks and failures of the training bench's run."""
    for line in text.splitlines():
        if re.search(r"VVP ERROR|^\S+\.sv:\d+: (error|sorry)", line):
            raise BenchError(f"training: the simulation reported '{line.strip()}'")
    results = TRAINING.findall(text)
    if len(results) != 1:
        raise BenchError(f"training: {len(results)} TRAINING lines")
    checks, failures = (int(value) for value in results[0])
    if checks == 0:
        raise BenchError("training: no checks were made")
    listed = len(re.findall(r"^FAIL training ", text, re.M))
    if listed != failures:
        raise BenchError(f"training: {listed} FAIL lines against failures={failures}")
    return checks, failures


def parse_test_results(path):
    """Raise unless cocotb's results file holds one test that ran to its end."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise BenchError(f"training: no results from cocotb ({error})") from None
    cases = root.findall(".//testcase")
    if len(cases) != 1:
        raise BenchError(f"training: cocotb ran {len(cases)} tests")
    for tag in ("failure", "error", "skipped"):
        found = cases[0].find(tag)
        if found is not None:
            raise BenchError(f"training: the cocotb test ended in {tag}: "
                             f"{(found.get('message') or '').strip()[:300]}")


def build_library(folder):
    """Training library built by the Makefile's own rule into the bench's folder."""
    if not TRAIN_SOURCE.is_file():
        raise BenchError(f"training: {TRAIN_SOURCE} does not exist")
    library = folder / "libnh_train.so"
    library.unlink(missing_ok=True)
    run(["make", "--no-print-directory", "-C", str(ROOT), f"TRAIN_LIB={library}", str(library)],
        folder)
    if not library.is_file():
        raise BenchError(f"training: make built no {library}")
    return library


def run_training(folder, rtl_folder, cases, library, table):
    """Training bench: checks and failures of the C code against the register RTL."""
    try:
        import find_libpython
        from cocotb_tools import config
    except ImportError:
        raise BenchError("training: cocotb is not installed") from None
    libpython = find_libpython.find_libpython()
    if libpython is None:
        raise BenchError("training: cocotb cannot find libpython")
    library = pathlib.Path(library).resolve()
    table = pathlib.Path(table).resolve()
    for path in (library, table):
        if not path.is_file():
            raise BenchError(f"training: {path} does not exist")
    for rcal in (GOOD_RCAL, OPEN_RCAL):
        if ("tt", rcal) not in cases:
            raise BenchError(f"training: the window table has no tt {rcal} case")

    rtl = [str(rtl_folder / name) for name in SOURCES]
    bench = [str(ROOT / "rtl" / "tb" / name) for name in TRAIN_BENCH]
    run(["iverilog", "-g2012", "-s", TRAIN_TOP, "-o", "training.vvp", *rtl, *bench], folder)

    results = folder / "training_results.xml"
    results.unlink(missing_ok=True)
    env = {
        "COCOTB_TEST_MODULES": TRAIN_MODULE,
        "COCOTB_TOPLEVEL": TRAIN_TOP,
        "TOPLEVEL_LANG": "verilog",
        "COCOTB_RESULTS_FILE": str(results),
        "COCOTB_RANDOM_SEED": "1",
        "COCOTB_ANSI_OUTPUT": "0",
        "PYGPI_PYTHON_BIN": sys.executable,
        "GPI_USERS": f"{libpython};{config.pygpi_entry_point()}",
        "PYTHONPATH": os.pathsep.join([str(TRAIN_FOLDER), *sys.path]),
        "NH_TRAIN_LIBRARY": str(library),
        "NH_TRAIN_TABLE": str(table),
    }
    output = run(["vvp", "-n", "-m", config.lib_entry("vpi", "icarus"), "training.vvp",
                  f"+good_case={cases.index(('tt', GOOD_RCAL))}",
                  f"+open_case={cases.index(('tt', OPEN_RCAL))}",
                  f"+cases={len(cases)}", "+windows=windows.mem"], folder, timeout=240, env=env)
    (folder / "training.log").write_text(output)
    for line in output.splitlines():
        if line.startswith(("training", "FAIL training")):
            say(line)
    parse_test_results(results)
    return parse_training(output)


def logic_bench(folder, rtl_folder, cases):
    """Figures of the synthesis, the SV testbench and the reset test."""
    say(f"synthesising the top from {rtl_folder} in Yosys")
    latches = synthesise(folder, rtl_folder)
    say(f"{latches} latches after synthesis")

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
    return {"failures": failures, "unreachable_flagged": flagged,
            "reset_unknown_outputs": unknown}


def training_bench(folder, rtl_folder, cases, library, table):
    """Figures of the training code run against the register RTL."""
    if library:
        library = pathlib.Path(library)
    else:
        say(f"building the training library from {TRAIN_SOURCE}")
        library = build_library(folder)
    say(f"training bench: {library} through cocotb, eyes from {table}")
    checks, failures = run_training(folder, rtl_folder, cases, library, table)
    say(f"training bench: {checks} checks, {failures} failed")
    return {"training_failures": failures, "training_checks": checks}


def main():
    parser = argparse.ArgumentParser(description="self-checking bench of the lane logic")
    parser.add_argument("--table", default=str(zcal_table.TABLE))
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "logic")))
    parser.add_argument("--rtl", default=str(ROOT / "rtl"),
                        help="folder of the design sources, the testbenches stay in rtl/tb")
    parser.add_argument("--training-table", default=str(TRAIN_TABLE),
                        help="eye heights by setting that the training bench reports")
    parser.add_argument("--library", help="training library to load in place of one built "
                        f"from {TRAIN_SOURCE.relative_to(ROOT)}")
    parser.add_argument("--training-only", action="store_true",
                        help="run the training bench alone")
    args = parser.parse_args()
    folder = pathlib.Path(args.out).resolve()
    rtl_folder = pathlib.Path(args.rtl).resolve()
    folder.mkdir(parents=True, exist_ok=True)

    try:
        say(f"reading {args.table}")
        windows, found = zcal_table.read_table(args.table)
        cases = write_memories(windows, found, folder)

        figures = {}
        if not args.training_only:
            figures.update(logic_bench(folder, rtl_folder, cases))
        figures.update(training_bench(folder, rtl_folder, cases, args.library,
                                      args.training_table))
    except (BenchError, zcal_table.TableError, OSError) as error:
        say(f"error: {error}")
        sys.exit(1)

    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value}")
    print(f"cpu_seconds = {cpu:.1f}")


if __name__ == "__main__":
    main()
