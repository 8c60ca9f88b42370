"""Design review run records"""
import argparse
import concurrent.futures
import math
import pathlib
import re
import resource
import sys
import time

from nuthatch import corners, rundeck

HEADER = ("{name}: figures from the schematic (transistors with junction areas and "
          "estimated wire loads), made by `make {target}`")
EXTRACTED_HEADER = ("{name}: figures from the extracted layout of nh_outstage ({netlist}, "
                    "devices and wiring capacitance) and the schematic of every other cell, made by "
                    "`make {target}`")
STAGE = "nh_outstage"


def parse_run(text):
    """A run given as CORNER, CORNER@TEMP, a crossed corner name, or one of these with
    :vdd=, :temp=, :res= or :cap= overrides."""
    try:
        return corners.spec(text)
    except ValueError as error:
        raise argparse.ArgumentTypeError(str(error)) from error


def parse_span(text):
    """A code range written LOW:HIGH."""
    low, colon, high = text.partition(":")
    try:
        low, high = int(low), int(high)
    except ValueError:
        low = high = None
    if not colon or low is None or low >= high:
        raise argparse.ArgumentTypeError(f"code span must read LOW:HIGH, not {text!r}")
    return low, high


def code_lines(figures, names, span, margin):
    """Each code's distance from both ends of its range, and a miss line for every code
    closer than the margin to an end or missing from the figures."""
    low, high = span
    lines, misses = [], 0
    for name in names:
        if name not in figures:
            lines.append(f"miss: {name} was not printed")
            misses += 1
            continue
        code = figures[name]
        below, above = code - low, high - code
        lines += [f"{name}_from_low = {below:g}", f"{name}_from_high = {above:g}"]
        if min(below, above) < margin:
            end = "low" if below < above else "high"
            lines.append(f"miss: {name} = {code:g} is {min(below, above):g} from the {end} end, "
                         f"at least {margin} needed")
            misses += 1
    return lines, misses


def slug(run):
    """Folder name of one run."""
    return f"{run['process']}_{run['vdd']:g}V_{run['temp']:g}C_{run['res']}_{run['cap']}"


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


def repeated(out):
    """Least and largest value of each figure that a run printed more than once."""
    values = {}
    for line in (pathlib.Path(out) / "run.log").read_text().splitlines():
        match = rundeck.FIGURE.match(line)
        if match:
            values.setdefault(match.group(1), []).append(float(match.group(2)))
    return {name: (min(found), max(found), len(found))
            for name, found in values.items() if len(found) > 1}


def with_spans(figures, out):
    """Figures with each repeated one replaced by its least and largest value."""
    figures = dict(figures)
    for name, (low, high, count) in repeated(out).items():
        figures.pop(name, None)
        figures[f"{name}_min"] = low
        figures[f"{name}_max"] = high
    return figures


def record_samples(args, cells, lines):
    """Mismatch samples with seeds 1 to N at each run, up to --jobs at once, then their statistics."""
    failed = False
    groups = dict(args.group)
    for run in args.runs:
        label = corners.label(run)
        lines.append(f"run: {args.deck} at {label}, {args.samples} mismatch samples, seeds 1 to {args.samples}")
        before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

        def sample(seed, run=run, label=label):
            print(f"record: {args.name} at {label}, sample {seed}", file=sys.stderr, flush=True)
            out = rundeck.ROOT / "build" / "runs" / args.name / f"{slug(run)}_sample_{seed}"
            header = corners.header(**run, mismatch=True, seed=seed)
            return with_spans(rundeck.run(args.deck, out, header, cells), out)

        samples = []
        with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
            futures = {pool.submit(sample, seed): seed for seed in range(1, args.samples + 1)}
            for future in concurrent.futures.as_completed(futures):
                seed = futures[future]
                try:
                    samples.append(future.result())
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
        lines += [f"samples run: {len(samples)} of {args.samples}", f"cpu seconds: {cpu:.0f}", ""]
    return failed


def cell_files(names, extracted=None):
    """Netlist of each cell, the stage's extraction in place of its schematic when given."""
    names = [name for name in names.split(",") if name]
    if extracted is None:
        return [rundeck.ROOT / "spice" / f"{name}.spice" for name in names]
    if STAGE not in names:
        raise SystemExit(f"record: --extracted needs {STAGE} among the cells")
    if not extracted.is_file():
        raise SystemExit(f"record: no extracted netlist at {extracted}, run make extract")
    return [extracted if name == STAGE else rundeck.ROOT / "spice" / f"{name}.spice"
            for name in names]


def drop_capacitors(source, patterns, target):
    """Copy a netlist without every capacitor that a pattern names, and count them.

    A pattern names a capacitor when it matches one of its terminals, or both of them
    written "A B" in either order."""
    compiled = [re.compile(pattern) for pattern in patterns]
    kept, dropped = [], {pattern: 0 for pattern in patterns}
    for line in pathlib.Path(source).read_text().splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "Cc":
            first, second = words[1], words[2]
            names = (first, second, f"{first} {second}", f"{second} {first}")
            hits = [pattern.pattern for pattern in compiled
                    if any(pattern.fullmatch(name) for name in names)]
            if hits:
                for hit in hits:
                    dropped[hit] += 1
                continue
        kept.append(line)
    idle = [pattern for pattern, count in dropped.items() if not count]
    if idle:
        raise ValueError(f"no capacitor matches {', '.join(idle)}")
    target = pathlib.Path(target)
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text("\n".join(kept) + "\n")
    return len(pathlib.Path(source).read_text().splitlines()) - len(kept)


