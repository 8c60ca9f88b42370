"""Training bench"""
import ctypes
import math
import os
import pathlib
import sys

import cocotb
from cocotb.task import bridge, resume
from cocotb.triggers import ClockCycles, FallingEdge

# Put this tree's package first, because vvp starts the bench in its run folder
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))

from nuthatch.ffe import SLICES
from nuthatch.training import (BAD_ARGUMENT, BAD_EYE, BUSY, CAL_DONE, CAL_FAIL, CTRL, EYE,
                               EYE_CLOSED, EYE_MISSING, EYE_OPEN, FAILED_CALIBRATION, NO_EYE,
                               NO_REPORT, OK, PRBS_EN, READ, STATUS, SWING_MV, TIMED_OUT, TIMEOUT,
                               TIMING, WRITE, Limits, Result, mode_word, open_library, setting_of,
                               settings)

LOSS_DB = 14.0
POLL_LIMIT = 100_000
SETTLE_WORDS = 1250
SHORT_TIMEOUT_WORDS = 2000

# Equal eyes whose least de-emphasis, post 1 and pre 1, lies between the other two in
# either sweep order, so that neither the first nor the last of them wins by accident
TIED = [(9, 0, 3), (10, 1, 1), (9, 3, 0)]
TIED_WINNER = (10, 1, 1)

# Status names in the log
STATUS_NAMES = {OK: "ok", FAILED_CALIBRATION: "cal_fail", TIMED_OUT: "timeout",
                BAD_EYE: "bad_eye", NO_REPORT: "no_report", BAD_ARGUMENT: "bad_argument",
                NO_EYE: "no_eye"}


class TableError(Exception):
    """An eye table that is missing, unparsed or short."""


