"""Training code through its shim"""
import math
import os

import numpy as np
import pytest

from nuthatch import ffe, model, training

SWEEP = training.settings()


@pytest.fixture(scope="module")
def library():
    return training.load()


def far_end(registers, heights, default=100.0):
    """Eye reports looked up by the split that the registers hold, each kept in order."""
    asked = []

    def report():
        split = training.split_of(registers.word)
        key = (split["main"], split["post"], split["pre"])
        asked.append(key)
        height = heights(key) if callable(heights) else heights.get(key, default)
        if height is None:
            return training.EYE_MISSING, 0.0
        if isinstance(height, str):
            return training.EYE_CLOSED, 0.0
        return training.EYE_OPEN, height
    return report, asked


def writes(registers, address):
    return [value for kind, where, value in registers.accesses
            if kind == "write" and where == address]


def test_sweep_order_and_count():
    print("the sweep holds post 0 to 10 and pre 0 to 3 with at least one main, 41 settings")
    assert len(SWEEP) == 41
    assert SWEEP[0] == (12, 0, 0) and SWEEP[-1] == (1, 8, 3)
    assert all(main >= 1 and main + post + pre == 12 for main, post, pre in SWEEP)


@pytest.mark.parametrize("split", [(12, 0, 0), (4, 7, 1), (1, 11, 0), (1, 8, 3), (6, 3, 2),
                                   (9, 0, 3)])
def test_mode_words_match_mode_codes(library, split):
    print(f"nh_train_modes against ffe.mode_codes for {split}")
    mode0, mode1 = training.ctypes.c_uint32(), training.ctypes.c_uint32()
    library.nh_train_modes(*split, training.ctypes.byref(mode0), training.ctypes.byref(mode1))
    codes = [2 * m1 + m0 for m1, m0 in ffe.mode_codes(*split)]
    assert mode0.value == sum(code << (2 * index) for index, code in enumerate(codes[:8]))
    assert mode1.value == sum(code << (2 * index) for index, code in enumerate(codes[8:]))
    assert training.split_of(mode1.value << 16 | mode0.value) == dict(zip(("main", "post", "pre"),
                                                                          split))


@pytest.mark.parametrize("split", [(12, 0, 0), (9, 3, 0), (1, 10, 1), (1, 8, 3), (5, 4, 3)])
def test_mode_word_round_trip(split):
    word = training.mode_word(*split)
    print(f"main {split[0]} post {split[1]} pre {split[2]}: {word:06x}")
    assert training.setting_of(word) == split
    assert training.split_of(word) == dict(zip(("main", "post", "pre"), split))


def test_setting_of_refuses_other_words():
    print("a word out of the training's slice order, short of twelve or too wide has no setting")
    good = training.mode_word(8, 3, 1)
    assert training.setting_of(0) is None
    assert training.setting_of(good & ~0x3) is None
    assert training.setting_of(good ^ 0x3 << 20) is None
    assert training.setting_of(training.mode_word(9, 0, 3) ^ 0x2 << 20) is None
    assert training.setting_of(good | 1 << 24) is None


def test_swing_is_the_model_swing():
    print("eye reports are bounded by the model's full swing")
    assert training.SWING_MV == 1e3 * model.SWING


def test_bring_up_then_sweep(library):
    print("bring-up from stale flags with PRBS on, then every setting once, tallest applied")
    registers = training.Registers(prbs_en=True, calibrated=True, busy_reads=4)
    heights = {split: 100.0 + index for index, split in enumerate(SWEEP)}
    heights[(7, 4, 1)] = 900.0
    report, asked = far_end(registers, heights)
    status, result = training.run(registers, report, library)
    assert status == training.OK
    assert (result["main"], result["post"], result["pre"]) == (7, 4, 1)
    assert result["eye_mv"] == 900.0
    assert result["settings_tried"] == 41 and asked == SWEEP

    # START first, then STATUS until CAL_DONE, no mode written before
    first_write = next(access for access in registers.accesses if access[0] == "write")
    assert first_write[1:] == (training.CTRL, training.START | training.PRBS_EN)
    polls = [access for access in registers.accesses[:registers.accesses.index(first_write) + 10]
             if access[:2] == ("read", training.STATUS)]
    assert [value & training.BUSY for _, _, value in polls[:4]] == [training.BUSY] * 4
    assert polls[4][2] == training.CAL_DONE

    # Every CTRL write keeps PRBS_EN, and the chosen word is applied last
    assert all(value & training.PRBS_EN for value in writes(registers, training.CTRL))
    assert registers.prbs_en
    assert registers.accesses[-1] == ("write", training.CTRL, training.APPLY | training.PRBS_EN)
    assert registers.word == training.mode_word(7, 4, 1)
    assert registers.word == result["mode1"] << 16 | result["mode0"]
    assert registers.applied[1:-1] == [training.mode_word(*split) for split in SWEEP]


