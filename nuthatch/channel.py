"""Stripline channel model"""
import argparse
import functools
import math
import os
import pathlib
import re
import subprocess
import sys
import tempfile

# Keep BLAS on one thread before numpy loads. The fits are small, and on a shared
# machine threads make them several times slower.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import numpy as np  # noqa: E402
import skrf  # noqa: E402
from scipy.optimize import brentq, least_squares, nnls  # noqa: E402
from scipy.special import ellipk  # noqa: E402
from skrf.media import DefinedGammaZ0  # noqa: E402

LIGHT = 299792458.0
MU0 = 4e-7 * math.pi
NYQUIST = 1.25e9
LOSSES_DB = (6.0, 14.0, 17.0)

# laminate (Djordjevic-Sarkar, poles from 1e4 to 1e12 rad/s)
PERMITTIVITY = 4.0
LOSS_TANGENT = 0.02
REFERENCE_FREQUENCY = 1e9
POLE_LOW = 4.0
POLE_HIGH = 12.0

# copper and cross-section
RESISTIVITY = 1.724e-8
PLANE_SPACING = 0.22e-3
SPACING = 0.15e-3
THICKNESS = 17.5e-6
ODD_IMPEDANCE = 50.0

# far-end termination
FAR_RESISTANCE = 50.0
FAR_PIN_CAPACITANCE = 200e-15
FAR_CENTRE_CAPACITANCE = 1e-9

# rational fit (log10 of pole frequencies in Hz)
FIT_ORDER = 10
FIT_BAND = 25e9
FALLING_START = np.array([8.0, 9.0, 10.0, 11.0])
POLE_BOUNDS = (3.0, 12.0)
RIDGE = 1e-3
SIGNAL_SCALE = 50.0

# pulse and ngspice
PULSE_WIDTH = 400e-12
PULSE_EDGE = 50e-12
PULSE_START = 1e-9
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
FAILURE = re.compile(r"^[ \t]*(error|fatal)\b|unknown subckt|simulation interrupted",
                     re.IGNORECASE | re.MULTILINE)
PLOT_COMMAND = "python3 -m nuthatch.channel plot doc/plots/channel_loss.png"


def _elliptic_ratio(k):
    return ellipk(1.0 - k * k) / ellipk(k * k)


def air_impedances(width, spacing=SPACING, plane_spacing=PLANE_SPACING):
    """Even- and odd-mode impedance in air of the edge-coupled pair (Cohn, zero thickness)."""
    inner = np.tanh(math.pi * width / (2 * plane_spacing))
    outer = np.tanh(math.pi * (width + spacing) / (2 * plane_spacing))
    even = 30 * math.pi * _elliptic_ratio(inner * outer)
    odd = 30 * math.pi * _elliptic_ratio(inner / outer)
    return even, odd


def single_air_impedance(width, plane_spacing=PLANE_SPACING):
    """Impedance in air of one isolated strip of the same width."""
    return 30 * math.pi * _elliptic_ratio(1.0 / np.cosh(math.pi * width / (2 * plane_spacing)))


@functools.cache
def strip_width():
    """Width that sets the odd mode to ODD_IMPEDANCE at the reference frequency."""
    target = ODD_IMPEDANCE * math.sqrt(PERMITTIVITY)
    return brentq(lambda width: air_impedances(width)[1] - target, 1e-6, 5 * PLANE_SPACING)


def _log_term(frequency):
    omega = 2j * math.pi * np.asarray(frequency, dtype=float)
    return np.log10((10 ** POLE_HIGH + omega) / (10 ** POLE_LOW + omega))


@functools.cache
def _dielectric_constants():
    term = _log_term(REFERENCE_FREQUENCY)
    spread = -PERMITTIVITY * LOSS_TANGENT / term.imag
    return PERMITTIVITY - spread * term.real, spread


def permittivity(frequency):
    """Complex relative permittivity, Djordjevic-Sarkar wideband Debye."""
    high, spread = _dielectric_constants()
    return high + spread * _log_term(frequency)


