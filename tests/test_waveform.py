"""wrdata reader tests"""
import pathlib
import shutil
import subprocess

import numpy as np
import pytest

from nuthatch.waveform import WaveformError, read_wrdata

CASES = pathlib.Path(__file__).resolve().parent / "cases"
NAMES = ["v(a)", "v(b)", "i(vsupply)"]
PAIRS = CASES / "measure_wrdata_pairs.txt"
SINGLE = CASES / "measure_wrdata_single.txt"


def data_lines(path):
    """Rows of a kept case without its header."""
    return path.read_text().splitlines()[1:]


def write(path, lines):
    path.write_text("\n".join(lines) + "\n")
    return path


def check_case(vectors):
    """Figures the case deck sets: a 0 to 1 V pulse and 10 mA drawn from 1.8 V."""
    assert list(vectors) == ["time"] + NAMES
    time = vectors["time"]
    assert time[0] == 0 and time[-1] == pytest.approx(1e-9)
    assert np.all(np.diff(time) > 0)
    assert vectors["v(a)"].min() == pytest.approx(0, abs=1e-12)
    assert vectors["v(a)"].max() == pytest.approx(1.0)
    np.testing.assert_allclose(vectors["i(vsupply)"], -0.01, rtol=1e-6)

    # Check the 50 ps edge and the RC lag behind it
    assert np.interp(25e-12, time, vectors["v(a)"]) == pytest.approx(0.5, rel=1e-3)
    assert np.all(vectors["v(b)"] <= vectors["v(a)"].max())
    assert np.interp(25e-12, time, vectors["v(b)"]) < 0.1


def test_kept_pairs():
    print("reading the kept wrdata file, one time column per vector")
    vectors = read_wrdata(PAIRS, NAMES)
    check_case(vectors)
    assert len(vectors["time"]) == len(data_lines(PAIRS))


def test_kept_single_scale():
    print("reading the kept wrdata file written with wr_singlescale")
    single = read_wrdata(SINGLE, NAMES, single_scale=True)
    pairs = read_wrdata(PAIRS, NAMES)
    check_case(single)
    for name in pairs:
        np.testing.assert_array_equal(single[name], pairs[name])


def test_without_header(tmp_path):
    print("reading rows written without wr_vecnames")
    path = write(tmp_path / "plain.txt", data_lines(PAIRS))
    check_case(read_wrdata(path, NAMES))


def test_ngspice_writes_this_layout(tmp_path):
    print("running the case deck through ngspice and reading what it writes")
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not installed, so the layout can't be checked"
    shutil.copy(CASES / "measure_wrdata.sp", tmp_path)
    result = subprocess.run([ngspice, "-b", "measure_wrdata.sp"], cwd=tmp_path,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    check_case(read_wrdata(tmp_path / "measure_wrdata_pairs.txt", NAMES))
    check_case(read_wrdata(tmp_path / "measure_wrdata_single.txt", NAMES, single_scale=True))


def test_missing_file(tmp_path):
    print("a missing file must raise")
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "absent.txt", NAMES)


def test_empty_file(tmp_path):
    print("an empty file must raise")
    path = write(tmp_path / "empty.txt", [])
    with pytest.raises(WaveformError):
        read_wrdata(path, NAMES)


def test_garbled_line(tmp_path):
    print("a garbled number must raise")
    lines = PAIRS.read_text().splitlines()
    lines[40] = lines[40].replace("e-", "x-", 1)
    with pytest.raises(WaveformError, match="line 41"):
        read_wrdata(write(tmp_path / "garbled.txt", lines), NAMES)


def test_not_finite(tmp_path):
    print("a nan value must raise")
    lines = PAIRS.read_text().splitlines()
    tokens = lines[30].split()
    tokens[3] = "nan"
    lines[30] = " ".join(tokens)
    with pytest.raises(WaveformError, match="finite"):
        read_wrdata(write(tmp_path / "nan.txt", lines), NAMES)


def test_truncated_last_line(tmp_path):
    print("a row cut short must raise")
    lines = PAIRS.read_text().splitlines()
    lines[-1] = " ".join(lines[-1].split()[:4])
    with pytest.raises(WaveformError, match="columns"):
        read_wrdata(write(tmp_path / "cut.txt", lines), NAMES)


def test_short_file():
    print("fewer rows than asked for must raise")
    rows = len(data_lines(PAIRS))
    assert len(read_wrdata(PAIRS, NAMES, min_rows=rows)["time"]) == rows
    with pytest.raises(WaveformError, match="rows"):
        read_wrdata(PAIRS, NAMES, min_rows=rows + 1)


def test_wrong_column_count(tmp_path):
    print("names that do not fit the columns must raise, with and without a header")
    with pytest.raises(WaveformError, match="columns"):
        read_wrdata(PAIRS, NAMES[:2])
    with pytest.raises(WaveformError, match="columns"):
        read_wrdata(PAIRS, NAMES, single_scale=True)
    plain = write(tmp_path / "plain.txt", data_lines(PAIRS))
    with pytest.raises(WaveformError, match="columns"):
        read_wrdata(plain, NAMES[:2])
    with pytest.raises(WaveformError, match="columns"):
        read_wrdata(plain, NAMES, single_scale=True)


def test_wrong_names():
    print("names in another order must raise")
    with pytest.raises(WaveformError, match="columns"):
        read_wrdata(PAIRS, ["v(b)", "v(a)", "i(vsupply)"])


def test_time_goes_back(tmp_path):
    print("time running backwards must raise")
    lines = PAIRS.read_text().splitlines()
    lines[20], lines[21] = lines[21], lines[20]
    with pytest.raises(WaveformError, match="time goes back"):
        read_wrdata(write(tmp_path / "back.txt", lines), NAMES)


def test_repeated_instant(tmp_path):
    print("a row printed twice at the same instant is kept")
    lines = PAIRS.read_text().splitlines()
    lines.insert(21, lines[20])
    vectors = read_wrdata(write(tmp_path / "twice.txt", lines), NAMES)
    assert len(vectors["time"]) == len(data_lines(PAIRS)) + 1


def test_time_columns_disagree(tmp_path):
    print("time columns that differ must raise")
    lines = PAIRS.read_text().splitlines()
    tokens = lines[10].split()
    tokens[2] = f"{float(tokens[0]) * 1.5:.8e}"
    lines[10] = " ".join(tokens)
    with pytest.raises(WaveformError, match="disagree"):
        read_wrdata(write(tmp_path / "skew.txt", lines), NAMES)
