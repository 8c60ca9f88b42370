"""Deck runner"""
import argparse
import math
import os
import pathlib
import re
import subprocess
import sys
import time

from nuthatch import corners

ROOT = pathlib.Path(__file__).resolve().parent.parent
PARENTS = ("nh_slice", "nh_zcal", "nh_lane")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def leaf_cells():
    """Every leaf block file in spice/, parents left to the decks."""
    return sorted(p for p in (ROOT / "spice").glob("nh_*.spice") if p.stem not in PARENTS)


def assemble(deck_text, header_text, cells=None):
    """Title line, models, leaf cells, then the body of the deck."""
    title, _, body = deck_text.partition("\n")
    parts = [title, header_text]
    for path in cells if cells is not None else leaf_cells():
        parts.append(path.read_text())
    parts.append(body.replace("$ROOT", str(ROOT)).replace("$PDK_ROOT", corners.PDK_ROOT))
    return "\n".join(parts)


def run(deck, out, header_text, cells=None, timeout=3600, usage=None):
    """Run one deck in its own folder and return the figures it printed.

    usage, a dict, receives the run's own CPU seconds as cpu_seconds.
    """
    out = pathlib.Path(out)
    out.mkdir(parents=True, exist_ok=True)
    (out / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    text = assemble(pathlib.Path(deck).read_text(), header_text, cells)
    (out / "run.sp").write_text(text)
    streams = (out / "stdout.txt", out / "stderr.txt")
    with open(streams[0], "w") as stdout, open(streams[1], "w") as stderr:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=out, stdout=stdout,
                                   stderr=stderr)
    returncode, seconds = wait(process, timeout)
    log = "".join(stream.read_text() for stream in streams)
    for stream in streams:
        stream.unlink()
    (out / "run.log").write_text(log)
    if usage is not None:
        usage["cpu_seconds"] = seconds
    failed = returncode != 0 or re.search(r"^\s*(Error|error):", log, re.M)
    if failed:
        raise RuntimeError(f"ngspice failed on {deck}, see {out / 'run.log'}")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            try:
                value = float(match.group(2))
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise RuntimeError(f"{deck} printed {match.group(1)} = {match.group(2)}")
            figures[match.group(1)] = value
    return figures


def wait(process, timeout):
    """Exit code and CPU seconds of a process.

    The process is reaped with wait4, which gives its own resource use, so that
    runs side by side in threads can each count their time.
    """
    deadline = time.monotonic() + timeout
    while True:
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            process.returncode = os.waitstatus_to_exitcode(status)
            return process.returncode, usage.ru_utime + usage.ru_stime
        if time.monotonic() > deadline:
            process.kill()
            _, status, _ = os.wait4(process.pid, 0)
            process.returncode = os.waitstatus_to_exitcode(status)
            raise subprocess.TimeoutExpired(process.args, timeout)
        time.sleep(0.2)


def main():
    parser = argparse.ArgumentParser(description="run a deck at one corner")
    parser.add_argument("deck")
    parser.add_argument("--corner", default="tt", choices=sorted(corners.CORNERS))
    parser.add_argument("--temp", type=float)
    parser.add_argument("--vdd", type=float)
    parser.add_argument("--out", required=True)
    parser.add_argument("--cells", help="comma-separated leaf blocks to include (default: every leaf)")
    args = parser.parse_args()
    cells = None
    if args.cells:
        cells = [ROOT / "spice" / f"{name.strip()}.spice" for name in args.cells.split(",")]
    header = corners.named(args.corner, args.temp, args.vdd)
    print(f"running {args.deck} at {args.corner} in {args.out}", file=sys.stderr)
    try:
        figures = run(args.deck, args.out, header, cells)
    except (RuntimeError, subprocess.TimeoutExpired) as error:
        print(error, file=sys.stderr)
        sys.exit(1)
    for name, value in figures.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    main()