def permittivity_high():
    """Permittivity above the top pole, carried by the lossless lines."""
    return _dielectric_constants()[0]


def dc_resistance():
    """DC resistance of one strip per metre."""
    return RESISTIVITY / (strip_width() * THICKNESS)


@functools.cache
def skin_factor():
    """Skin resistance per metre of one strip divided by the surface resistance.

    The stripline attenuation formula from Wheeler's incremental-inductance rule
    (Pozar, Microwave Engineering, section 3.7) is used for one isolated strip.
    """
    width = strip_width()
    gap = PLANE_SPACING - THICKNESS
    shape = (1 + 2 * width / gap + (PLANE_SPACING + THICKNESS) / (math.pi * gap)
             * math.log((2 * PLANE_SPACING - THICKNESS) / THICKNESS))
    impedance = single_air_impedance(width)
    return 2.7e-3 * 2 * impedance ** 2 / (30 * math.pi * gap) * shape


@functools.cache
def skin_corner():
    """Angular frequency where R_dc*sqrt(1 + s/w0) meets the skin asymptote."""
    return dc_resistance() ** 2 / (MU0 * RESISTIVITY * skin_factor() ** 2)


def internal_impedance(frequency):
    """Internal series impedance of one strip per metre, causal skin model."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    return dc_resistance() * np.sqrt(1 + s / skin_corner())


def mode_impedances_air():
    """Odd and even impedance in air, keyed by mode."""
    even, odd = air_impedances(strip_width())
    return {"odd": odd, "even": even}


def per_unit_length(frequency, mode):
    """Series impedance and shunt admittance per metre of one mode."""
    s = 2j * math.pi * np.asarray(frequency, dtype=float)
    air = mode_impedances_air()[mode]
    series = internal_impedance(frequency) + s * air / LIGHT
    shunt = s * permittivity(frequency) / (LIGHT * air)
    return series, shunt


def _frequency(frequency):
    # Keep the model off 0 Hz, where the line impedance is infinite.
    values = np.maximum(np.atleast_1d(np.asarray(frequency, dtype=float)), 1e3)
    return skrf.Frequency.from_f(values, unit="Hz")


def mode_line(length, frequency, mode):
    """Two-port of one mode in a 50 ohm per line reference."""
    band = _frequency(frequency)
    series, shunt = per_unit_length(band.f, mode)
    media = DefinedGammaZ0(band, z0_port=50.0, z0=np.sqrt(series / shunt),
                           gamma=np.sqrt(series * shunt))
    return media.line(length, unit="m")


def mixed_mode(length, frequency):
    """Mixed-mode four-port (d near, d far, c near, c far) of the pair."""
    odd = mode_line(length, frequency, "odd")
    even = mode_line(length, frequency, "even")
    s = np.zeros((len(odd.f), 4, 4), dtype=complex)
    s[:, :2, :2] = odd.s
    s[:, 2:, 2:] = even.s
    # Give z0 per frequency, because a plain list of four is read as one value a frequency
    # when there happen to be four frequencies.
    z0 = np.tile([100.0, 100.0, 25.0, 25.0], (len(odd.f), 1))
    return skrf.Network(frequency=odd.frequency, s=s, z0=z0, name=f"stripline {length:.4f} m")


def network(length, frequency):
    """Single-ended four-port (near P, near N, far P, far N), 50 ohm ports."""
    single = mixed_mode(length, frequency).copy()
    single.gmm2se(p=2, z0_se=50.0)
    return single


def sdd21(length, frequency):
    """Differential insertion gain of the line in a 100 ohm reference."""
    single = network(length, frequency).copy()
    single.se2gmm(p=2)
    return single.s[:, 1, 0]


def loss_db(length, frequency=NYQUIST):
    """Differential insertion loss in dB."""
    return float(-20 * np.log10(np.abs(sdd21(length, frequency)[0])))


@functools.cache
def length_for_loss(loss):
    """Length in metres whose loss at the Nyquist frequency is `loss` dB."""
    return brentq(lambda length: loss_db(length) - loss, 1e-3, 20.0, xtol=1e-7)


# rational fit of each mode
def _fit_grid():
    return np.unique(np.concatenate([np.logspace(4, 7.3, 60), np.linspace(2e7, FIT_BAND, 600)]))


def _admittance_basis(frequency, rising, falling):
    s = 2j * math.pi * frequency
    columns = ([np.ones_like(s)] + [(s / pole) / (1 + s / pole) for pole in rising]
               + [1 / (1 + s / pole) for pole in falling])
    return np.array(columns).T


def _propagation_basis(frequency, poles):
    s = 2j * math.pi * frequency
    return np.array([1 / (1 + s / pole) - 1 for pole in poles]).T


def _stack(matrix, target, weight):
    rows = np.vstack([matrix.real * weight[:, None], matrix.imag * weight[:, None]])
    return rows, np.concatenate([target.real * weight, target.imag * weight])


class ModeFit:
    """Characteristic admittance and delay-free propagation of one mode, fitted with real poles.

    The admittance is a conductance with series R-C and R-L branches, all positive, so it
    is passive. The propagation is gain + sum(residue / (1 + s/pole)) behind a pure delay.
    """

    def __init__(self, length, mode, order=FIT_ORDER):
        self.length = length
        self.mode = mode
        frequency = _fit_grid()
        series, shunt = per_unit_length(frequency, mode)
        admittance = np.sqrt(shunt / series)
        propagation = np.exp(-np.sqrt(series * shunt) * length)
        self._fit_admittance(frequency, admittance, order)
        self._fit_propagation(frequency, propagation, order)

    def _solve_admittance(self, frequency, admittance, rising, falling):
        basis = _admittance_basis(frequency, rising, falling)
        rows, target = _stack(basis, admittance, 1 / np.abs(admittance))
        weights, _ = nnls(rows, target)
        return weights, rows @ weights - target

    def _fit_admittance(self, frequency, admittance, order):
        # Move the poles by least squares, the non-negative weights being solved inside.
        # R-C branches carry the rise of admittance above the skin corner, R-L branches
        # its fall as the laminate permittivity drops.
        count = len(FALLING_START)
        start = np.concatenate([np.linspace(4.3, 10.5, order), FALLING_START])

        def split(x):
            poles = 2 * math.pi * 10 ** x
            return poles[:-count], poles[-count:]

        result = least_squares(
            lambda x: self._solve_admittance(frequency, admittance, *split(x))[1],
            start, bounds=POLE_BOUNDS, max_nfev=300)
        rising, falling = split(result.x)
        weights, _ = self._solve_admittance(frequency, admittance, rising, falling)
        self.conductance = weights[0]
        self.rising = [(p, g) for p, g in zip(rising, weights[1:1 + len(rising)]) if g > 0]
        self.falling = [(p, g) for p, g in zip(falling, weights[1 + len(rising):]) if g > 0]

        # Set the DC gain so that the fitted pair gives exactly the DC resistance of the line.
        product = float(self.admittance(0.0).real) * dc_resistance() * self.length
        self.dc_gain = math.sqrt(product ** 2 + 1) - product

    def _solve_propagation(self, frequency, propagation, poles, delay):
        target = propagation * np.exp(2j * math.pi * frequency * delay) - self.dc_gain
        rows, target = _stack(_propagation_basis(frequency, poles), target, np.ones_like(frequency))

        # Penalise large residues, so that no two poles close together cancel each other.
        rows = np.vstack([rows, RIDGE * np.eye(len(poles))])
        target = np.concatenate([target, np.zeros(len(poles))])
        residues, *_ = np.linalg.lstsq(rows, target, rcond=None)
        return residues, rows @ residues - target

    def _fit_propagation(self, frequency, propagation, order):
        # Fit the delay along with the poles, the residues being solved inside.
        front = self.length * math.sqrt(permittivity_high()) / LIGHT
        start = np.concatenate([np.linspace(4.5, 10.7, order), [front * 1.015e9]])

        def residual(x):
            return self._solve_propagation(frequency, propagation, 2 * math.pi * 10 ** x[:-1],
                                           x[-1] * 1e-9)[1]

        lower, upper = POLE_BOUNDS
        bounds = ([lower] * order + [front * 0.9e9], [upper] * order + [front * 1.1e9])
        result = least_squares(residual, start, bounds=bounds, max_nfev=400)
        self.poles = 2 * math.pi * 10 ** result.x[:-1]
        self.delay = result.x[-1] * 1e-9
        self.residues, _ = self._solve_propagation(frequency, propagation, self.poles, self.delay)
        self.high_gain = self.dc_gain - self.residues.sum()

    def admittance(self, frequency):
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        total = self.conductance + 0 * s
        for pole, conductance in self.rising:
            total = total + conductance * (s / pole) / (1 + s / pole)
        for pole, conductance in self.falling:
            total = total + conductance / (1 + s / pole)
        return total

    def propagation(self, frequency):
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        filtered = sum(r / (1 + s / p) for r, p in zip(self.residues, self.poles))
        return (self.high_gain + filtered) * np.exp(-s * self.delay)

    def two_port(self, frequency):
        """S21 and S11 of the fitted mode in a 50 ohm reference."""
        admittance = self.admittance(frequency)
        gain = self.propagation(frequency)
        y11 = admittance * (1 + gain ** 2) / (1 - gain ** 2)
        y21 = -2 * gain * admittance / (1 - gain ** 2)
        g = 1 / 50.0
        det = (y11 + g) ** 2 - y21 ** 2
        return -2 * y21 * g / det, ((g - y11) * (g + y11) + y21 ** 2) / det


@functools.cache
def mode_fit(length, mode):
    return ModeFit(length, mode)


# SPICE view
def _number(value):
    return f"{value:.6e}"


def _mode_ends(fit, mode, lines):
    """Admittance, incident wave, propagation filter and delay of one mode, both ends.

    Each end is the fitted characteristic admittance in parallel with a current source.
    The source carries the wave that left the other end (twice the admittance current
    less that end's own source), filtered by the fitted propagation and delayed by a
    matched T line. Wave signals are scaled by SIGNAL_SCALE ohm into volts.
    """
    tag = mode[0]
    scale = SIGNAL_SCALE
    for end, other in (("1", "2"), ("2", "1")):
        name = f"{tag}{end}"
        lines.append(f"* {mode} mode, end {end}")
        lines.append(f"V{name} v{name} y{name} 0")
        if fit.conductance > 0:
            lines.append(f"Rg{name} y{name} 0 {_number(1 / fit.conductance)}")
        for index, (pole, conductance) in enumerate(fit.rising):
            lines.append(f"Rr{name}_{index} y{name} r{name}_{index} {_number(1 / conductance)}")
            lines.append(f"Cr{name}_{index} r{name}_{index} 0 {_number(conductance / pole)}")
        for index, (pole, conductance) in enumerate(fit.falling):
            lines.append(f"Rf{name}_{index} y{name} f{name}_{index} {_number(1 / conductance)}")
            lines.append(f"Lf{name}_{index} f{name}_{index} 0 {_number(1 / (conductance * pole))}")
        lines.append(f"H{name} x{name} 0 V{name} {_number(2 * scale)}")
        lines.append(f"E{name} w{name} x{name} j{name} 0 -1")
        for index, (pole, residue) in enumerate(zip(fit.poles, fit.residues)):
            lines.append(f"Gq{name}_{index} 0 q{name}_{index} w{name} 0 {_number(residue)}")
            lines.append(f"Rq{name}_{index} q{name}_{index} 0 1")
            lines.append(f"Cq{name}_{index} q{name}_{index} 0 {_number(1 / pole)}")
            lines.append(f"Gs{name}_{index} 0 t{name} q{name}_{index} 0 {_number(2 / scale)}")
        lines.append(f"Gd{name} 0 t{name} w{name} 0 {_number(2 * fit.high_gain / scale)}")
        lines.append(f"Rt{name} t{name} 0 {_number(scale)}")
        lines.append(f"T{name} t{name} 0 j{tag}{other} 0 z0={_number(scale)} "
                     f"td={_number(fit.delay)} rel=10")
        lines.append(f"Rj{name} j{tag}{other} 0 {_number(scale)}")


def channel_subcircuit(loss=14.0):
    """Text of nh_channel for the line with `loss` dB at the Nyquist frequency."""
    length = length_for_loss(loss)
    lines = [
        f"* stripline channel, {loss:g} dB at {NYQUIST / 1e9:g} GHz, {length:.4f} m",
        ".subckt nh_channel NEAR_P NEAR_N FAR_P FAR_N",
    ]

    # Split each end into odd and even voltages, then draw each pin current as the
    # sum of the mode currents. Every pin is a controlled current, so an ideal source
    # may drive it directly.
    for end, (positive, negative) in (("1", ("NEAR_P", "NEAR_N")), ("2", ("FAR_P", "FAR_N"))):
        lines.append(f"* mode split, end {end}")
        lines.append(f"Eo{end}v vo{end} 0 {positive} {negative} 0.5")
        lines.append(f"Ee{end}p ve{end} he{end} {positive} 0 0.5")
        lines.append(f"Ee{end}n he{end} 0 {negative} 0 0.5")
        lines.append(f"Fo{end}p {positive} 0 Vo{end} 1")
        lines.append(f"Fe{end}p {positive} 0 Ve{end} 1")
        lines.append(f"Fo{end}n {negative} 0 Vo{end} -1")
        lines.append(f"Fe{end}n {negative} 0 Ve{end} 1")
        lines.append(f"Go{end}p {positive} 0 jo{end} 0 {_number(-1 / SIGNAL_SCALE)}")
        lines.append(f"Ge{end}p {positive} 0 je{end} 0 {_number(-1 / SIGNAL_SCALE)}")
        lines.append(f"Go{end}n {negative} 0 jo{end} 0 {_number(1 / SIGNAL_SCALE)}")
        lines.append(f"Ge{end}n {negative} 0 je{end} 0 {_number(-1 / SIGNAL_SCALE)}")

    for mode in ("odd", "even"):
        _mode_ends(mode_fit(length, mode), mode, lines)
    lines.append(".ends nh_channel")
    return "\n".join(lines) + "\n"


def farend_subcircuit():
    """Text of nh_farend, the 100 ohm differential far end with its pin capacitance."""
    return "\n".join([
        "* far-end termination",
        ".subckt nh_farend FAR_P FAR_N",
        f"Rp FAR_P centre {FAR_RESISTANCE:g}",
        f"Rn FAR_N centre {FAR_RESISTANCE:g}",
        f"Ccentre centre 0 {FAR_CENTRE_CAPACITANCE:g}",
        f"Cp FAR_P 0 {FAR_PIN_CAPACITANCE:g}",
        f"Cn FAR_N 0 {FAR_PIN_CAPACITANCE:g}",
        ".ends nh_farend",
    ]) + "\n"


def write_spice(path, loss_db=14.0, farend=True):
    """Write nh_channel (and nh_farend unless farend is False) to `path`."""
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    text = channel_subcircuit(loss_db)
    if farend:
        text += "\n" + farend_subcircuit()
    path.write_text(text)
    return path


def write_farend(path):
    """Write nh_farend alone, for benches that run without the channel."""
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(farend_subcircuit())
    return path


# measurements
def run_ngspice(deck, folder=None, ngspice="ngspice", timeout=600):
    """Run a deck in batch mode on one thread and return its log; raise on any failure."""
    with tempfile.TemporaryDirectory(prefix="nh_channel_") as scratch:
        folder = pathlib.Path(folder or scratch)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text("set num_threads=1\n")
        (folder / "run.sp").write_text(deck)
        result = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
        log = result.stdout + result.stderr
        (folder / "run.log").write_text(log)
        bad = FAILURE.search(log)
        if result.returncode != 0 or bad:
            line = log[log.rfind("\n", 0, bad.start()) + 1:].splitlines()[0] if bad else ""
            raise RuntimeError(f"ngspice failed (exit {result.returncode}): {line.strip()}")
        outputs = {path.name: path.read_text() for path in folder.glob("*.txt")}
        return log, outputs


def parse_figure(log, name):
    """The one value printed as `name = number`; raise if missing, repeated or not a number."""
    values = [match.group(2) for match in map(FIGURE.match, log.splitlines())
              if match and match.group(1) == name]
    if len(values) != 1:
        raise ValueError(f"expected one {name} in the ngspice output, found {len(values)}")
    try:
        value = float(values[0])
    except ValueError:
        raise ValueError(f"{name} is not a number: {values[0]!r}") from None
    if not math.isfinite(value):
        raise ValueError(f"{name} is not finite: {value}")
    return value


def _bench(path, body):
    path = pathlib.Path(path).resolve()
    if not path.is_file():
        raise FileNotFoundError(path)
    return "\n".join([
        "* channel bench",
        f".include {path}",
        "Rsp sp near_p 50",
        "Rsn sn near_n 50",
        "Xchannel near_p near_n far_p far_n nh_channel",
        "Rlp far_p 0 50",
        "Rln far_n 0 50",
        body,
        ".end",
    ]) + "\n"


def channel_loss_db(path, frequency=NYQUIST, ngspice="ngspice"):
    """SDD21 loss in dB of nh_channel in `path`, by an ngspice .ac run with 50 ohm per side."""
    deck = _bench(path, "\n".join([
        "Vp sp 0 dc 0 ac 0.5",
        "Vn sn 0 dc 0 ac 0.5 180",
        ".control",
        f"ac lin 1 {frequency:g} {frequency:g}",
        "let loss = -db(2 * (v(far_p) - v(far_n)))",
        'echo "channel_loss_db = $&loss"',
        ".endc",
    ]))
    log, _ = run_ngspice(deck, ngspice=ngspice)
    return parse_figure(log, "channel_loss_db")


def source_spectrum(frequency, width=PULSE_WIDTH, edge=PULSE_EDGE, start=PULSE_START):
    """Spectrum of a 1 V trapezoid pulse with linear edges and `width` at half height."""
    frequency = np.asarray(frequency, dtype=float)
    centre = start + (width + edge) / 2
    return (width * np.sinc(frequency * width) * np.sinc(frequency * edge)
            * np.exp(-2j * math.pi * frequency * centre))


def pulse_response(loss, step=2e-12, points=32768):
    """Far-end differential voltage for a 1 V differential pulse from 50 ohm per side.

    The source's incident wave is half its open-circuit voltage, so the far end
    sees SDD21 times half the source spectrum.
    """
    frequency = np.fft.rfftfreq(points, step)
    spectrum = sdd21(length_for_loss(loss), frequency) * source_spectrum(frequency) / 2
    time = np.arange(points) * step
    return time, np.fft.irfft(spectrum, points) / step


def spice_pulse(path, stop=30e-9, step=5e-12, ngspice="ngspice"):
    """Far-end differential pulse of nh_channel in `path` from an ngspice transient."""
    plateau = PULSE_WIDTH - PULSE_EDGE
    deck = _bench(path, "\n".join([
        f"Vp sp 0 pulse(0 0.5 {PULSE_START:g} {PULSE_EDGE:g} {PULSE_EDGE:g} {plateau:g} 1)",
        f"Vn sn 0 pulse(0 -0.5 {PULSE_START:g} {PULSE_EDGE:g} {PULSE_EDGE:g} {plateau:g} 1)",
        ".control",
        f"tran {step:g} {stop:g} 0 {step:g}",
        "let far = v(far_p) - v(far_n)",
        "wrdata pulse.txt far",
        ".endc",
    ]))
    _, extra = run_ngspice(deck, ngspice=ngspice)
    if "pulse.txt" not in extra:
        raise RuntimeError("ngspice wrote no pulse")
    table = np.loadtxt(extra["pulse.txt"].splitlines())
    if table.ndim != 2 or table.shape[1] < 2 or len(table) < 10:
        raise ValueError("pulse table is garbled")
    return table[:, 0], table[:, 1]


def pulse_error(time, voltage, reference_time, reference):
    """Largest deviation from the reference as a fraction of its peak, and where it falls."""
    expected = np.interp(time, reference_time, reference)
    deviation = np.abs(np.asarray(voltage) - expected)
    worst = int(np.argmax(deviation))
    return float(deviation[worst] / np.max(np.abs(reference))), float(time[worst])


# plot and command line


def plot(path):
    """Draw SDD21 of the 6, 14 and 17 dB lines up to 5 GHz."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = np.linspace(10e6, 5e9, 500)
    figure, axes = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    for loss in LOSSES_DB:
        length = length_for_loss(loss)
        gain = 20 * np.log10(np.abs(sdd21(length, frequency)))
        line, = axes.plot(frequency / 1e9, gain, label=f"{loss:g} dB line, {length:.3f} m")
        axes.plot(NYQUIST / 1e9, -loss_db(length), "o", color=line.get_color(), markersize=4)
    axes.axvline(NYQUIST / 1e9, color="grey", linestyle="--", linewidth=1)
    axes.annotate("1.25 GHz", (NYQUIST / 1e9, -2), xytext=(4, 0), textcoords="offset points")
    axes.set_xlim(0, 5)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("SDD21 (dB), 100 ohm differential")
    axes.grid(True, linewidth=0.5)
    axes.legend(loc="lower left")
    axes.set_title("Stripline channel model, SDD21 from scikit-rf\n" + PLOT_COMMAND, fontsize=9)
    figure.tight_layout()
    path = pathlib.Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path)
    plt.close(figure)
    return path


