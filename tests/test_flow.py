"""Flow bench parsers"""
import pytest

from nuthatch import flow


def corner_report():
    """A timing report as flow/report.tcl writes it, made up for the parser."""
    lines = [
        "derate: set_timing_derate -early 0.9500",
        "derate: set_timing_derate -late 1.0500",
        "setup_slack_ns: 0.1234",
        "hold_slack_ns: -0.0100",
        "Warning: There is 1 unconstrained endpoint.",
    ]
    for bit in range(10):
        lines.append(f"d_delay_ns: {bit} rise {1.0 + bit / 100:.4f}")
        lines.append(f"d_delay_ns: {bit} fall {1.1 + bit / 100:.4f}")
    return "\n".join(lines) + "\n"


def test_corner_report_is_read():
    result = flow.parse_corner(corner_report(), "slow")
    print(f"\nparsed setup {result['setup']}, hold {result['hold']}, derate {result['derate_pct']}")
    assert result["setup"] == pytest.approx(0.1234)
    assert result["hold"] == pytest.approx(-0.01)
    assert result["derate_pct"] == pytest.approx(5.0)
    assert result["delays"][(9, "fall")] == pytest.approx(1.19)
    assert result["unconstrained"] == 1


def test_smaller_derate_wins():
    text = corner_report().replace("-late 1.0500", "-late 1.0300")
    result = flow.parse_corner(text, "fast")
    print(f"\nderate with a 3 % late side: {result['derate_pct']}")
    assert result["derate_pct"] == pytest.approx(3.0)


@pytest.mark.parametrize("line", [
    "setup_slack_ns: 0.1234",
    "hold_slack_ns: -0.0100",
    "derate: set_timing_derate -early 0.9500",
    "derate: set_timing_derate -late 1.0500",
    "d_delay_ns: 7 rise 1.0700",
])
def test_missing_line_fails(line):
    text = corner_report().replace(line + "\n", "")
    print(f"\nreport without {line!r}")
    with pytest.raises(flow.BenchError):
        flow.parse_corner(text, "slow")


def test_delay_file(tmp_path):
    result = flow.parse_corner(corner_report(), "slow")
    path = tmp_path / "d_delays.txt"
    flow.write_delays(path, {"slow": result, "fast": result})
    lines = path.read_text().splitlines()
    print(f"\n{lines[0]}\n{lines[1]}")
    assert lines[0] == "# corner bit rise_ns fall_ns"
    assert lines[1] == "ss 0 1.0000 1.1000"
    assert lines[11] == "ff 0 1.0000 1.1000"
    assert len(lines) == 21


def test_missing_route_log_fails(tmp_path):
    print(f"\nrouting reports looked for under {tmp_path}")
    with pytest.raises(flow.BenchError):
        flow.route_violations(tmp_path)
