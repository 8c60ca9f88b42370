"""Bathtub of the model eye"""
import argparse
import math
import pathlib
import sys

import numpy as np
from scipy.special import log_ndtr, logsumexp

from nuthatch import model, pulses, rundeck, sim, waveform
from nuthatch.model import PHASES, STEP, TIME_STEP, UI

CURSORS = ("main", "post", "pre")
FLOOR = -30.0


class BathtubError(model.ModelError):
    pass


def say(text):
    sys.stderr.write(f"bathtub: {text}\n")
    sys.stderr.flush()


def error_rates(pulse, odd=None, noise=model.NOISE_RMS, jitter=model.JITTER_RMS, reach=0.75):
    """log10 error rate at each sampling instant within `reach` UI of the pulse peak.

    The rails are built exactly as model.statistical_eye builds them, but the rate
    is summed in logarithms at every instant, because the eye's linear cumulative
    distribution loses everything below about 1e-16.
    """
    pulse = model.checked_pulse(pulse)
    odd = pulse if odd is None else model.checked_pulse(odd, "odd-slot pulse")
    if odd.shape != pulse.shape:
        raise BathtubError("the even- and odd-slot pulses differ in length")
    start, stop = model.cursor_span(pulse)
    peak = model.PRECURSOR_BITS * PHASES
    eyes = [(pulse[start:stop], odd[start:stop])]
    if not np.array_equal(odd, pulse):
        eyes.append((odd[start:stop], pulse[start:stop]))
    weights, spread = model.jitter_weights(jitter)
    half = int(round(reach * UI / TIME_STEP))
    times = peak * STEP + np.arange(-half - spread, half + spread + 1) * TIME_STEP

    # Rate of each eye at every instant, before jitter
    rates = np.empty((len(eyes), len(times)))
    for number, (own, other) in enumerate(eyes):
        main, isi = model.rail_cursors(own, other, times)
        small = np.where(np.abs(isi) < noise / 4, isi, 0.0)
        sigma = math.sqrt(noise ** 2 + float(np.max(np.sum(small ** 2, axis=1))))
        total_spread = np.abs(isi).sum(axis=1)
        low = float(np.min(main - total_spread)) - (model.NOISE_SPAN + 2) * sigma
        high = float(np.max(main + total_spread)) + (model.NOISE_SPAN + 2) * sigma
        grid = low + np.arange(int((high - low) / model.VOLTAGE_STEP) + 2) * model.VOLTAGE_STEP
        for index in range(len(times)):
            pdf, lumped = model.rail_distribution(main[index], isi[index], grid, noise / 4)
            total = math.sqrt(noise ** 2 + lumped)
            kept = pdf > 0
            rates[number, index] = logsumexp(np.log(pdf[kept]) + log_ndtr(-grid[kept] / total))

    # Mix the instants over the jitter and average the eyes
    inner = len(times) - 2 * spread
    logs = np.log(weights / len(eyes))
    mixed = np.array([logsumexp(logs[None, :] + rates[:, index:index + len(weights)])
                      for index in range(inner)])
    instants = times[spread:spread + inner] - peak * STEP
    return instants, mixed / math.log(10)


def opening(instants, log10_rates, target=model.TARGET_BER):
    """Left and right instants where the rate crosses the target around its lowest point."""
    level = math.log10(target)
    best = int(np.argmin(log10_rates))
    if log10_rates[best] >= level:
        return None
    left = best
    while left > 0 and log10_rates[left - 1] < level:
        left -= 1
    right = best
    while right < len(instants) - 1 and log10_rates[right + 1] < level:
        right += 1
    if left == 0 or right == len(instants) - 1:
        raise BathtubError("the bathtub does not reach the target on both sides")

    def crossing(inside, outside):
        fraction = ((level - log10_rates[inside])
                    / (log10_rates[outside] - log10_rates[inside]))
        return instants[inside] + fraction * (instants[outside] - instants[inside])
    return crossing(left, left - 1), crossing(right, right + 1)


def run_figures(folder):
    """Figures that a model bench run printed in its log, by name."""
    path = pathlib.Path(folder) / "command.log"
    if not path.is_file():
        raise BathtubError(f"no bench log at {path}")
    found = {}
    for line in path.read_text().splitlines():
        match = rundeck.FIGURE.match(line)
        if match:
            found[match.group(1)] = match.group(2)
    return found


def printed(found, name):
    """One printed figure as a number."""
    if name not in found:
        raise BathtubError(f"the run printed no {name}")
    try:
        value = float(found[name])
    except ValueError:
        raise BathtubError(f"{name} = {found[name]!r} is not a number")
    if not math.isfinite(value):
        raise BathtubError(f"{name} = {found[name]} is not finite")
    return value


def trained_modes(found, loss=sim.CHANNEL_LOSS_DB):
    """Split that the run's training chose on one line."""
    tag = f"{loss:g}db"
    modes = {}
    for cursor in CURSORS:
        value = printed(found, f"trained_{cursor}_{tag}")
        if value != int(value) or value < 0:
            raise BathtubError(f"trained_{cursor}_{tag} = {value} is not a slice count")
        modes[cursor] = int(value)
    return modes