def summary(folder):
    """Print the figures of every line: length, losses and pulse error of the SPICE view."""
    folder = pathlib.Path(folder)
    print(f"strip_width_mm = {strip_width() * 1e3:.4f}")
    print(f"even_impedance_ohm = {mode_impedances_air()['even'] / math.sqrt(PERMITTIVITY):.2f}")
    for loss in LOSSES_DB:
        tag = f"{loss:g}db"
        length = length_for_loss(loss)
        spice = write_spice(folder / f"channel_{tag}.spice", loss)
        time, voltage = spice_pulse(spice)
        reference_time, reference = pulse_response(loss)
        error, _ = pulse_error(time, voltage, reference_time, reference)
        print(f"length_{tag}_m = {length:.4f}")
        print(f"delay_{tag}_ns = {mode_fit(length, 'odd').delay * 1e9:.3f}")
        print(f"model_loss_{tag} = {loss_db(length):.3f}")
        print(f"channel_loss_db_{tag} = {channel_loss_db(spice):.3f}")
        print(f"pulse_peak_{tag}_mv = {reference.max() * 1e3:.2f}")
        print(f"pulse_error_{tag}_pct = {100 * error:.3f}")


def main():
    parser = argparse.ArgumentParser(description="stripline channel model")
    commands = parser.add_subparsers(dest="command", required=True)
    command = commands.add_parser("plot", help="draw SDD21 of the three lines")
    command.add_argument("path")
    command = commands.add_parser("spice", help="write nh_channel and nh_farend")
    command.add_argument("path")
    command.add_argument("--loss", type=float, default=14.0)
    command.add_argument("--no-farend", action="store_true")
    command = commands.add_parser("farend", help="write nh_farend alone")
    command.add_argument("path")
    command = commands.add_parser("loss", help="measure SDD21 loss of a SPICE channel")
    command.add_argument("path")
    command = commands.add_parser("summary", help="fit, write and check every line")
    command.add_argument("folder")
    args = parser.parse_args()

    if args.command == "plot":
        print(f"plotting {args.path}", file=sys.stderr)
        plot(args.path)
    elif args.command == "spice":
        print(f"writing the {args.loss:g} dB channel to {args.path}", file=sys.stderr)
        write_spice(args.path, args.loss, farend=not args.no_farend)
    elif args.command == "farend":
        write_farend(args.path)
    elif args.command == "loss":
        print(f"channel_loss_db = {channel_loss_db(args.path):.4f}")
    else:
        summary(args.folder)


if __name__ == "__main__":
    main()
