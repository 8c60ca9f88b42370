"""Design review run records"""
import argparse
import math
import pathlib
import re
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


def statistics(samples):
    """Mean and sample sigma of each figure that every sample printed."""
    if len(samples) < 2:
        raise ValueError("statistics need at least two samples")
    names = [name for name in samples[0] if all(name in sample for sample in samples)]
    if not names:
        raise ValueError("the samples share no figure")
    stats = {}
    for name in names:
        values = [sample[name] for sample in samples]
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{name} is not finite in every sample")
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
        stats[name] = (mean, sigma)
    return stats


def group_sigma(stats, groups):
    """Largest sigma in percent of the mean among the figures whose name matches each group."""
    result = {}
    for group, pattern in groups.items():
        matched = [(mean, sigma) for name, (mean, sigma) in stats.items() if re.search(pattern, name)]
        if not matched:
            raise ValueError(f"no figure matches group {group} ({pattern})")
        result[group] = max(100 * sigma / abs(mean) for mean, sigma in matched)
    return result


def parse_group(text):
    """A group given as NAME=REGEX."""
    name, sep, pattern = text.partition("=")
    if not sep or not name or not pattern:
        raise argparse.ArgumentTypeError(f"group {text} is not NAME=REGEX")
    return name, pattern


def record_samples(args, cells, lines):
    """Mismatch samples with seeds 1 to N at each run, then their statistics."""
    failed = False
    groups = dict(args.group)
    for corner, temp in args.runs:
        spec = dict(corners.CORNERS[corner])
        label = f"{corner} {spec['vdd']:g} V {temp if temp is not None else spec['temp']:g} C"
        lines.append(f"run: {args.deck} at {label}, {args.samples} mismatch samples, seeds 1 to {args.samples}")
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
        samples = []
        for seed in range(1, args.samples + 1):
            print(f"record: {args.name} at {label}, sample {seed}", file=sys.stderr, flush=True)
            out = rundeck.ROOT / "build" / "runs" / args.name / f"{corner}_{temp}_sample_{seed}"
            header = corners.named(corner, temp, mismatch=True, seed=seed)
            try:
                samples.append(rundeck.run(args.deck, out, header, cells))
            except Exception as error:
                failed = True
                lines.append(f"sample {seed} failed: {error}")
        try:
            stats = statistics(samples)
            lines += [f"{name} = {mean:g} (sigma {sigma:g})" for name, (mean, sigma) in stats.items()]
            for group, value in group_sigma(stats, groups).items():
                lines.append(f"sigma_{group}_pct = {value:g}")
        except ValueError as error:
            failed = True
            lines.append(f"failed: {error}")
        cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
        lines += [f"cpu seconds: {cpu:.0f}", ""]
    return failed


def main():
    parser = argparse.ArgumentParser(description="run a design review deck and record its figures")
    parser.add_argument("name", help="record name, written to doc/runs/NAME.txt")
    parser.add_argument("deck")
    parser.add_argument("runs", nargs="+", type=parse_run, help="CORNER or CORNER@TEMP")
    parser.add_argument("--cells", required=True)
    parser.add_argument("--target", required=True, help="the make target that makes this record")
    parser.add_argument("--samples", type=int, default=0,
                        help="mismatch samples with seeds 1 to N at each run, recorded as statistics")
    parser.add_argument("--group", type=parse_group, action="append", default=[],
                        help="NAME=REGEX, print the largest sigma of the matching figures")
    args = parser.parse_args()

    cells = [rundeck.ROOT / "spice" / f"{name}.spice" for name in args.cells.split(",")]
    lines = [f"{args.name}: figures from the schematic (transistors with junction areas and "
             f"estimated wire loads), made by `make {args.target}`", ""]
    failed = False
    if args.samples:
        failed = record_samples(args, cells, lines)
    for corner, temp in ([] if args.samples else args.runs):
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
