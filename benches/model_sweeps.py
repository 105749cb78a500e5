# ==============================================================================
# model_sweeps.py  Model SFDR over tone, amplitude and mismatch samples
# ==============================================================================

import argparse
import copy
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from yarstep import codes, linearity, model, record, spectrum  # noqa: E402

TONE_BINS  = [7, 19, 29, 41, 51, 59]
AMPLITUDES = [0.0, -6.0, -12.0, -20.0]


def tone(fitted, cycles, amplitude_dbfs):
    """Model record of a coherent tone, read against its own code table."""
    return record.model_tone(fitted, cycles, 10 ** (amplitude_dbfs / 20))


def bin_mhz(cycles):
    return cycles / codes.CODES / model.CLOCK_PERIOD / 1e6


def plot(path, x, series, xlabel, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(6, 3.5))
    for label, values, style in series:
        axes.plot(x, values, style, label=label)
    axes.set_xlabel(xlabel)
    axes.set_ylabel("SFDR (dBc)")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="best", fontsize=8)
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


# ---------------------------------------------------------------- frequency and amplitude
def frequency(fitted, run, output, picture, datasheet):
    lines = [f"# Model SFDR against tone and amplitude, {run}", "",
             "Full-scale coherent tones of 128 clocks at 200 MS/s, each with the phase of its best "
             "ideal SFDR. The ideal column is the code table's own SFDR.", "",
             "| Bin | Tone (MHz) | Model SFDR (dBc) | Worst bin | Ideal (dBc) | Model's own spur (dBc) |",
             "|---|---|---|---|---|---|"]
    tones = []
    for cycles in TONE_BINS:
        sine = tone(fitted, cycles, 0.0)
        tones.append((cycles, sine))
        lines.append(f"| {cycles} | {bin_mhz(cycles):.2f} | {sine.result.sfdr_dbc:.2f} | {sine.result.spur_bin} "
                     f"| {sine.ideal_sfdr_dbc:.2f} | {sine.own.spur_dbc:.2f} |")

    lines += ["", "The 45.3 MHz tone (bin 29) at lower amplitudes:", "",
              "| Amplitude (dBFS) | Model SFDR (dBc) | Worst bin | Ideal (dBc) | Model's own spur (dBc) |",
              "|---|---|---|---|---|"]
    levels = []
    for amplitude in AMPLITUDES:
        sine = tone(fitted, codes.CYCLES, amplitude)
        levels.append((amplitude, sine))
        lines.append(f"| {amplitude:.0f} | {sine.result.sfdr_dbc:.2f} | {sine.result.spur_bin} "
                     f"| {sine.ideal_sfdr_dbc:.2f} | {sine.own.spur_dbc:.2f} |")
    output.write_text("\n".join(lines) + "\n")

    megahertz = [bin_mhz(cycles) for cycles, _ in tones]
    series = [("model", [sine.result.sfdr_dbc for _, sine in tones], "o-"),
              ("ideal code table", [sine.ideal_sfdr_dbc for _, sine in tones], "s--"),
              ("model less the code table's own spurs", [-sine.own.spur_dbc for _, sine in tones], "^:")]
    for path in (picture, datasheet):
        if path:
            plot(path, megahertz, series, "output frequency (MHz)",
                 f"Yarstep model SFDR, full scale, 200 MS/s\n{run}")
    return lines


# ---------------------------------------------------------------- mismatch samples
def sample_currents(folder):
    """Cell currents of every sample folder NAME_sample_K, by K."""
    found = {}
    for path in sorted(Path(folder).glob("*_sample_*/currents.json")):
        number = int(path.parent.name.rsplit("_", 1)[1])
        currents = np.array(json.loads(path.read_text())["currents"], dtype=float)
        if currents.shape != (linearity.CELLS,) or not np.all(np.isfinite(currents)):
            raise ValueError(f"{path}: not {linearity.CELLS} finite cell currents")
        found[number] = currents
    return found


def mismatch(fitted, run, samples, expected, output, picture):
    nominal = tone(fitted, codes.CYCLES, 0.0)
    lines = [f"# Model SFDR with the static errors of the mismatch samples, {run}", "",
             "Each sample's cell currents come from its own test-mode states; every other fit is the "
             f"nominal one. Nominal model SFDR {nominal.result.sfdr_dbc:.2f} dBc.", "",
             "| Sample | Model SFDR (dBc) | Worst bin | Model's own spur (dBc) | Own spur bin |",
             "|---|---|---|---|---|"]
    figures = []
    for number in sorted(samples):
        sampled = copy.deepcopy(fitted)
        sampled.currents = samples[number]
        sine = tone(sampled, codes.CYCLES, 0.0)
        figures.append((number, sine))
        lines.append(f"| {number} | {sine.result.sfdr_dbc:.2f} | {sine.result.spur_bin} | {sine.own.spur_dbc:.2f} "
                     f"| {sine.own.spur_bin} |")
    missing = sorted(set(range(1, expected + 1)) - set(samples))
    if figures:
        worst_number, worst = min(figures, key=lambda item: item[1].result.sfdr_dbc)
        lines += ["", f"Worst of {len(figures)}: {worst.result.sfdr_dbc:.2f} dBc (sample {worst_number}). "
                  f"Best: {max(sine.result.sfdr_dbc for _, sine in figures):.2f} dBc."]
    if missing:
        lines += ["", f"Samples with no cell currents (their run failed): {', '.join(map(str, missing))}."]
    output.write_text("\n".join(lines) + "\n")
    if picture and figures:
        plot(picture, [number for number, _ in figures],
             [("model, sample's cell currents", [sine.result.sfdr_dbc for _, sine in figures], "o"),
              ("model, nominal", [nominal.result.sfdr_dbc] * len(figures), "--")],
             "mismatch sample (seed)", f"Yarstep model SFDR, 45.3 MHz full scale\n{run}")
    return lines, missing


def main(argv=None):
    parser = argparse.ArgumentParser(description="Model SFDR over tones, amplitudes or mismatch samples.")
    parser.add_argument("sweep", choices=["frequency", "mismatch"])
    parser.add_argument("--fits", type=Path, required=True, help="model.json of the model_fits bench")
    parser.add_argument("--run", required=True, help="words naming the run, for the summary and plot")
    parser.add_argument("--output", type=Path, required=True)
    parser.add_argument("--plot", type=Path)
    parser.add_argument("--datasheet-plot", type=Path)
    parser.add_argument("--samples", type=Path, help="run folder of the model_static bench's samples")
    parser.add_argument("--expected", type=int, default=30)
    arguments = parser.parse_args(argv)

    try:
        fitted = model.load(arguments.fits)
    except (OSError, KeyError, ValueError) as error:
        sys.exit(f"model_sweeps: {arguments.fits}: {error}")

    try:
        if arguments.sweep == "frequency":
            lines = frequency(fitted, arguments.run, arguments.output, arguments.plot, arguments.datasheet_plot)
            missing = []
        else:
            if not arguments.samples:
                parser.error("mismatch needs --samples")
            lines, missing = mismatch(fitted, arguments.run, sample_currents(arguments.samples),
                                      arguments.expected, arguments.output, arguments.plot)
    except (ValueError, OSError, spectrum.RecordError, model.ModelError) as error:
        sys.exit(f"model_sweeps: {error}")
    print("\n".join(lines))
    if missing:
        sys.exit(f"model_sweeps: {len(missing)} samples failed")


if __name__ == "__main__":
    main()