def test_prbs_stays_off(library):
    print("a lane with PRBS off keeps it off through training")
    registers = training.Registers()
    report, _ = far_end(registers, {})
    status, _ = training.run(registers, report, library)
    assert status == training.OK
    assert not any(value & training.PRBS_EN for value in writes(registers, training.CTRL))


@pytest.mark.parametrize("tied, expected", [
    ({(6, 6, 0): 500.0, (9, 2, 1): 500.0}, (9, 2, 1)),
    ({(9, 2, 1): 500.0, (6, 6, 0): 500.0, (10, 2, 0): 500.0}, (10, 2, 0)),
    ({(1, 8, 3): 500.0, (1, 11, 0): 500.0, (2, 10, 0): 500.0}, (2, 10, 0)),
    ({}, (12, 0, 0)),
])
def test_tie_takes_less_deemphasis(library, tied, expected):
    print(f"equal eyes at {sorted(tied)} pick {expected}")
    registers = training.Registers()
    report, _ = far_end(registers, tied, default=100.0 if tied else 300.0)
    status, result = training.run(registers, report, library)
    assert status == training.OK
    assert (result["main"], result["post"], result["pre"]) == expected
    assert registers.word == training.mode_word(*expected)


def test_taller_eye_beats_less_deemphasis(library):
    print("a taller eye wins over less de-emphasis, by a hair in both orders")
    for taller, other in (((6, 6, 0), (9, 2, 1)), ((9, 2, 1), (6, 6, 0))):
        registers = training.Registers()
        report, _ = far_end(registers, {taller: 500.001, other: 500.0})
        status, result = training.run(registers, report, library)
        assert status == training.OK
        assert (result["main"], result["post"], result["pre"]) == taller


def test_closed_eyes_are_passed_over(library):
    print("closed eyes are never chosen, and all closed is an error with every slice off")
    registers = training.Registers()
    report, _ = far_end(registers, lambda split: "closed" if split[1] < 5 else 50.0 + split[2])
    status, result = training.run(registers, report, library)
    assert status == training.OK
    assert (result["main"], result["post"], result["pre"]) == (4, 5, 3)

    registers = training.Registers()
    report, _ = far_end(registers, lambda split: "closed")
    status, result = training.run(registers, report, library)
    assert status == training.NO_EYE
    assert registers.word == 0 and registers.applied[-1] == 0
    assert result["main"] == result["mode0"] == result["mode1"] == 0


def assert_nothing_chosen(result):
    assert result["main"] == result["post"] == result["pre"] == 0
    assert result["mode0"] == result["mode1"] == 0
    assert result["eye_mv"] == 0


@pytest.mark.parametrize("outcome, expected", [("fail", training.FAILED_CALIBRATION),
                                               ("timeout", training.TIMED_OUT),
                                               ("stuck", training.TIMED_OUT)])
def test_bring_up_errors_write_no_mode(library, outcome, expected):
    print(f"bring-up that ends {outcome} returns {expected} and writes no mode")
    registers = training.Registers(outcome=outcome, calibrated=True)
    report, asked = far_end(registers, {})
    status, result = training.run(registers, report, library, poll_limit=50)
    assert status == expected
    assert_nothing_chosen(result)
    assert asked == []
    assert writes(registers, training.MODE0) == writes(registers, training.MODE1) == []
    assert writes(registers, training.CTRL) == [training.START]
    assert registers.word == 0 and registers.applied == []
    polls = [access for access in registers.accesses if access[:2] == ("read", training.STATUS)]
    assert len(polls) == (50 if outcome == "stuck" else 4)


@pytest.mark.parametrize("bad, expected", [
    (0.0, training.BAD_EYE), (-20.0, training.BAD_EYE), (training.SWING_MV + 1, training.BAD_EYE),
    (math.nan, training.BAD_EYE), (math.inf, training.BAD_EYE), (None, training.NO_REPORT),
])
def test_absurd_report_ends_with_every_slice_off(library, bad, expected):
    print(f"an eye report of {bad} in mid-sweep returns {expected}, every slice off")
    registers = training.Registers()
    report, asked = far_end(registers, {(5, 6, 1): bad, (8, 0, 0): 1000.0})
    status, result = training.run(registers, report, library)
    assert status == expected
    assert_nothing_chosen(result)
    assert asked[-1] == (5, 6, 1) and len(asked) == SWEEP.index((5, 6, 1)) + 1
    assert registers.accesses[-3:] == [("write", training.MODE0, 0), ("write", training.MODE1, 0),
                                       ("write", training.CTRL, training.APPLY)]
    assert registers.word == 0


