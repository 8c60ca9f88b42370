"""Training library shim"""
import argparse
import ctypes
import math
import pathlib
import subprocess
import sys

import numpy as np

from nuthatch import ffe
from nuthatch.rundeck import ROOT

LIBRARY = ROOT / "build" / "train" / "libnh_train.so"
SOURCES = (ROOT / "train" / "nh_train.c", ROOT / "train" / "nh_train.h")

# Registers and their bits, as rtl/nh_regs.sv and train/nh_train.h have them
ID, CTRL, STATUS, CAL, MODE0, MODE1, TIMING = range(7)
START, PRBS_EN, APPLY = 0x1, 0x2, 0x4
BUSY, CAL_DONE, CAL_FAIL, TIMEOUT, RANGE_END = 0x1, 0x2, 0x4, 0x8, 0x10
ID_VALUE = 0x4E480001
MODE_CODES = {0: "off", 1: "pre", 2: "main", 3: "post"}

# Status codes of nh_train
OK, FAILED_CALIBRATION, TIMED_OUT, BAD_EYE, NO_REPORT, BAD_ARGUMENT, NO_EYE = range(0, -7, -1)
EYE_OPEN, EYE_CLOSED, EYE_MISSING = 0, 1, 2

SWING_MV = 1800.0
POLL_LIMIT = 1000
MAX_POST = 10
MAX_PRE = 3


class TrainingError(RuntimeError):
    pass


def say(text):
    sys.stderr.write(f"training: {text}\n")
    sys.stderr.flush()


class Limits(ctypes.Structure):
    _fields_ = [("swing_mv", ctypes.c_double), ("poll_limit", ctypes.c_uint32)]


class Result(ctypes.Structure):
    _fields_ = [("main", ctypes.c_int), ("post", ctypes.c_int), ("pre", ctypes.c_int),
                ("eye_mv", ctypes.c_double), ("mode0", ctypes.c_uint32),
                ("mode1", ctypes.c_uint32), ("settings_tried", ctypes.c_int)]


READ = ctypes.CFUNCTYPE(ctypes.c_uint32, ctypes.c_void_p, ctypes.c_uint32)
WRITE = ctypes.CFUNCTYPE(None, ctypes.c_void_p, ctypes.c_uint32, ctypes.c_uint32)
EYE = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_void_p, ctypes.POINTER(ctypes.c_double))


def load(path=LIBRARY):
    """The training library, refused when it is missing or older than its sources."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TrainingError(f"{path} is missing, build it with make train")
    built = path.stat().st_mtime
    stale = [source.name for source in SOURCES if source.stat().st_mtime > built]
    if stale:
        raise TrainingError(f"{path} is older than {', '.join(stale)}, rebuild it with make train")
    return open_library(path)


def open_library(path):
    """The training library at path with its functions' prototypes set."""
    library = ctypes.CDLL(str(path))
    library.nh_train.argtypes = [ctypes.c_void_p, READ, WRITE, EYE, ctypes.POINTER(Limits),
                                 ctypes.POINTER(Result)]
    library.nh_train.restype = ctypes.c_int
    library.nh_train_modes.argtypes = [ctypes.c_int] * 3 + [ctypes.POINTER(ctypes.c_uint32)] * 2
    library.nh_train_modes.restype = None
    library.nh_train_status_name.argtypes = [ctypes.c_int]
    library.nh_train_status_name.restype = ctypes.c_char_p
    return library


def mode_word(main, post, pre):
    """MODE_WORD of a split from nuthatch/ffe.py's slice order, slice 0 in the lowest bits."""
    word = 0
    for index, (m1, m0) in enumerate(ffe.mode_codes(main, post, pre)):
        word |= (2 * m1 + m0) << (2 * index)
    return word


def split_of(word):
    """Counts of main, post and pre slices in a MODE_WORD."""
    names = [MODE_CODES[(word >> (2 * index)) & 3] for index in range(ffe.SLICES)]
    return {cursor: names.count(cursor) for cursor in ("main", "post", "pre")}


def setting_of(word):
    """(main, post, pre) of a MODE_WORD laid out as mode_word lays it, else None."""
    main = post = pre = 0
    for index in range(ffe.SLICES):
        name = MODE_CODES[(word >> (2 * index)) & 3]
        if name == "main" and post == pre == 0 and index == main:
            main += 1
        elif name == "post" and pre == 0 and index == main + post:
            post += 1
        elif name == "pre" and index == main + post + pre:
            pre += 1
        elif name != "off":
            return None
    if word >> (2 * ffe.SLICES) or main + post + pre != ffe.SLICES:
        return None
    return main, post, pre