def title(args):
    """Title line of a record, naming the netlist of the stage."""
    if args.extracted is None:
        return HEADER.format(name=args.name, target=args.target)
    try:
        netlist = args.extracted.resolve().relative_to(rundeck.ROOT)
    except ValueError:
        netlist = args.extracted
    return EXTRACTED_HEADER.format(name=args.name, target=args.target, netlist=netlist)


def main():
    parser = argparse.ArgumentParser(description="run a design review deck and record its figures")
    parser.add_argument("name", help="record name, written to doc/runs/NAME.txt")
    parser.add_argument("deck")
    parser.add_argument("runs", nargs="+", type=parse_run,
                        help="CORNER, CORNER@TEMP or a crossed corner, each with optional "
                             ":vdd=V:temp=C:res=LEVEL:cap=LEVEL")
    parser.add_argument("--cells", required=True)
    parser.add_argument("--target", required=True, help="the make target that makes this record")
    parser.add_argument("--block", help="block title, for a record that holds several blocks")
    parser.add_argument("--append", action="store_true",
                        help="add to the record instead of starting it again")
    parser.add_argument("--record", type=pathlib.Path,
                        help="write the record here instead of doc/runs/NAME.txt")
    parser.add_argument("--codes", help="comma-separated range codes to check against their ends")
    parser.add_argument("--code-span", type=parse_span, default=(0, 31))
    parser.add_argument("--code-margin", type=int, default=2)
    parser.add_argument("--samples", type=int, default=0,
                        help="mismatch samples with seeds 1 to N at each run, recorded as statistics")
    parser.add_argument("--jobs", type=int, default=1,
                        help="mismatch samples run at once, each one ngspice process")
    parser.add_argument("--group", type=parse_group, action="append", default=[],
                        help="NAME=REGEX, print the largest sigma of the matching figures")
    parser.add_argument("--extracted", type=pathlib.Path,
                        help="simulate this extraction of nh_outstage in place of its schematic")
    parser.add_argument("--drop-capacitors", action="append", default=[], metavar="REGEX",
                        help="leave out the extraction's capacitors on a net, or between two nets "
                             "written 'A B', that REGEX matches")
    args = parser.parse_args()
    if args.drop_capacitors and args.extracted is None:
        parser.error("--drop-capacitors needs --extracted")

    # Record mismatch statistics on their own
    if args.samples:
        cells = cell_files(args.cells, args.extracted)
        lines = [title(args), ""]
        failed = record_samples(args, cells, lines)
        path = args.record or rundeck.ROOT / "doc" / "runs" / f"{args.name}.txt"
        path.write_text("\n".join(lines))
        print(f"record: wrote {path}", file=sys.stderr)
        sys.exit(1 if failed else 0)

    path = args.record or rundeck.ROOT / "doc" / "runs" / f"{args.name}.txt"
    cells = cell_files(args.cells, args.extracted)
    adding = args.append and path.exists()
    head = [""] if adding else [title(args), ""]
    if args.block:
        head += [f"block: {args.block}", ""]
    folder = rundeck.ROOT / "build" / "runs" / args.name / pathlib.Path(args.deck).stem

    # Strip the named capacitors from a copy of the extraction, in a folder of its own
    if args.drop_capacitors:
        folder = folder / re.sub(r"\W+", "_", args.block or "dropped").strip("_")
        stripped = folder / "nh_outstage.spice"
        count = drop_capacitors(args.extracted, args.drop_capacitors, stripped)
        cells = [stripped if path == args.extracted else path for path in cells]
        head += [f"dropped: {count} capacitors matching {' or '.join(args.drop_capacitors)}", ""]
    failed = False

    # Write each run as it ends, so that a stopped record keeps the runs before it
    with path.open("a" if adding else "w") as record:
        record.write("\n".join(head) + "\n")
        for index, run in enumerate(args.runs):
            label = corners.label(run)
            out = folder / slug(run)
            print(f"record: {args.name} at {label}", file=sys.stderr, flush=True)
            before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
            started = time.time()
            lines = ([""] if index else []) + [f"run: {args.deck} at {label}"]
            try:
                figures = with_spans(rundeck.run(args.deck, out, corners.header(**run), cells), out)
                lines += [f"{key} = {value:g}" for key, value in figures.items()]
                if args.codes:
                    extra, misses = code_lines(figures, args.codes.split(","), args.code_span,
                                               args.code_margin)
                    lines += extra
                    failed = failed or misses > 0
            except Exception as error:
                failed = True
                lines.append(f"failed: {error}")
            cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
            lines.append(f"cpu seconds: {cpu:.0f} (wall {time.time() - started:.0f})")
            record.write("\n".join(lines) + "\n")
            record.flush()
    print(f"record: wrote {path}", file=sys.stderr)
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