def slice_pulses(folder, vdd):
    """Near-end cursor pulses and the signed duty-cycle error (ps) of a model bench run."""
    names = ["v(txp)", "v(txn)"] + [f"v({line}0)" for line in pulses.GATE_LINES]
    data = waveform.read_wrdata(pathlib.Path(folder) / "pulses" / "run" / "pulses.txt", names,
                                min_rows=200, single_scale=True)
    bits = pulses.probe_bits()
    found = pulses.identify(data["time"], data["v(txp)"] - data["v(txn)"], bits)
    lines = {line: data[f"v({line}0)"] for line in pulses.GATE_LINES}
    dcd = pulses.duty_cycle_error(data["time"], lines, vdd, pulses.data_start(), bits["main"])
    return found["pulses"], 1e12 * dcd


def agree(name, ours, theirs, tolerance):
    if abs(ours - theirs) > tolerance:
        raise BathtubError(f"{name} comes out {ours:.3f} here against the run's {theirs:.3f}, "
                           "so these are not the run's pulses")


def bathtub(folder, vdd, loss=sim.CHANNEL_LOSS_DB):
    """Bathtub of a model bench run's eye with its trained split, checked against its figures."""
    folder = pathlib.Path(folder)
    found = run_figures(folder)
    modes = trained_modes(found, loss)
    say(f"{folder}: trained split {modes['main']} main, {modes['post']} post, "
        f"{modes['pre']} pre on {loss:g} dB")

    # Rebuild the pulses and check them against what the bench printed
    near, dcd_ps = slice_pulses(folder, vdd)
    agree("duty_cycle_error_ps", abs(dcd_ps), printed(found, "duty_cycle_error_ps"), 0.006)
    even, odd = model.symbol_pulses(near, dcd_ps, loss, modes)
    eye = model.statistical_eye(even, odd)
    if loss == sim.CHANNEL_LOSS_DB:
        agree("log10_ber", eye["log10_ber"], printed(found, "log10_ber"), 0.006)
    say(f"eye {eye['height'] * 1e3:.1f} mV x {eye['width']:.3f} UI, log10 error rate "
        f"{eye['log10_ber']:.2f} at {eye['centre_ps']:.1f} ps from the pulse peak")

    # Sweep the sampling instant
    instants, rates = error_rates(even, odd)
    edges = opening(instants, rates)
    width = 0.0 if edges is None else (edges[1] - edges[0]) / UI
    agree("eye width at 1e-12 (UI)", width, eye["width"], 0.01)
    centre = eye["centre_ps"] * 1e-12
    at_centre = float(np.interp(centre, instants, rates))
    agree("log10 error rate at the centre", at_centre, eye["log10_ber"], 0.05)
    say(f"bathtub over {len(instants)} instants, open {width:.3f} UI at 1e-12")
    return {"instants": instants, "log10_rates": rates, "centre": centre, "edges": edges,
            "width": width, "height": eye["height"], "log10_ber": eye["log10_ber"],
            "modes": modes, "dcd_ps": dcd_ps, "loss": loss}


def draw(found, out, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    phase = (found["instants"] - found["centre"]) / UI
    canvas, axis = plt.subplots(figsize=(6.0, 4.3), dpi=100)
    axis.plot(phase, np.maximum(found["log10_rates"], FLOOR - 1), color="tab:blue", linewidth=1.2)
    axis.axhline(math.log10(model.TARGET_BER), color="tab:red", linewidth=0.8, linestyle="--")
    if found["edges"] is not None:
        left, right = ((edge - found["centre"]) / UI for edge in found["edges"])
        axis.annotate("", xy=(left, -12), xytext=(right, -12),
                      arrowprops={"arrowstyle": "<->", "color": "tab:red", "linewidth": 0.8})
        axis.text(0, -11.2, f"{found['width']:.2f} UI at 1e-12", ha="center", fontsize=8,
                  color="tab:red")
    axis.set_ylim(FLOOR, 0)
    axis.set_xlim(phase[0], phase[-1])
    axis.set_xlabel("sampling phase from the eye centre (UI)")
    axis.set_ylabel("log10 bit error rate (estimate)")
    modes = found["modes"]
    axis.set_title(f"{title}\n{modes['main']} main, {modes['post']} post, {modes['pre']} pre "
                   f"(trained), 2 mV rms noise, 2 ps rms jitter\nduty-cycle error "
                   f"{abs(found['dcd_ps']):.2f} ps, log10 error rate {found['log10_ber']:.0f} "
                   "at the centre (below the axis)", fontsize=8)
    axis.grid(True, linewidth=0.3)
    canvas.tight_layout()
    canvas.savefig(out)
    plt.close(canvas)
    say(f"wrote {out}")


def main():
    parser = argparse.ArgumentParser(description="bathtub of a model bench run's eye")
    parser.add_argument("folder", help="the model bench's folder at one corner")
    parser.add_argument("out")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--title", default="bathtub, 14 dB line (model)")
    args = parser.parse_args()
    try:
        draw(bathtub(args.folder, args.vdd), args.out, args.title)
    except (model.ModelError, pulses.PulseError, waveform.WaveformError, OSError) as error:
        print(f"bathtub: failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