def read_table(path, loss_db=LOSS_DB):
    """Eye height in mV by (main, post, pre) at one channel loss."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise TableError(f"{path} does not exist")
    eyes = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        fields = text.split()
        try:
            if len(fields) != 5:
                raise ValueError
            loss = float(fields[0])
            setting = tuple(int(field) for field in fields[1:4])
            eye = float(fields[4])
        except ValueError:
            raise TableError(f"{path}:{number}: cannot read '{text}'") from None
        if sum(setting) != SLICES or min(setting) < 0 or not math.isfinite(eye):
            raise TableError(f"{path}:{number}: no setting of the sweep, '{text}'")
        if abs(loss - loss_db) > 1e-9:
            continue
        if setting in eyes:
            raise TableError(f"{path}:{number}: {setting} is listed twice at {loss_db:g} dB")
        eyes[setting] = eye
    missing = [setting for setting in settings() if setting not in eyes]
    if missing:
        raise TableError(f"{path} lacks {len(missing)} settings at {loss_db:g} dB, "
                         f"first {missing[0]}")
    if not best_settings(eyes):
        raise TableError(f"{path} has no open eye at {loss_db:g} dB")
    return eyes


def best_settings(eyes):
    """Tallest open eye, and among equal eyes the least post plus pre."""
    heights = [eyes[setting] for setting in settings() if eyes[setting] > 0]
    if not heights:
        return []
    tied = [setting for setting in settings() if eyes[setting] == max(heights)]
    least = min(post + pre for _, post, pre in tied)
    return [setting for setting in tied if setting[1] + setting[2] == least]


class Bus:
    """Register accesses on the word clock, two word clocks each."""

    def __init__(self, top):
        self.top = top
        self.reads = 0
        self.writes = 0

    async def write(self, address, value):
        top = self.top
        await FallingEdge(top.CLK125)
        top.REG_ADDR.value = address
        top.REG_WDATA.value = value
        top.REG_WE.value = 1
        await FallingEdge(top.CLK125)
        top.REG_WE.value = 0
        self.writes += 1

    async def read(self, address):
        top = self.top
        await FallingEdge(top.CLK125)
        top.REG_ADDR.value = address
        await FallingEdge(top.CLK125)
        value = top.REG_RDATA.value
        if not value.is_resolvable:
            raise RuntimeError(f"register {address:#x} reads {value}")
        self.reads += 1
        return value.to_unsigned()


class FarEnd:
    """Eye reports for the split that the slices now hold, from the model's table.
    A height at or below zero in the table is a closed eye."""

    def __init__(self, top, eyes):
        self.top = top
        self.eyes = eyes
        self.reported = []
        self.absurd_at = None
        self.absurd_mv = None
        self.silent = False

    async def report(self):
        # Wait for MODE to take MODE_WORD at the next word boundary
        await ClockCycles(self.top.CLK125, 2)
        value = self.top.MODE.value
        setting = setting_of(value.to_unsigned()) if value.is_resolvable else None
        self.reported.append(setting)
        if self.silent or setting not in self.eyes:
            return EYE_MISSING, 0.0
        if self.absurd_at == len(self.reported):
            return EYE_OPEN, self.absurd_mv
        if self.eyes[setting] <= 0:
            return EYE_CLOSED, 0.0
        return EYE_OPEN, self.eyes[setting]


class Bench:
    """Checks of the training code against the register RTL."""

    def __init__(self, top, library, eyes, cases):
        self.top = top
        self.library = library
        self.eyes = eyes
        self.cases = cases
        self.bus = Bus(top)
        self.checks = 0
        self.failures = 0
        self.name = ""

    def check(self, condition, message):
        self.checks += 1
        if not condition:
            self.failures += 1
            print(f"FAIL training {self.name}: {message}", flush=True)

    def say(self, text):
        print(f"training {self.name}: {text}", flush=True)

    async def reset(self, case):
        top = self.top
        top.model.case_index.value = self.cases[case]
        top.RST_N.value = 0
        top.REG_WE.value = 0
        await ClockCycles(top.CLK250, 8, rising=False)
        top.RST_N.value = 1
        await ClockCycles(top.CLK125, 4)

    async def train(self, far_end, swing_mv=SWING_MV):
        """Run nh_train with every bus access and eye report made in the simulator."""
        errors = []
        bus = self.bus

        def read(context, address):
            try:
                return resume(bus.read)(address)
            except BaseException as error:
                errors.append(error)
                return 0

        def write(context, address, value):
            try:
                resume(bus.write)(address, value)
            except BaseException as error:
                errors.append(error)

        def eye(context, height):
            try:
                code, height[0] = resume(far_end.report)()
            except BaseException as error:
                errors.append(error)
                return EYE_MISSING
            return code

        callbacks = READ(read), WRITE(write), EYE(eye)
        limits = Limits(swing_mv, POLL_LIMIT)
        result = Result(-1, -1, -1, math.nan, 0, 0, -1)

        @bridge
        def run():
            return self.library.nh_train(None, *callbacks, ctypes.byref(limits),
                                         ctypes.byref(result))

        reads, writes = bus.reads, bus.writes
        status = await run()

        # Raise a callback's Python error here, because ctypes only prints it and returns to C
        if errors:
            raise errors[0]
        self.say(f"nh_train returned {STATUS_NAMES.get(status, status)} after "
                 f"{bus.reads - reads} reads, {bus.writes - writes} writes and "
                 f"{len(far_end.reported)} eye reports")
        return status, result

    async def mode_outputs(self):
        """MODE_WORD of the register block and MODE at the slices."""
        await ClockCycles(self.top.CLK125, 2)
        held = self.top.dut.mode_word.value
        sent = self.top.MODE.value
        return (held.to_unsigned() if held.is_resolvable else None,
                sent.to_unsigned() if sent.is_resolvable else None)

    async def good_rcal(self):
        self.name = "good_rcal"
        await self.reset("good")
        await self.bus.write(CTRL, PRBS_EN)
        far_end = FarEnd(self.top, self.eyes)
        status, result = await self.train(far_end)
        self.check(status == OK, f"status {STATUS_NAMES.get(status, status)}, not ok")

        register = await self.bus.read(STATUS)
        self.check(register & (BUSY | CAL_DONE | CAL_FAIL | TIMEOUT) == CAL_DONE,
                   f"STATUS {register:#06x} after bring-up")
        register = await self.bus.read(CTRL)
        self.check(register == PRBS_EN, f"CTRL {register:#x} after training with PRBS_EN set")

        expected = best_settings(self.eyes)
        chosen = (result.main, result.post, result.pre)
        self.say(f"chose main {chosen[0]} post {chosen[1]} pre {chosen[2]} at "
                 f"{result.eye_mv:.2f} mV, table's best {expected}")
        self.check(chosen in expected, f"chose {chosen}, table's best is {expected}")
        self.check(result.eye_mv == self.eyes.get(chosen),
                   f"result eye {result.eye_mv} mV against {self.eyes.get(chosen)} mV in the table")
        word = mode_word(*chosen) if chosen in self.eyes else None
        self.check(word is not None and (result.mode1 << 16 | result.mode0) == word,
                   f"result MODE1 {result.mode1:#x} MODE0 {result.mode0:#x} for {chosen}")

        held, sent = await self.mode_outputs()
        self.check(held == word, f"MODE_WORD {held} after training, chosen split gives {word}")
        self.check(sent == word, f"MODE {sent} after training, chosen split gives {word}")

        reported = far_end.reported
        self.check(sorted(setting for setting in reported if setting) == sorted(settings())
                   and len(reported) == len(settings()),
                   f"{len(reported)} eye reports, {len(set(reported) & set(settings()))} "
                   f"settings of the {len(settings())} in the sweep")
        self.check(result.settings_tried == len(settings()),
                   f"{result.settings_tried} settings tried")

    async def tie(self):
        self.name = "tie"
        await self.reset("good")
        eyes = dict(self.eyes)
        for setting in TIED:
            eyes[setting] = max(self.eyes.values()) + 10.0
        expected = best_settings(eyes)
        far_end = FarEnd(self.top, eyes)
        status, result = await self.train(far_end)
        chosen = (result.main, result.post, result.pre)
        self.say(f"chose main {chosen[0]} post {chosen[1]} pre {chosen[2]} among {TIED}")
        self.check(status == OK, f"status {STATUS_NAMES.get(status, status)}, not ok")
        self.check(expected == [TIED_WINNER] and chosen == TIED_WINNER,
                   f"chose {chosen} among equal eyes {TIED}")
        held, _ = await self.mode_outputs()
        self.check(held == mode_word(*TIED_WINNER), f"MODE_WORD {held} after the tie")

    async def open_rcal(self):
        self.name = "open_rcal"
        await self.reset("open")
        far_end = FarEnd(self.top, self.eyes)
        status, result = await self.train(far_end)
        await self.expect_error(status, result, FAILED_CALIBRATION)
        register = await self.bus.read(STATUS)
        self.check(register & (BUSY | CAL_DONE | CAL_FAIL | TIMEOUT) == CAL_FAIL,
                   f"STATUS {register:#06x} after bring-up")
        self.check(not far_end.reported, f"{len(far_end.reported)} eye reports asked for")

    async def time_out(self):
        self.name = "timeout"
        await self.reset("good")
        await self.bus.write(TIMING, SHORT_TIMEOUT_WORDS << 12 | SETTLE_WORDS)
        far_end = FarEnd(self.top, self.eyes)
        status, result = await self.train(far_end)
        await self.expect_error(status, result, TIMED_OUT)
        register = await self.bus.read(STATUS)
        self.check(register & (BUSY | CAL_DONE | TIMEOUT) == TIMEOUT,
                   f"STATUS {register:#06x} after the time-out")
        self.check(not far_end.reported, f"{len(far_end.reported)} eye reports asked for")

    async def expect_error(self, status, result, expected):
        """An error status, no chosen setting and every slice off."""
        self.check(status == expected, f"status {STATUS_NAMES.get(status, status)}, "
                                       f"not {STATUS_NAMES[expected]}")
        chosen = (result.main, result.post, result.pre)
        self.check(chosen not in settings() and result.mode0 == result.mode1 == 0,
                   f"result holds {chosen}, MODE1 {result.mode1:#x} MODE0 {result.mode0:#x}")
        held, sent = await self.mode_outputs()
        self.check(held == 0 and sent == 0, f"slices not off, MODE_WORD {held} MODE {sent}")

    async def absurd_eye(self, label, height_mv):
        self.name = f"eye_{label}"
        await self.reset("good")
        far_end = FarEnd(self.top, self.eyes)
        far_end.absurd_at = 5
        far_end.absurd_mv = height_mv
        status, result = await self.train(far_end)
        await self.expect_error(status, result, BAD_EYE)
        self.check(len(far_end.reported) == far_end.absurd_at,
                   f"sweep went on for {len(far_end.reported)} reports")

    async def no_report(self):
        self.name = "no_report"
        await self.reset("good")
        far_end = FarEnd(self.top, self.eyes)
        far_end.silent = True
        status, result = await self.train(far_end)
        await self.expect_error(status, result, NO_REPORT)

    async def all_closed(self):
        self.name = "all_closed"
        await self.reset("good")
        far_end = FarEnd(self.top, {setting: -1.0 for setting in self.eyes})
        status, result = await self.train(far_end)
        await self.expect_error(status, result, NO_EYE)
        self.check(len(far_end.reported) == len(settings()),
                   f"{len(far_end.reported)} eye reports in a closed sweep")


@cocotb.test()
async def training(top):
    library_path = pathlib.Path(os.environ["NH_TRAIN_LIBRARY"])
    table_path = pathlib.Path(os.environ["NH_TRAIN_TABLE"])
    cases = {"good": int(cocotb.plusargs["good_case"]), "open": int(cocotb.plusargs["open_case"])}
    eyes = read_table(table_path)
    library = open_library(library_path)
    print(f"training: {library_path.name} against the register RTL, {len(eyes)} settings "
          f"at {LOSS_DB:g} dB from {table_path}", flush=True)

    bench = Bench(top, library, eyes, cases)
    await bench.good_rcal()
    await bench.tie()
    await bench.open_rcal()
    await bench.time_out()
    await bench.absurd_eye("zero", 0.0)
    await bench.absurd_eye("negative", -5.0)
    await bench.absurd_eye("too_tall", SWING_MV + 1.0)
    await bench.no_report()
    await bench.all_closed()

    print(f"TRAINING checks={bench.checks} failures={bench.failures}", flush=True)
