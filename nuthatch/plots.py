"""Lane plots"""
import argparse
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from nuthatch import measure, replay, sim, waveform


def far_end_eye(run, out, title):
    """Fold the far-end voltage of a lane run over two UIs around its best phase."""
    run = pathlib.Path(run)
    data = waveform.read_wrdata(run / "lane" / "run" / "lane.txt",
                                ["v(farp)", "v(farn)", "i(vdd)", "v(txp)", "v(txn)"],
                                min_rows=1000, single_scale=True)
    dump = run / "rtl" / "d_words.txt"
    cycles = len(dump.read_text().splitlines()) if dump.is_file() else 0
    words = replay.read_dump(dump, cycles)[sim.RTL_SKIP:]
    sent = replay.serial_bits(words)
    time, far = data["time"], data["v(farp)"] - data["v(farn)"]
    t_first = sim.CLOCK_START + sim.PHASE_OFFSET + sim.PHASE_PERIOD + sim.SKIP_BITS * sim.UI
    figures = measure.lane_figures(time, far, sent, sim.UI, t_first, sim.MAX_LAG, sim.COMPARE)

    # Cut the compared bits into two-UI traces centred on the eye
    start = t_first + (figures["lag_bits"] + figures["eye_phase"] - 1) * sim.UI
    fig, axis = plt.subplots(figsize=(5.5, 3.6), dpi=100)
    for index in range(figures["bits_compared"] - 2):
        begin = start + index * sim.UI
        inside = (time >= begin) & (time <= begin + 2 * sim.UI)
        axis.plot((time[inside] - begin) * 1e12, far[inside] * 1e3, color="tab:blue",
                  linewidth=0.5, alpha=0.35)
    axis.set_xlabel("time (ps)")
    axis.set_ylabel("far-end differential (mV)")
    axis.set_title(f"{title}\n{figures['bits_compared']} bits, {figures['bit_errors']} errors, "
                   f"eye {figures['eye_height_mv']:.0f} mV x {figures['eye_width_ui']:.2f} UI",
                   fontsize=9)
    axis.grid(True, linewidth=0.3)
    fig.tight_layout()
    fig.savefig(out)
    print(f"plots: wrote {out}")


def main():
    parser = argparse.ArgumentParser(description="lane plots")
    parser.add_argument("kind", choices=["eye"])
    parser.add_argument("run", help="the lane bench's run folder")
    parser.add_argument("out")
    parser.add_argument("--title", default="far-end eye, transistor lane (schematic)")
    args = parser.parse_args()
    far_end_eye(args.run, args.out, args.title)


if __name__ == "__main__":
    main()
