"""Training bench table, mode words and parsers"""
import importlib.util
import pathlib
import subprocess
import sys

import pytest

from nuthatch import ffe, logic

ROOT = pathlib.Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("training_bench",
                                              ROOT / "tests" / "cocotb" / "training_bench.py")
training_bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(training_bench)

RUN = """training: libnh_train.so against the register RTL, 41 settings at 14 dB
training good_rcal: nh_train returned ok after 5051 reads, 127 writes and 41 eye reports
FAIL training tie: chose (9, 0, 3) among equal eyes
TRAINING checks=27 failures=1
"""


def table_lines(height=lambda main, post, pre: 300.0 - 10 * abs(post - 3) - 20 * pre):
    """A whole sweep at 6 and 14 dB, tallest at post 3 and pre 0 on 14 dB."""
    lines = ["# made by table_lines() in tests/test_training_bench.py",
             "# loss_db main post pre eye_mv"]
    for loss in (6, 14):
        for main, post, pre in training_bench.sweep():
            eye = height(main, post, pre) if loss == 14 else 400.0 - post
            lines.append(f"{loss} {main} {post} {pre} {eye:.3f}")
    return lines


def write_table(tmp_path, lines):
    path = tmp_path / "eyes.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_sweep_has_every_setting():
    settings = training_bench.sweep()
    print(f"\n{len(settings)} settings")
    assert len(settings) == 41
    assert (12, 0, 0) in settings and (1, 10, 1) in settings and (1, 8, 3) in settings
    assert all(main >= 1 and main + post + pre == 12 for main, post, pre in settings)


def test_table_reads_one_loss(tmp_path):
    eyes = training_bench.read_table(write_table(tmp_path, table_lines()))
    assert len(eyes) == 41
    assert eyes[(9, 3, 0)] == 300.0
    assert training_bench.best_settings(eyes) == [(9, 3, 0)]


@pytest.mark.parametrize("change", [
    ("14 9 3 0 300.000", "14 9 3 0"),
    ("14 9 3 0 300.000", "14 9 3 0 tall"),
    ("14 9 3 0 300.000", "14 9 3 1 300.000"),
    ("14 9 3 0 300.000", "14 9 3 0 nan"),
    ("14 9 3 0 300.000", "# 14 9 3 0 300.000"),
    ("14 8 3 1 280.000", "14 9 3 0 280.000"),
])
def test_table_refuses_bad_lines(tmp_path, change):
    lines = [line.replace(*change) for line in table_lines()]
    print(f"\ntable with {change[0]!r} changed to {change[1]!r}")
    with pytest.raises(training_bench.TableError):
        training_bench.read_table(write_table(tmp_path, lines))


def test_missing_table_is_an_error(tmp_path):
    with pytest.raises(training_bench.TableError):
        training_bench.read_table(tmp_path / "none.txt")


def test_tie_takes_least_deemphasis(tmp_path):
    eyes = training_bench.read_table(write_table(tmp_path, table_lines(lambda *_: 200.0)))
    assert training_bench.best_settings(eyes) == [(12, 0, 0)]
    for setting in training_bench.TIED:
        eyes[setting] = 250.0
    assert training_bench.best_settings(eyes) == [training_bench.TIED_WINNER]


def test_closed_eyes_never_win(tmp_path):
    lines = table_lines(lambda main, post, pre: -50.0 if post == 3 else 100.0 + post)
    eyes = training_bench.read_table(write_table(tmp_path, lines))
    assert training_bench.best_settings(eyes) == [(2, 10, 0)]
    closed = table_lines(lambda *_: -1.0)
    with pytest.raises(training_bench.TableError):
        training_bench.read_table(write_table(tmp_path, closed))


def test_mode_word_follows_ffe_codes():
    for main, post, pre in [(12, 0, 0), (9, 3, 0), (1, 10, 1), (1, 8, 3), (5, 4, 3)]:
        word = training_bench.mode_word(main, post, pre)
        packed = sum((high << 1 | low) << (2 * slice)
                     for slice, (high, low) in enumerate(ffe.mode_codes(main, post, pre)))
        print(f"main {main} post {post} pre {pre}: {word:06x}")
        assert word == packed
        assert training_bench.decode_mode(word) == (main, post, pre)


def test_decode_refuses_other_words():
    good = training_bench.mode_word(8, 3, 1)
    assert training_bench.decode_mode(0) is None
    assert training_bench.decode_mode(good & ~0x3) is None
    assert training_bench.decode_mode(good ^ 0x3 << 20) is None
    assert training_bench.decode_mode(training_bench.mode_word(9, 0, 3) ^ 0x2 << 20) is None
    assert training_bench.decode_mode(good | 1 << 24) is None


def test_training_run_parsed():
    assert logic.parse_training(RUN) == (27, 1)


@pytest.mark.parametrize("change", [
    ("TRAINING checks=27", "TRAINING checks=0"),
    ("failures=1", "failures=2"),
    ("TRAINING", "TRAINED"),
    ("training: lib", "VVP ERROR: bad\ntraining: lib"),
])
def test_training_run_refused(change):
    with pytest.raises(logic.BenchError):
        logic.parse_training(RUN.replace(*change))


def test_cocotb_results_read(tmp_path):
    path = tmp_path / "results.xml"
    passed = '<testsuites><testsuite><testcase name="training"/></testsuite></testsuites>'
    path.write_text(passed)
    logic.parse_test_results(path)
    path.write_text(passed.replace('"training"/>', '"training"><failure message="x"/></testcase>'))
    with pytest.raises(logic.BenchError):
        logic.parse_test_results(path)
    with pytest.raises(logic.BenchError):
        logic.parse_test_results(tmp_path / "none.xml")


def test_bench_fails_without_table(tmp_path):
    library = tmp_path / "libnh_train.so"
    library.write_bytes(b"")
    result = subprocess.run([sys.executable, "-m", "nuthatch.logic", "--training-only",
                             "--out", str(tmp_path), "--library", str(library),
                             "--training-table", str(tmp_path / "none.txt")],
                            cwd=ROOT, capture_output=True, text=True, timeout=120)
    print(result.stderr)
    assert result.returncode != 0
    assert "training_failures" not in result.stdout