def settings():
    """Splits of the sweep in the order that the training visits them."""
    return [(ffe.SLICES - post - pre, post, pre) for pre in range(MAX_PRE + 1)
            for post in range(MAX_POST + 1) if ffe.SLICES - post - pre >= 1]


def deemphasis_db(main, post, pre):
    """Peak of the FIR against its level in a long run, in dB.

    With no pre slices this is 20 log10((M + P) / M), the slice ratio.
    """
    weights = ffe.taps(main, post, pre)
    return 20 * math.log10(np.sum(np.abs(weights)) / np.sum(weights))


class Registers:
    """Register model of the IP, bring-up answered as nh_cal_seq answers it.

    outcome is what the sequencer reaches after busy_reads STATUS reads: "done",
    "fail" (CAL_FAIL), "timeout" (CAL_FAIL and TIMEOUT) or "stuck" (BUSY for ever).
    """

    def __init__(self, outcome="done", busy_reads=3, prbs_en=False, calibrated=False):
        if outcome not in ("done", "fail", "timeout", "stuck"):
            raise ValueError(f"no outcome {outcome!r}")
        self.outcome = outcome
        self.busy_reads = busy_reads
        self.prbs_en = prbs_en
        self.mode0 = self.mode1 = 0
        self.timing = 0
        self.busy = False
        self.flags = CAL_DONE if calibrated else 0
        self.word = mode_word(12, 0, 0) if calibrated else 0
        self.countdown = 0
        self.accesses = []
        self.applied = []

    def read(self, address):
        value = 0
        if address == ID:
            value = ID_VALUE
        elif address == CTRL:
            value = PRBS_EN if self.prbs_en else 0
        elif address == STATUS:
            value = self.status()
        elif address == MODE0:
            value = self.mode0
        elif address == MODE1:
            value = self.mode1
        elif address == TIMING:
            value = self.timing
        self.accesses.append(("read", address, value))
        return value

    def status(self):
        if self.busy:
            if self.countdown == 0 and self.outcome != "stuck":
                self.finish()
            else:
                self.countdown = max(self.countdown - 1, 0)
        return (BUSY if self.busy else 0) | self.flags

    def finish(self):
        self.busy = False
        self.flags = {"done": CAL_DONE, "fail": CAL_FAIL, "timeout": CAL_FAIL | TIMEOUT}[
            self.outcome]
        if self.outcome == "done":
            self.load()

    def load(self):
        self.word = self.mode1 << 16 | self.mode0
        self.applied.append(self.word)

    def write(self, address, value):
        self.accesses.append(("write", address, value))
        if address == CTRL:
            strobe = value & (START | APPLY)
            self.prbs_en = bool(value & PRBS_EN) or (bool(strobe) and self.prbs_en)
            if value & START:
                self.busy, self.flags, self.word = True, 0, 0
                self.countdown = self.busy_reads
            elif value & APPLY and self.flags & CAL_DONE:
                self.load()
        elif address == MODE0:
            self.mode0 = value & 0xFFFF
        elif address == MODE1:
            self.mode1 = value & 0xFF
        elif address == TIMING:
            self.timing = value


def run(registers, report, library=None, swing_mv=SWING_MV, poll_limit=POLL_LIMIT):
    """nh_train on a register model, report() giving (code, height_mv) for the applied setting.

    Returns the status and the result's fields.
    """
    library = library or load()
    raised = []

    # Catch errors in the callbacks, because ctypes would print them and hand C a zero
    def guarded(function, fallback):
        def call(*arguments):
            if raised:
                return fallback
            try:
                return function(*arguments)
            except Exception as error:
                raised.append(error)
                return fallback
        return call

    def read(context, address):
        return registers.read(address)

    def write(context, address, value):
        registers.write(address, value)

    def eye(context, height):
        code, height_mv = report()
        height[0] = height_mv
        return code

    callbacks = (READ(guarded(read, 0)), WRITE(guarded(write, None)),
                 EYE(guarded(eye, EYE_MISSING)))
    limits = Limits(swing_mv, poll_limit)
    result = Result()
    status = library.nh_train(None, *callbacks, ctypes.byref(limits), ctypes.byref(result))
    if raised:
        raise raised[0]
    fields = {name: getattr(result, name) for name, _ in Result._fields_}
    return status, fields


