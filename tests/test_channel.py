"""Channel model tests"""
import math
import pathlib
import resource

# Import the model first, so that it can hold BLAS to one thread.
from nuthatch import channel

import numpy as np
import pytest

CASES = pathlib.Path(__file__).parent / "cases"


def report(text):
    print(text, flush=True)


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


@pytest.fixture(scope="module")
def spice_lines(tmp_path_factory):
    folder = tmp_path_factory.mktemp("channel")
    paths = {}
    for loss in channel.LOSSES_DB:
        report(f"fitting and writing the {loss:g} dB line")
        paths[loss] = channel.write_spice(folder / f"channel_{loss:g}db.spice", loss)
    return paths


# loss measurement on known netlists
@pytest.mark.parametrize("name, expected", [
    ("channel_pad6db", 20 * math.log10(2)),
    ("channel_series", 20 * math.log10(2)),
    ("channel_shunt", 20 * math.log10(1.5)),
])
def test_loss_of_known_netlist(name, expected):
    measured = channel.channel_loss_db(CASES / f"{name}.spice")
    report(f"{name}: {measured:.4f} dB, expected {expected:.4f} dB")
    assert measured == pytest.approx(expected, abs=0.005)


def test_loss_fails_without_subcircuit():
    report("file with no nh_channel")
    with pytest.raises(RuntimeError, match="unknown subckt"):
        channel.channel_loss_db(CASES / "channel_empty.spice")


def test_loss_fails_on_missing_file(tmp_path):
    report("file that does not exist")
    with pytest.raises(FileNotFoundError):
        channel.channel_loss_db(tmp_path / "absent.spice")


@pytest.mark.parametrize("printed", [
    "channel_loss_db = fourteen",
    "channel_loss_db = nan",
    "channel_loss_db = 14.0\nchannel_loss_db = 14.1",
    "channel_loss_db 14.0",
    "",
])
def test_loss_fails_on_garbled_output(tmp_path, printed):
    report(f"fake ngspice printing {printed!r}")
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\ncat <<'EOF'\n" + printed + "\nEOF\n")
    fake.chmod(0o755)
    with pytest.raises(ValueError):
        channel.channel_loss_db(CASES / "channel_pad6db.spice", ngspice=str(fake))


def test_loss_fails_on_ngspice_error(tmp_path):
    report("fake ngspice that exits with an error")
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\necho 'channel_loss_db = 14.0'\necho 'Error: singular matrix'\n")
    fake.chmod(0o755)
    with pytest.raises(RuntimeError, match="singular"):
        channel.channel_loss_db(CASES / "channel_pad6db.spice", ngspice=str(fake))


# worst-sample picking
def test_pulse_error_picks_largest_deviation_in_both_orders():
    time = np.arange(5) * 1e-12
    reference = np.array([0.0, 1.0, 0.5, 0.2, 0.0])
    early = reference + np.array([0, 0.05, 0, -0.02, 0])
    late = reference + np.array([0, 0.02, 0, -0.05, 0])
    assert channel.pulse_error(time, early, time, reference) == pytest.approx((0.05, 1e-12))
    assert channel.pulse_error(time, late, time, reference) == pytest.approx((0.05, 3e-12))
    report("pulse_error picks the larger deviation wherever it falls")


def test_pulse_error_scales_by_reference_peak():
    time = np.arange(3) * 1e-12
    reference = np.array([0.0, -2.0, 0.0])
    voltage = np.array([0.0, -2.0, 0.1])
    assert channel.pulse_error(time, voltage, time, reference)[0] == pytest.approx(0.05)


# scikit-rf model
def test_model_dc_loss_is_resistive():
    length = channel.length_for_loss(14.0)
    series = channel.dc_resistance() * length
    expected = 20 * math.log10((100 + series) / 100)
    measured = -20 * math.log10(abs(channel.sdd21(length, [0.0])[0]))
    report(f"14 dB line at DC: {measured:.4f} dB, {series:.2f} ohm a line")
    assert measured == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("loss", channel.LOSSES_DB)
