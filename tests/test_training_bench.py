"""Training bench table, mode words and parsers"""
import importlib.util
import os
import pathlib
import subprocess
import sys

import pytest

from nuthatch import logic, training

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
        for main, post, pre in training.settings():
            eye = height(main, post, pre) if loss == 14 else 400.0 - post
            lines.append(f"{loss} {main} {post} {pre} {eye:.3f}")
    return lines


def write_table(tmp_path, lines):
    path = tmp_path / "eyes.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_bench_takes_the_shim_from_any_folder(tmp_path):
    print("\nthe bench loads from another folder with no PYTHONPATH and uses the shim's own types")
    script = ("import importlib.util, sys\n"
              f"spec = importlib.util.spec_from_file_location('bench', {str(spec.origin)!r})\n"
              "bench = importlib.util.module_from_spec(spec)\n"
              "spec.loader.exec_module(bench)\n"
              "print(bench.Limits.__module__, bench.mode_word.__module__, "
              "sys.modules['nuthatch.training'].__file__)\n")
    environment = {name: value for name, value in os.environ.items() if name != "PYTHONPATH"}
    result = subprocess.run([sys.executable, "-c", script], cwd=tmp_path, env=environment,
                            capture_output=True, text=True, timeout=120)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert result.stdout.split() == ["nuthatch.training", "nuthatch.training",
                                     str(ROOT / "nuthatch" / "training.py")]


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