def status_name(status, library=None):
    return (library or load()).nh_train_status_name(status).decode()


# eye table
def write_trace(path, lines, header=()):
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = [f"# {line}" for line in header]
    text += ["# loss_db main post pre eye_mv"]
    text += [f"{loss:g} {main} {post} {pre} {eye_mv:.2f}" for loss, main, post, pre, eye_mv in lines]
    path.write_text("\n".join(text) + "\n")


def read_trace(path):
    """Lines of an eye table as (loss_db, main, post, pre, eye_mv), each checked."""
    lines = []
    for number, text in enumerate(pathlib.Path(path).read_text().splitlines(), start=1):
        if not text.strip() or text.lstrip().startswith("#"):
            continue
        fields = text.split()
        try:
            loss, eye_mv = float(fields[0]), float(fields[4])
            main, post, pre = (int(field) for field in fields[1:4])
        except (ValueError, IndexError):
            raise TrainingError(f"{path}:{number}: not loss_db main post pre eye_mv: {text!r}")
        if len(fields) != 5 or not math.isfinite(eye_mv) or main + post + pre != ffe.SLICES:
            raise TrainingError(f"{path}:{number}: not a setting of the sweep: {text!r}")
        lines.append((loss, main, post, pre, eye_mv))
    if not lines:
        raise TrainingError(f"{path} holds no setting")
    return lines


def table(folder, out):
    """Eye table of a model bench run, every setting of the sweep at each line."""
    lines = read_trace(pathlib.Path(folder) / "training" / "eyes.txt")
    for loss in sorted({line[0] for line in lines}):
        found = [line[1:4] for line in lines if line[0] == loss]
        if found != settings():
            raise TrainingError(f"the run's {loss:g} dB sweep is not the training's sweep")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                            capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             check=True, capture_output=True, text=True).stdout.strip()
    header = ["Generated by make training-table: signoff sim signoff/nuthatch.toml model "
              "--corner tt, then",
              f"python3 -m nuthatch.training table {folder} {out}",
              f"on commit {commit}{' with local changes' if changed else ''}. Model eye height "
              "at 1e-12 (mV) of each setting,",
              "2 mV rms noise, 2 ps rms jitter and the pulse run's duty-cycle error. An eye_mv "
              "at or below 0 is a closed eye."]
    write_trace(out, lines, header)
    say(f"wrote {len(lines)} settings to {out}")


def plot(path, out, title):
    """Eye height of each setting in the order of the sweep, one trace a line."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    lines = read_trace(path)
    order = settings()
    figure, axis = plt.subplots(figsize=(5.5, 3.2), dpi=100)
    for loss, colour in zip(sorted({line[0] for line in lines}), ("tab:green", "tab:blue",
                                                                  "tab:red")):
        eyes = {line[1:4]: line[4] for line in lines if line[0] == loss}
        heights = [eyes.get(split, math.nan) for split in order]
        best = max(range(len(order)), key=lambda index: (heights[index], -sum(order[index][1:])))
        axis.plot(range(len(order)), heights, ".-", color=colour, linewidth=0.8, markersize=3,
                  label=f"{loss:g} dB, picks {'/'.join(map(str, order[best]))} (main/post/pre)")
        axis.plot(best, heights[best], "o", color=colour, fillstyle="none")
    starts = [index for index, split in enumerate(order) if split[1] == 0]
    axis.set_xticks(starts)
    axis.set_xticklabels([f"pre {order[index][2]}" for index in starts], fontsize=7)
    axis.axhline(0, color="grey", linewidth=0.5)
    axis.set_xlabel("setting in sweep order, post 0 up within each pre")
    axis.set_ylabel("eye height at 1e-12 (mV), closed below 0", fontsize=8)
    axis.set_title(title, fontsize=8)
    axis.legend(fontsize=7)
    axis.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out)
    plt.close(figure)
    say(f"wrote {out}")


def main():
    parser = argparse.ArgumentParser(description="link training on the model")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("table", help="eye table of a model bench run folder")
    command.add_argument("folder")
    command.add_argument("out")
    command = commands.add_parser("plot", help="eye height of each setting from an eye table")
    command.add_argument("table")
    command.add_argument("out")
    command.add_argument("--title", default="model eyes of the training sweep")
    args = parser.parse_args()
    try:
        if args.command == "table":
            table(args.folder, args.out)
        else:
            plot(args.table, args.out, args.title)
    except (TrainingError, OSError, subprocess.CalledProcessError) as error:
        print(f"training: failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