def test_model_length_hits_loss(loss):
    length = channel.length_for_loss(loss)
    report(f"{loss:g} dB line is {length:.4f} m")
    assert channel.loss_db(length) == pytest.approx(loss, abs=1e-3)


def test_model_loss_grows_with_frequency_and_length():
    frequency = np.linspace(10e6, 10e9, 200)
    short, long = (np.abs(channel.sdd21(channel.length_for_loss(loss), frequency))
                   for loss in (6.0, 17.0))
    assert np.all(np.diff(short) < 0)
    assert np.all(long < short)


def test_model_skin_and_dielectric_scaling():
    # Check sqrt(f) skin resistance well above the corner and a nearly flat loss tangent.
    low, high = channel.internal_impedance([1e9, 4e9]).real
    assert high / low == pytest.approx(2.0, rel=0.01)
    permittivity = channel.permittivity([1e9, 1e10])
    tangent = -permittivity.imag / permittivity.real
    assert tangent[0] == pytest.approx(channel.LOSS_TANGENT, rel=1e-6)
    assert tangent[1] == pytest.approx(channel.LOSS_TANGENT, rel=0.05)
    assert permittivity.real[1] < permittivity.real[0]


def test_mixed_mode_round_trip():
    length = channel.length_for_loss(14.0)
    frequency = np.array([0.1e9, 1.25e9, 3e9, 5e9])
    single = channel.network(length, frequency)
    assert np.allclose(single.s, single.s.transpose(0, 2, 1))
    odd = channel.mode_line(length, frequency, "odd")
    assert np.allclose(channel.sdd21(length, frequency), odd.s[:, 1, 0])


def test_odd_mode_impedance():
    odd = channel.mode_impedances_air()["odd"] / math.sqrt(channel.PERMITTIVITY)
    even = channel.mode_impedances_air()["even"] / math.sqrt(channel.PERMITTIVITY)
    report(f"odd {odd:.2f} ohm, even {even:.2f} ohm")
    assert odd == pytest.approx(50.0, abs=0.01)
    assert even > odd


# fitted view
@pytest.mark.parametrize("loss", channel.LOSSES_DB)
def test_fit_is_passive(loss):
    length = channel.length_for_loss(loss)
    frequency = np.logspace(0, 12, 4000)
    for mode in ("odd", "even"):
        forward, reflected = channel.mode_fit(length, mode).two_port(frequency)
        largest = np.max(np.maximum(np.abs(reflected + forward), np.abs(reflected - forward)))
        report(f"{loss:g} dB {mode} mode: largest S eigenvalue {largest:.6f}")
        assert largest < 1.001


# SPICE view
@pytest.mark.parametrize("loss", channel.LOSSES_DB)
def test_spice_loss(spice_lines, loss):
    measured = channel.channel_loss_db(spice_lines[loss])
    model = channel.loss_db(channel.length_for_loss(loss))
    report(f"{loss:g} dB line: SPICE {measured:.3f} dB, scikit-rf {model:.3f} dB")
    assert measured == pytest.approx(loss, abs=0.2)
    assert measured == pytest.approx(model, abs=0.2)


@pytest.mark.parametrize("loss", channel.LOSSES_DB)
def test_spice_pulse_matches_fft(spice_lines, loss):
    time, voltage = channel.spice_pulse(spice_lines[loss])
    reference_time, reference = channel.pulse_response(loss)
    error, worst = channel.pulse_error(time, voltage, reference_time, reference)
    report(f"{loss:g} dB line: pulse peak {1e3 * reference.max():.1f} mV, "
           f"error {100 * error:.3f} % of peak at {worst * 1e9:.2f} ns")
    assert error < 0.03


