"""Design review run records"""
import argparse
import pathlib
import resource
import sys
import time

from nuthatch import corners, rundeck


def parse_run(text):
    """A run given as CORNER or CORNER@TEMP."""
    corner, _, temp = text.partition("@")
    if corner not in corners.CORNERS:
        raise argparse.ArgumentTypeError(f"unknown corner {corner}")
    return corner, float(temp) if temp else None


def main():
    parser = argparse.ArgumentParser(description="run a design review deck and record its figures")
    parser.add_argument("name", help="record name, written to doc/runs/NAME.txt")
    parser.add_argument("deck")
    parser.add_argument("runs", nargs="+", type=parse_run, help="CORNER or CORNER@TEMP")
    parser.add_argument("--cells", required=True)
    parser.add_argument("--target", required=True, help="the make target that makes this record")
    args = parser.parse_args()

    cells = [rundeck.ROOT / "spice" / f"{name}.spice" for name in args.cells.split(",")]
    lines = [f"{args.name}: figures from the schematic (transistors with junction areas and "
             f"estimated wire loads), made by `make {args.target}`", ""]
    failed = False
    for corner, temp in args.runs:
        spec = dict(corners.CORNERS[corner])
        label = f"{corner} {spec['vdd']:g} V {temp if temp is not None else spec['temp']:g} C"
        out = rundeck.ROOT / "build" / "runs" / args.name / f"{corner}_{temp}"
        print(f"record: {args.name} at {label}", file=sys.stderr, flush=True)
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        started = time.time()
        lines.append(f"run: {args.deck} at {label}")
        try:
            figures = rundeck.run(args.deck, out, corners.named(corner, temp), cells)
            lines += [f"{key} = {value:g}" for key, value in figures.items()]
        except Exception as error:
            failed = True
            lines.append(f"failed: {error}")
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        lines += [f"cpu seconds: {cpu:.0f} (wall {time.time() - started:.0f})", ""]
    path = rundeck.ROOT / "doc" / "runs" / f"{args.name}.txt"
    path.write_text("\n".join(lines))
    print(f"record: wrote {path}", file=sys.stderr)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
