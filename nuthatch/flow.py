"""Routed logic bench"""
import argparse
import os
import pathlib
import re
import resource
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "flow" / "run.sh"
DESIGN = pathlib.Path("sky130hd") / "nh_tx_logic" / "base"
CORNERS = {"slow": "ss", "fast": "ff"}
BITS = range(10)

STEP = re.compile(r"scripts/flow\.sh (\S+) (\S+)")
SLACK = re.compile(r"^(setup|hold)_slack_ns: (-?[0-9.]+)\s*$", re.M)
DERATE = re.compile(r"^derate: set_timing_derate\s+(.*?)\s+(-?[0-9.]+)\s*$", re.M)
DELAY = re.compile(r"^d_delay_ns: (\d) (rise|fall) (-?[0-9.]+)\s*$", re.M)
UNCONSTRAINED = re.compile(r"There (?:is|are) (\d+) unconstrained endpoints?")
ANTENNA = re.compile(r"Found (\d+) (net|pin) violations")
DRC_COUNT = re.compile(r"Number of violations = (\d+)")


class BenchError(Exception):
    """A flow step that did not run, or a report that is missing or cannot be read."""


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
    return {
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


def write_delays(path, corners):
    lines = ["# corner bit rise_ns fall_ns"]
    for corner, result in corners.items():
        for bit in BITS:
            lines.append(f"{CORNERS[corner]} {bit} {result['delays'][(bit, 'rise')]:.4f} "
                         f"{result['delays'][(bit, 'fall')]:.4f}")
    path.write_text("\n".join(lines) + "\n")


def main():
    parser = argparse.ArgumentParser(description="routed timing of the lane logic")
    parser.add_argument("--work", default=str(ROOT / "build" / "flow"))
    parser.add_argument("--finished", action="store_true",
                        help="read the reports of a finished run instead of running the flow")
    args = parser.parse_args()
    work = pathlib.Path(args.work).resolve()
    wall = time.monotonic()

    try:
        if not args.finished:
            work.mkdir(parents=True, exist_ok=True)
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
        write_delays(delays, corners)
        say(f"wrote {delays}")
    except (BenchError, OSError) as error:
        say(f"error: {error}")
        sys.exit(1)

    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime
    print(f"setup_slack_ns = {min(result['setup'] for result in corners.values()):.4f}")
    print(f"hold_slack_ns = {min(result['hold'] for result in corners.values()):.4f}")
    print(f"derate_pct = {min(result['derate_pct'] for result in corners.values()):.2f}")
    print(f"route_violations = {drc + antenna}")
    for corner, result in corners.items():
        for bit in BITS:
            late = max(result["delays"][(bit, "rise")], result["delays"][(bit, "fall")])
            print(f"d_delay_{CORNERS[corner]}_ns_{bit} = {late:.4f}")
    print(f"cpu_seconds = {cpu:.1f}")
    say(f"wall time {time.monotonic() - wall:.0f} s")


if __name__ == "__main__":
    main()