def test_spice_dc_through_and_common_mode(spice_lines, tmp_path):
    # Drive one line only, so both modes carry half the signal.
    deck = "\n".join([
        "* channel dc",
        f".include {spice_lines[14.0]}",
        "Vp sp 0 1",
        "Rsp sp near_p 50",
        "Rsn near_n 0 50",
        "X1 near_p near_n far_p far_n nh_channel",
        "Rlp far_p 0 50",
        "Rln far_n 0 50",
        ".control",
        "op",
        'echo "far_p = $&v(far_p)"',
        'echo "far_n = $&v(far_n)"',
        ".endc",
        ".end",
    ]) + "\n"
    log, _ = channel.run_ngspice(deck, folder=tmp_path)
    series = channel.dc_resistance() * channel.length_for_loss(14.0)
    far_p = channel.parse_figure(log, "far_p")
    report(f"DC through one line: {far_p:.4f} V, expected {50 / (100 + series):.4f} V")
    assert far_p == pytest.approx(50 / (100 + series), rel=2e-3)
    assert abs(channel.parse_figure(log, "far_n")) < 1e-4


def prbs7(count):
    state = 0x7F
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def test_spice_transient_cost(spice_lines, tmp_path):
    unit, edge = 400e-12, 50e-12
    bits = prbs7(250)
    points = [(0.0, bits[0] - 0.5)]
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            points.append((index * unit, bits[index - 1] - 0.5))
            points.append((index * unit + edge, bits[index] - 0.5))
    positive = " ".join(f"{time:.4e} {level:g}" for time, level in points)
    negative = " ".join(f"{time:.4e} {-level:g}" for time, level in points)
    deck = "\n".join([
        "* channel prbs7 cost",
        f".include {spice_lines[14.0]}",
        f"Vp sp 0 pwl({positive})",
        f"Vn sn 0 pwl({negative})",
        "Rsp sp near_p 50",
        "Rsn sn near_n 50",
        "X1 near_p near_n far_p far_n nh_channel",
        "X2 far_p far_n nh_farend",
        ".control",
        "tran 1p 100n 0 2p",
        "let far = v(far_p) - v(far_n)",
        "meas tran far_max max far from=20n",
        'echo "swing = $&far_max"',
        ".endc",
        ".end",
    ]) + "\n"
    before = child_cpu_seconds()
    log, _ = channel.run_ngspice(deck, folder=tmp_path)
    seconds = child_cpu_seconds() - before
    swing = channel.parse_figure(log, "swing")
    report(f"100 ns of PRBS7 through the 14 dB line: {seconds:.2f} CPU s, peak {swing:.3f} V")
    assert seconds < 20.0
    assert 0.2 < swing < 0.5


def test_farend_load(tmp_path):
    path = channel.write_farend(tmp_path / "farend.spice")
    deck = "\n".join([
        "* far end",
        f".include {path}",
        "Vp sp 0 dc 0.5 ac 0.5",
        "Vn sn 0 dc -0.5 ac 0.5 180",
        "Rsp sp far_p 50",
        "Rsn sn far_n 50",
        "X1 far_p far_n nh_farend",
        ".control",
        "op",
        'echo "dc_volt = $&v(far_p)"',
        "ac lin 1 1.25g 1.25g",
        "let magnitude = mag(v(far_p) - v(far_n))",
        'echo "ac_volt = $&magnitude"',
        ".endc",
        ".end",
    ]) + "\n"
    log, _ = channel.run_ngspice(deck, folder=tmp_path)

    # Check 50 ohm a side at DC, then the pin capacitance through the differential pole.
    load = 100 / (1 + 2j * math.pi * 1.25e9 * 100 * 100e-15)
    expected = abs(load / (100 + load))
    measured = channel.parse_figure(log, "ac_volt")
    report(f"far end: {channel.parse_figure(log, 'dc_volt'):.4f} V at DC, "
           f"{measured:.4f} V at 1.25 GHz, expected {expected:.4f} V")
    assert channel.parse_figure(log, "dc_volt") == pytest.approx(0.25, rel=1e-4)
    assert measured == pytest.approx(expected, rel=1e-4)