def test_swing_is_the_tallest_believable_eye(library):
    print("an eye exactly at the swing stands, and the swing limit is the one passed")
    registers = training.Registers()
    report, _ = far_end(registers, {(8, 4, 0): training.SWING_MV})
    status, result = training.run(registers, report, library)
    assert status == training.OK and result["eye_mv"] == training.SWING_MV

    registers = training.Registers()
    report, _ = far_end(registers, {(8, 4, 0): 600.0})
    status, _ = training.run(registers, report, library, swing_mv=500.0)
    assert status == training.BAD_EYE


def test_bad_arguments(library):
    print("a zero poll limit or swing is refused before any access")
    for swing, polls in ((training.SWING_MV, 0), (0.0, 100), (math.nan, 100)):
        registers = training.Registers()
        report, _ = far_end(registers, {})
        status, _ = training.run(registers, report, library, swing_mv=swing, poll_limit=polls)
        assert status == training.BAD_ARGUMENT
        assert registers.accesses == []


def test_callback_error_is_raised(library):
    print("an error inside an eye report reaches the caller")
    registers = training.Registers()

    def report():
        raise KeyError("far end lost")

    with pytest.raises(KeyError, match="far end lost"):
        training.run(registers, report, library)


def test_stale_or_missing_library_is_refused(tmp_path):
    print("a missing library, or one older than its sources, fails to load")
    with pytest.raises(training.TrainingError, match="missing"):
        training.load(tmp_path / "libnh_train.so")
    stale = tmp_path / "libnh_train.so"
    stale.write_bytes(b"")
    newest = max(source.stat().st_mtime for source in training.SOURCES)
    os.utime(stale, (newest - 10, newest - 10))
    with pytest.raises(training.TrainingError, match="older"):
        training.load(stale)


@pytest.mark.parametrize("split, expected", [((4, 8, 0), 9.54), ((1, 11, 0), 21.58),
                                             ((12, 0, 0), 0.0), ((6, 3, 3), 6.02)])
def test_deemphasis_known_answers(split, expected):
    print(f"de-emphasis of {split} is {expected} dB")
    assert training.deemphasis_db(*split) == pytest.approx(expected, abs=0.01)


def edge_pulses():
    """Near-end slice pulses with 80 ps edges, 0.15 V for one UI, main, post and pre alike."""
    time = np.arange(40 * model.PHASES) * model.STEP - 6 * model.UI
    rise = np.clip(time / 80e-12 + 0.5, 0, 1)
    fall = np.clip((time - model.UI) / 80e-12 + 0.5, 0, 1)
    pulse = 0.15 / 12 * (rise - fall)
    return {cursor: pulse for cursor in ("main", "post", "pre")}


def hold(registers, main, post, pre):
    word = training.mode_word(main, post, pre)
    registers.write(training.MODE0, word & 0xFFFF)
    registers.write(training.MODE1, word >> 16)
    registers.write(training.CTRL, training.APPLY)


def test_model_eye_reports_follow_the_registers():
    print("the model's report is the statistical eye's height of the split in MODE_WORD")
    near = edge_pulses()
    registers = training.Registers()
    far_end = model.ModelEye(registers, near, 3.0, 14.0)
    assert far_end.report()[0] == training.EYE_MISSING
    registers.flags = training.CAL_DONE
    hold(registers, 5, 6, 1)
    code, height = far_end.report()
    expected = model.line_figures(near, 3.0, 14.0, {"main": 5, "post": 6, "pre": 1})
    assert code == training.EYE_OPEN
    assert height == pytest.approx(1e3 * expected["height"], abs=0.01)
    assert far_end.trace == [(14.0, 5, 6, 1, height)]

    print("with no de-emphasis the 14 dB eye is closed")
    hold(registers, 12, 0, 0)
    code, height = far_end.report()
    assert code == training.EYE_CLOSED and height <= 0


def test_trace_round_trip_and_garbled_lines(tmp_path):
    print("an eye table reads back, and a garbled line fails")
    path = tmp_path / "eyes.txt"
    lines = [(14.0, 4, 7, 1, 321.5), (6.0, 12, 0, 0, -3.25)]
    training.write_trace(path, lines, ["made here"])
    assert training.read_trace(path) == lines
    for garbled in ("14 4 7 1", "14 4 7 x 321.5", "14 4 7 2 321.5", "14 4 7 1 nan",
                    "14 4 7 1 321.5 9"):
        path.write_text(f"# loss_db main post pre eye_mv\n{garbled}\n")
        with pytest.raises(training.TrainingError):
            training.read_trace(path)
    path.write_text("# nothing\n")
    with pytest.raises(training.TrainingError, match="no setting"):
        training.read_trace(path)


