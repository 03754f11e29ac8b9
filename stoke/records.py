"""Long records on the model, too long for CI: ramp linearity and SNDR against frequency and amplitude."""

import argparse
import json
import re
import sys
from pathlib import Path

import numpy as np

from stoke import blocks, model

HITS_PER_CODE = 64
RAMP_SPAN = 2.12
RECORD_POINTS = 4096
# primes, so that every record is coherent and visits each code phase once
FREQUENCY_CYCLES = (41, 101, 401, 1009, 1601, 2039)
AMPLITUDES_DBFS = (-40.0, -20.0, -6.0, -3.0, -1.0, -0.1)
SNDR_LIMIT = 56.0
DNL_LIMIT = 1.0


def histogram_linearity(codes, codes_total=model.CODES):
    """DNL and INL (LSB) of codes 1 to 1022 from a ramp's code histogram; the end codes take the
    overrange and are left out."""
    hits = np.bincount(np.asarray(codes, int), minlength=codes_total)
    if len(hits) != codes_total:
        raise ValueError(f"a code lies outside 0 to {codes_total - 1}")
    inner = hits[1:-1].astype(float)
    if inner.mean() < HITS_PER_CODE - 1:
        raise ValueError(f"{inner.mean():.1f} hits a code, fewer than {HITS_PER_CODE}")
    dnl = inner / inner.mean() - 1
    inl = np.cumsum(dnl)
    return dnl, inl


def met(result):
    """A run misses on a code with no hits (DNL of -1), a DNL beyond the limit or an SNDR below it."""
    dnl = np.asarray(result["dnl"], float)
    lowest = min(sndr for _, sndr in result["by_frequency"])
    return bool(dnl.min() > -1 and np.abs(dnl).max() <= DNL_LIMIT
                and min(result["spectrum"]["sndr_db"], lowest) >= SNDR_LIMIT)


def ramp_codes(converter, seed, vcm=0.9, span=RAMP_SPAN):
    """Codes of a slow differential ramp across the range and a little beyond, with noise."""
    points = int(np.ceil(HITS_PER_CODE * model.CODES * span / 2 * 1.05))
    level = np.linspace(-span / 2, span / 2, points)
    return converter.convert(vcm + level / 2, vcm - level / 2, seed=seed)


def sweeps(converter, seed, vcm=0.9):
    """SNDR (dB) against input frequency at full scale and against amplitude near Nyquist."""
    by_frequency = []
    for cycles in FREQUENCY_CYCLES:
        codes = model.sine_record(converter, 1.0, cycles, RECORD_POINTS, vcm, seed=seed)
        by_frequency.append((cycles / RECORD_POINTS * model.SAMPLE_RATE, model.spectrum(codes, cycles)["sndr_db"]))
    by_amplitude = []
    for dbfs in AMPLITUDES_DBFS:
        codes = model.sine_record(converter, 10 ** (dbfs / 20), FREQUENCY_CYCLES[-1], RECORD_POINTS, vcm, seed=seed)
        by_amplitude.append((dbfs, model.spectrum(codes, FREQUENCY_CYCLES[-1])["sndr_db"]))
    return by_frequency, by_amplitude


def runs(folder):
    """Model runs below a `signoff sim` output folder: [(corner, sample, run folder)]."""
    found = []
    for path in sorted(Path(folder).glob("*/parameters.json")):
        name = path.parent.name
        match = re.fullmatch(r"(.+)_sample_(\d+)", name)
        if not match:
            raise ValueError(f"{path.parent}: not a run of one corner and sample")
        found.append((match.group(1), int(match.group(2)), path.parent))
    if not found:
        raise ValueError(f"{folder}: no model runs with their parameters")
    return found


def record(folder):
    """Every long record for every run, as a list of dicts."""
    results = []
    for corner, sample, run in runs(folder):
        converter = blocks.restore(run / "parameters.json")
        codes = model.sine_record(converter, blocks.SINE_AMPLITUDE, blocks.SINE_CYCLES, blocks.SINE_POINTS,
                                  seed=sample)
        dnl, inl = histogram_linearity(ramp_codes(converter, seed=sample))
        by_frequency, by_amplitude = sweeps(converter, seed=sample)
        results.append({
            "corner": corner,
            "sample": sample,
            "spectrum": model.spectrum(codes, blocks.SINE_CYCLES),
            "codes": codes.tolist(),
            "dnl": dnl.tolist(),
            "inl": inl.tolist(),
            "by_frequency": by_frequency,
            "by_amplitude": by_amplitude,
        })
    return results


def table(results, command):
    """The results as the Markdown page doc/records.md."""
    lines = [
        "# Long records on the model",
        "",
        "These records run the behavioural model, whose parameters come from the model bench's block",
        "simulations at each corner and mismatch draw. They are too long for CI. The figures below are",
        f"from `{command}`, and every figure on this page comes from the model.",
        "",
        f"The ramp has at least {HITS_PER_CODE} hits a code. DNL and INL are read from its code histogram",
        "over codes 1 to 1022, with the INL taken against the end points. A miss is a code with no hits,",
        f"a DNL beyond 1 LSB or an SNDR below {SNDR_LIMIT:g} dB.",
        "",
        "| Corner | Draw | SNDR near Nyquist (dB) | SFDR (dB) | Worst DNL (LSB) | Worst INL (LSB) | "
        "Lowest SNDR, 10 kHz to Nyquist (dB) | Result |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for result in results:
        dnl = max(abs(value) for value in result["dnl"])
        inl = max(abs(value) for value in result["inl"])
        lowest = min(sndr for _, sndr in result["by_frequency"])
        sndr = result["spectrum"]["sndr_db"]
        verdict = "met" if met(result) else "missed"
        lines.append(f"| {result['corner']} | {result['sample']} | {sndr:.2f} | {result['spectrum']['sfdr_db']:.1f} | "
                     f"{dnl:.3f} | {inl:.3f} | {lowest:.2f} | {verdict} |")
    worst = min(results, key=lambda result: result["spectrum"]["sndr_db"])
    lines += [
        "",
        f"SNDR against input frequency at full scale and against amplitude at "
        f"{blocks.SINE_CYCLES / blocks.SINE_POINTS * model.SAMPLE_RATE / 1e3:.1f} kHz, "
        f"for the worst run ({worst['corner']}, draw {worst['sample']}):",
        "",
        "| Input (kHz) | SNDR (dB) |",
        "|---|---|",
        *[f"| {frequency / 1e3:.1f} | {sndr:.2f} |" for frequency, sndr in worst["by_frequency"]],
        "",
        "| Amplitude (dBFS) | SNDR (dB) |",
        "|---|---|",
        *[f"| {dbfs:g} | {sndr:.2f} |" for dbfs, sndr in worst["by_amplitude"]],
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folder", type=Path, help="spec/model folder of a `signoff sim` run of the model bench")
    parser.add_argument("--out", type=Path, required=True, help="Markdown page of results")
    parser.add_argument("--curves", type=Path, required=True, help="JSON of the curves, for the plots")
    parser.add_argument("--command", default="make records", help="the command that made the runs")
    args = parser.parse_args(argv)
    try:
        results = record(args.folder)
    except ValueError as error:
        raise SystemExit(f"stoke.records: {error}")
    args.out.write_text(table(results, args.command))
    args.curves.parent.mkdir(parents=True, exist_ok=True)
    args.curves.write_text(json.dumps(results))
    misses = sum("| missed |" in line for line in args.out.read_text().splitlines())
    print(f"{len(results)} runs recorded in {args.out}, {misses} missed")


if __name__ == "__main__":
    sys.exit(main())
