"""Routed logic bench"""
import argparse
import datetime
import os
import pathlib
import re
import resource
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
REPORT = ROOT / "flow" / "report.tcl"
KIT_LIBERTY = (pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
               / "sky130A/libs.ref/sky130_fd_sc_hd/lib")
DESIGN = pathlib.Path("sky130hd") / "nh_tx_logic" / "base"
CORNERS = {"slow": "ss", "fast": "ff", "typical": "tt"}
BITS = range(10)
TRANSITIONS = ("rise", "fall")

# The flow repairs against slow and fast, and only those two give the slack figures.
SIGNED = ("slow", "fast")

STEP = re.compile(r"scripts/flow\.sh (\S+) (\S+)")
SLACK = re.compile(r"^(setup|hold)_slack_ns: (-?[0-9.]+)\s*$", re.M)
DERATE = re.compile(r"^derate: set_timing_derate\s+(.*?)\s+(-?[0-9.]+)\s*$", re.M)
DELAY = re.compile(r"^d_delay_ns: (\d) (rise|fall) (-?[0-9.]+)\s*$", re.M)
LIBERTY = re.compile(r"^liberty: (\S+)\s*$", re.M)
DELAY_LINE = re.compile(r"^(\w+) (\d+) (rise|fall) ([0-9]+\.[0-9]+)$")
UNCONSTRAINED = re.compile(r"There (?:is|are) (\d+) unconstrained endpoints?")
ANTENNA = re.compile(r"Found (\d+) (net|pin) violations")
DRC_COUNT = re.compile(r"Number of violations = (\d+)")


class BenchError(Exception):
    """A flow step that did not run, or a report that is missing or cannot be read."""


class DelayError(RuntimeError):
    """A D delay file that is missing, short or unreadable."""


def say(text):
    print(f"flow: {text}", file=sys.stderr, flush=True)


def run_flow(work, log):
    """Run the flow script, naming each step as it starts."""
    say(f"running {SCRIPT.relative_to(ROOT)} into {work}, log in {log}")
    start = time.monotonic()
    with open(log, "w") as out:
        process = subprocess.Popen([str(SCRIPT)], cwd=ROOT, stdout=subprocess.PIPE,
                                   stderr=subprocess.STDOUT, text=True,
                                   env={**os.environ, "FLOW_WORK": str(work)})
        for line in process.stdout:
            out.write(line)
            found = STEP.search(line)
            if found:
                say(f"{time.monotonic() - start:6.0f} s  {found.group(1)}")
        status = process.wait()
    if status:
        raise BenchError(f"the flow script exited with {status}, see {log}")
    say(f"flow done in {time.monotonic() - start:.0f} s")


def read(path):
    if not path.is_file():
        raise BenchError(f"{path} is missing")
    return path.read_text()


def parse_corner(text, corner):
    """Slacks, derates and D delays of one corner's timing report."""
    slacks = dict((kind, float(value)) for kind, value in SLACK.findall(text))
    for kind in ("setup", "hold"):
        if kind not in slacks:
            raise BenchError(f"{corner}: no {kind} slack in the timing report")
    derates = {}
    for options, value in DERATE.findall(text):
        for side in ("early", "late"):
            if f"-{side}" in options.split():
                derates.setdefault(side, []).append(float(value))
    for side in ("early", "late"):
        if side not in derates:
            raise BenchError(f"{corner}: no {side} derate in the constraints as read")
    delays = {}
    for bit, transition, value in DELAY.findall(text):
        delays[(int(bit), transition)] = float(value)
    for bit in BITS:
        for transition in ("rise", "fall"):
            if (bit, transition) not in delays:
                raise BenchError(f"{corner}: no {transition} delay of D[{bit}]")
    unconstrained = UNCONSTRAINED.search(text)
    liberty = LIBERTY.search(text)
    if not liberty:
        raise BenchError(f"{corner}: the timing report names no Liberty")
    return {
        "liberty": pathlib.Path(liberty.group(1)).stem,
        "setup": slacks["setup"],
        "hold": slacks["hold"],
        "derate_pct": min([100 * (1 - value) for value in derates["early"]]
                          + [100 * (value - 1) for value in derates["late"]]),
        "delays": delays,
        "unconstrained": int(unconstrained.group(1)) if unconstrained else 0,
    }


def route_violations(work):
    """Detailed route DRC count plus the antenna check after routing."""
    log = read(work / "logs" / DESIGN / "5_2_route.log")
    counts = DRC_COUNT.findall(log)
    if not counts:
        raise BenchError("the detailed route log gives no violation count")
    drc = int(counts[-1])
    antenna = read(work / "reports" / DESIGN / "drt_antennas.log") + log
    found = ANTENNA.findall(antenna)
    if not found:
        raise BenchError("no antenna check after detailed routing")
    # the last net and pin counts are those after the last repair
    last = {kind: int(count) for count, kind in found}
    return drc, last.get("net", 0)


