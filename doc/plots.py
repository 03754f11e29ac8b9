"""Datasheet plots from the long records on the model and the model bench's comparator runs."""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from stoke import blocks, model  # noqa: E402

CORNER_ORDER = ("tt", "ss_cold", "ff_hot")


def worst(results):
    return min(results, key=lambda result: result["spectrum"]["sndr_db"])


def spectrum_plot(results, path):
    run = worst(results)
    codes = np.asarray(run["codes"], float)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[0] = 0
    decibels = 10 * np.log10(np.maximum(power / power.max(), 1e-16))
    frequency = np.arange(len(power)) / len(codes) * model.SAMPLE_RATE / 1e3
    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=110)
    axes.plot(frequency, decibels, linewidth=0.6)
    figures = run["spectrum"]
    axes.set_title(f"Model output spectrum, {run['corner']} draw {run['sample']}: SNDR {figures['sndr_db']:.1f} dB, "
                   f"SFDR {figures['sfdr_db']:.1f} dB", fontsize=9)
    axes.set_xlabel("Frequency (kHz)")
    axes.set_ylabel("Power (dBc)")
    axes.set_ylim(-130, 5)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def linearity_plot(results, path):
    run = max(results, key=lambda result: max(abs(value) for value in result["dnl"]))
    code = np.arange(1, model.CODES - 1)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.2), dpi=110, sharex=True)
    upper.plot(code, run["dnl"], linewidth=0.5)
    upper.set_ylabel("DNL (LSB)")
    upper.set_title(f"Model ramp histogram, {run['corner']} draw {run['sample']} (largest DNL of all runs)",
                    fontsize=9)
    lower.plot(code, run["inl"], linewidth=0.7, color="tab:red")
    lower.set_ylabel("INL (LSB)")
    lower.set_xlabel("Code")
    for axes in (upper, lower):
        axes.set_ylim(-1, 1)
        axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def decision_plot(folder, path):
    figure, axes = plt.subplots(figsize=(6.4, 3.4), dpi=110)
    for corner in CORNER_ORDER:
        log = Path(folder) / f"{corner}_sample_1" / "delay" / "run.log"
        delays = blocks.read_delays(log)
        overdrive = np.array([abs(v) for v, _ in delays])
        time = np.array([t for _, t in delays])
        order = np.argsort(overdrive)
        line, = axes.semilogx(overdrive[order] * 1e3, time[order] * 1e9, "o", markersize=3, label=corner)
        intercept, tau = blocks.regeneration(delays)
        span = np.logspace(np.log10(overdrive.min()), np.log10(overdrive.max()), 50)
        axes.semilogx(span * 1e3, (intercept - tau * np.log(span)) * 1e9, color=line.get_color(), linewidth=0.8)
    axes.set_xlabel("Overdrive beyond the offset (mV)")
    axes.set_ylabel("Decision time (ns)")
    axes.set_title("Comparator decision time, extracted layout, draw 1 of each corner", fontsize=9)
    axes.grid(alpha=0.3, which="both")
    axes.legend(fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv):
    if len(argv) != 2:
        raise SystemExit("usage: python3 doc/plots.py RECORDS_FOLDER OUTPUT_FOLDER")
    records, out = Path(argv[0]), Path(argv[1])
    try:
        results = json.loads((records / "curves.json").read_text())
    except (OSError, ValueError) as error:
        raise SystemExit(f"doc/plots.py: cannot read the long records ({error})")
    spectrum_plot(results, out / "model_spectrum.png")
    linearity_plot(results, out / "model_linearity.png")
    try:
        decision_plot(records / "spec" / "model", out / "decision_time.png")
    except ValueError as error:
        raise SystemExit(f"doc/plots.py: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