def test_committed_eye_table(library):
    print("tests/cases/training_eyes.txt holds every setting at 6, 14 and 17 dB, and the C "
          "code picks the table's own tallest eye")
    lines = training.read_trace(training.ROOT / "tests" / "cases" / "training_eyes.txt")
    for loss in (6.0, 14.0, 17.0):
        eyes = {line[1:4]: line[4] for line in lines if line[0] == loss}
        assert list(eyes) == SWEEP
        registers = training.Registers()
        report, _ = far_end(registers, lambda split: eyes[split] if eyes[split] > 0 else "closed")
        status, result = training.run(registers, report, library)
        assert status == training.OK
        best = max(SWEEP, key=lambda split: (eyes[split], -split[1] - split[2]))
        assert (result["main"], result["post"], result["pre"]) == best


def test_bench_rows_from_trained_lines(tmp_path, monkeypatch):
    print("model bench rows: the 14 dB error rate, the drop from 6 dB, and the trace written")
    splits = {6.0: (9, 3, 0), 14.0: (4, 8, 0), 17.0: (1, 11, 0)}

    def trained(found, loss, library):
        main, post, pre = splits[loss]
        return {"main": main, "post": post, "pre": pre, "eye_mv": 100.0 + loss,
                "log10_ber": -20.0 - loss, "deemph_db": training.deemphasis_db(main, post, pre),
                "trace": [(loss, main, post, pre, 100.0 + loss)], "cpu_seconds": 2.0}

    monkeypatch.setattr(model, "train_line", trained)
    rows = dict(model.training_figures({}, trace=tmp_path / "eyes.txt"))
    assert float(rows["log10_ber"]) == pytest.approx(-34.0)
    assert float(rows["deemph_drop_db"]) == pytest.approx(9.54 - 2.50, abs=0.01)
    assert rows["trained_main_17db"] == "1" and rows["trained_post_14db"] == "8"
    assert float(rows["trained_eye_height_6db_mv"]) == pytest.approx(106.0)
    assert float(rows["training_cpu_seconds"]) == 6
    assert [line[0] for line in training.read_trace(tmp_path / "eyes.txt")] == [6.0, 14.0, 17.0]
    with pytest.raises(training.TrainingError, match="6 and 14"):
        model.training_figures({}, losses=(14.0, 17.0))


def test_train_line_fails_on_an_error_status(monkeypatch, library):
    print("a training that ends in an error, or has no pulses, fails with no split")
    with pytest.raises(training.TrainingError, match="pulse run"):
        model.train_line(None, 14.0, library)

    class Silent:
        def __init__(self, registers, near, dcd_ps, loss):
            self.trace = []

        def report(self):
            return training.EYE_MISSING, 0.0

    monkeypatch.setattr(model, "ModelEye", Silent)
    with pytest.raises(training.TrainingError, match="no eye report"):
        model.train_line({"pulses": {}, "dcd_ps": 0.0}, 14.0, library)


def test_train_line_with_every_eye_closed(monkeypatch, library):
    print("every eye closed, or an absurd report: every slice off and an error rate of one half")

    def reporting(answer):
        class Reporter:
            def __init__(self, registers, near, dcd_ps, loss):
                self.trace = []

            def report(self):
                return answer
        return Reporter

    for answer, status in (((training.EYE_CLOSED, 0.0), "every eye closed"),
                           ((training.EYE_OPEN, -5.0), "out of range")):
        monkeypatch.setattr(model, "ModelEye", reporting(answer))
        found = model.train_line({"pulses": {}, "dcd_ps": 0.0}, 14.0, library)
        assert status in found["failed"]
        assert (found["main"], found["post"], found["pre"]) == (0, 0, 0)
        assert found["log10_ber"] == pytest.approx(-0.30103, abs=1e-5)
        assert found["deemph_db"] is None


def test_bench_rows_with_a_failed_line(tmp_path, monkeypatch):
    print("a 14 dB line that trained to nothing fails training_ber and gives no drop")

    def trained(found, loss, library):
        if loss == 14.0:
            return {"main": 0, "post": 0, "pre": 0, "eye_mv": 0.0, "log10_ber": math.log10(0.5),
                    "width_ui": 0.0, "deemph_db": None, "trace": [], "cpu_seconds": 1.0,
                    "failed": "every eye closed"}
        return {"main": 9, "post": 3, "pre": 0, "eye_mv": 500.0, "log10_ber": -40.0,
                "deemph_db": training.deemphasis_db(9, 3, 0), "trace": [], "cpu_seconds": 1.0}

    monkeypatch.setattr(model, "train_line", trained)
    rows = dict(model.training_figures({}))
    assert float(rows["log10_ber"]) == pytest.approx(-0.30, abs=0.005)
    assert "deemph_drop_db" not in rows and "trained_deemph_14db_db" not in rows
    assert rows["trained_main_14db"] == "0" and rows["trained_main_6db"] == "9"