def design_size(work):
    text = read(work / "logs" / DESIGN / "6_report.json")
    count = re.search(r'"finish__design__instance__count__stdcell":\s*(\d+)', text)
    area = re.search(r'"finish__design__instance__area__stdcell":\s*([0-9.]+)', text)
    taps = re.search(r'"finish__design__instance__count__class:tap_cell":\s*(\d+)', text)
    if not count or not area or not taps:
        raise BenchError("6_report.json gives no cell count, tap count or area")
    return int(count.group(1)), int(taps.group(1)), float(area.group(1))


def revision():
    """Commit of the tree, marked when the flow's inputs differ from it."""
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True)

    head = git("rev-parse", "--short", "HEAD")
    if head.returncode:
        return "an unknown commit"
    changed = git("status", "--porcelain", "--", "flow", "rtl", "nuthatch/flow.py").stdout.strip()
    note = " with uncommitted changes to the flow or the RTL" if changed else ""
    return head.stdout.strip() + note


def write_delays(path, corners, run):
    lines = [
        "# Routed clock-to-output delays of nh_tx_logic, from CLK250 at its pin to each D port,",
        "# without the derate, from flow/report.tcl",
        f"# run: {run}",
    ]
    for corner, result in corners.items():
        lines.append(f"# {CORNERS[corner]}: {result['liberty']}")
    lines.append("# corner bit transition delay_ns")
    for corner, result in corners.items():
        for bit in BITS:
            for transition in TRANSITIONS:
                lines.append(f"{CORNERS[corner]} {bit} {transition} "
                             f"{result['delays'][(bit, transition)]:.4f}")
    path.write_text("\n".join(lines) + "\n")


def parse_delays(path):
    """Every delay of a D delay file in seconds, keyed (corner, bit, transition)."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise DelayError(f"the D delay file {path} is missing")
    delays = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        found = DELAY_LINE.match(text)
        if not found or int(found.group(2)) not in BITS:
            raise DelayError(f"{path} line {number} does not parse: {line!r}")
        key = (found.group(1), int(found.group(2)), found.group(3))
        if key in delays:
            raise DelayError(f"{path} line {number} repeats the {key[2]} delay of D[{key[1]}] "
                             f"at {key[0]}")
        delays[key] = float(found.group(4)) * 1e-9
    return delays


def read_delays(path, corner):
    """Rise and fall delays of every D bit at one corner, in seconds, keyed (bit, transition)."""
    delays = parse_delays(path)
    if not any(key[0] == corner for key in delays):
        raise DelayError(f"{path} holds no D delays at {corner}")
    found = {}
    for bit in BITS:
        for transition in TRANSITIONS:
            if (corner, bit, transition) not in delays:
                raise DelayError(f"{path} has no {transition} delay of D[{bit}] at {corner}")
            found[(bit, transition)] = delays[(corner, bit, transition)]
    return found


def copy_delays(source, target):
    """Copy a flow run's D delays under a generated-file header, once every corner reads whole."""
    source, target = pathlib.Path(source), pathlib.Path(target)
    delays = parse_delays(source)
    corners = sorted({key[0] for key in delays})
    for corner in CORNERS.values():
        read_delays(source, corner)
    say(f"{source} holds {len(delays)} delays at {', '.join(corners)}")
    header = [
        f"# Generated by `make d-delays` (python3 -m nuthatch.flow --copy) from {source}",
        "# of a flow run; the lane bench reads it, and it is not edited by hand.",
    ]
    target.write_text("\n".join(header) + "\n" + source.read_text())
    say(f"wrote {target}")


def time_liberty(work, name):
    """D delays of the routed block timed with one kit Liberty, as report.tcl prints them."""
    liberty = KIT_LIBERTY / f"sky130_fd_sc_hd__{name}.lib"
    if not liberty.is_file():
        raise BenchError(f"{liberty} is missing")
    report = work / f"timing_{name}.txt"
    say(f"timing the routed block with {liberty.name}")
    environment = {**os.environ, "FLOW_CORNER": name, "FLOW_LIB": str(liberty),
                   "FLOW_SDC": str(ROOT / "flow" / "nh_tx_logic.sdc"), "FLOW_WORK": str(work),
                   "FLOW_RESULTS": str(work / "results" / DESIGN)}
    with open(report, "w") as out:
        status = subprocess.run(["openroad", "-no_init", "-threads", "2", "-exit", str(REPORT)],
                                cwd=ROOT, stdout=out, stderr=subprocess.STDOUT,
                                env=environment).returncode
    if status:
        raise BenchError(f"the report with {liberty.name} exited with {status}, see {report}")
    return parse_corner(read(report), name)


def record_liberties(work, names, record):
    """Range of the D delays at each named Liberty, written to record."""
    run = read(work / "run.txt").strip()
    lines = [
        "flow_liberties: routed D delays of nh_tx_logic at kit Liberty corners, made by "
        "`make flow-liberties`",
        "",
        f"run: flow/report.tcl on the routed block of {run}",
        "timed by OpenSTA with OpenRCX parasitics and the kit's Liberty tables, without the",
        "derate; no transistor simulation",
        "",
        f"{'liberty':<26}{'rise min':>10}{'rise max':>10}{'fall min':>10}{'fall max':>10}  ns",
    ]
    for name in names:
        delays = time_liberty(work, name)["delays"]
        rises = [delays[(bit, "rise")] for bit in BITS]
        falls = [delays[(bit, "fall")] for bit in BITS]
        lines.append(f"{name:<26}{min(rises):>10.4f}{max(rises):>10.4f}{min(falls):>10.4f}"
                     f"{max(falls):>10.4f}")
        say(lines[-1])
    pathlib.Path(record).write_text("\n".join(lines) + "\n")
    say(f"wrote {record}")


def main():
    parser = argparse.ArgumentParser(description="routed timing of the lane logic")
    parser.add_argument("--work", default=str(ROOT / "build" / "flow"))
    parser.add_argument("--finished", action="store_true",
                        help="read the reports of a finished run instead of running the flow")
    parser.add_argument("--copy", nargs=2, metavar=("SOURCE", "TARGET"),
                        help="copy a run's D delay file to TARGET under a generated-file header")
    parser.add_argument("--liberties", nargs="+", metavar="CORNER",
                        help="time the finished run with these kit Liberties, such as ss_100C_1v60")
    parser.add_argument("--record", help="file for the --liberties table")
    args = parser.parse_args()
    work = pathlib.Path(args.work).resolve()
    wall = time.monotonic()

    if args.liberties:
        if not args.record:
            parser.error("--liberties needs --record")
        try:
            record_liberties(work, args.liberties, args.record)
        except (BenchError, OSError) as error:
            say(f"error: {error}")
            sys.exit(1)
        return

    if args.copy:
        try:
            copy_delays(*args.copy)
        except (DelayError, OSError) as error:
            say(f"error: {error}")
            sys.exit(1)
        return

    try:
        # Note the commit before the flow starts, because the delay file names its run
        run_record = work / "run.txt"
        if not args.finished:
            work.mkdir(parents=True, exist_ok=True)
            started = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
            run_record.write_text(f"python3 -m nuthatch.flow at {revision()}, "
                                  f"started {started}\n")
            run_flow(work, work / "flow.log")

        corners = {}
        for corner in CORNERS:
            report = work / f"timing_{corner}.txt"
            say(f"reading {report}")
            corners[corner] = parse_corner(read(report), corner)
            result = corners[corner]
            say(f"{corner}: setup {result['setup']:.3f} ns, hold {result['hold']:.3f} ns, "
                f"derate {result['derate_pct']:.1f} %, {result['unconstrained']} unconstrained endpoints")

        drc, antenna = route_violations(work)
        say(f"detailed route: {drc} DRC violations, {antenna} antenna nets")
        cells, taps, area = design_size(work)
        say(f"{cells} cells ({taps} of them taps), {area:.0f} um2 of cell area")

        delays = work / "d_delays.txt"
        write_delays(delays, corners, read(run_record).strip())
        say(f"wrote {delays}")
    except (BenchError, OSError) as error:
        say(f"error: {error}")
        sys.exit(1)

    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    signed = [corners[corner] for corner in SIGNED]
    print(f"setup_slack_ns = {min(result['setup'] for result in signed):.4f}")
    print(f"hold_slack_ns = {min(result['hold'] for result in signed):.4f}")
    print(f"derate_pct = {min(result['derate_pct'] for result in signed):.2f}")
    print(f"route_violations = {drc + antenna}")
    for corner, result in corners.items():
        for bit in BITS:
            late = max(result["delays"][(bit, "rise")], result["delays"][(bit, "fall")])
            print(f"d_delay_{CORNERS[corner]}_ns_{bit} = {late:.4f}")
    print(f"cpu_seconds = {cpu:.1f}")
    say(f"wall time {time.monotonic() - wall:.0f} s")


if __name__ == "__main__":
    main()
