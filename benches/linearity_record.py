# ==============================================================================
# linearity_record.py  Worst linearity sample: plot and tester log
# ==============================================================================

import argparse
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from yarstep import array_bench, linearity, tester  # noqa: E402

COUNT = array_bench.ALL_STATES


def samples(run):
    """Folders of the run's mismatch samples, by sample number."""
    found = {}
    for folder in (run / "spec" / "linearity").glob("*_sample_*"):
        match = re.search(r"_sample_(\d+)$", folder.name)
        if match:
            found[int(match.group(1))] = folder
    if not found:
        sys.exit(f"linearity_record: {run} holds no mismatch samples of the linearity bench")
    return dict(sorted(found.items()))


# ---------------------------------------------------------------- outputs
def plot(result, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    codes = np.arange(linearity.CODES)
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 4.5), sharex=True)
    upper.plot(codes, result["inl"], color="tab:blue", linewidth=1)
    upper.set_ylabel("INL (LSB)")
    lower.plot(codes[1:], result["dnl"], color="tab:red", linewidth=1)
    lower.set_ylabel("DNL (LSB)")
    lower.set_xlabel("code")
    lower.set_xlim(0, linearity.CODES - 1)
    for axes in (upper, lower):
        axes.axhline(0, color="black", linewidth=0.5)
        axes.grid(True, alpha=0.3)
    upper.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    plt.close(figure)


def write_log(folder, path, note):
    """The 20 test-mode states as a tester logs them: amperes into each pin."""
    names, table = linearity.read_state_table(folder / "states.txt", COUNT)
    outp = table[:, names.index("vsensep#branch")]
    outn = table[:, names.index("vsensen#branch")]
    rows = [f"# {line}" for line in note] + [",".join(tester.COLUMNS)]
    for offset, state in enumerate(tester.STATES):
        index = linearity.CODES + offset
        rows.append(f"{state},{outp[index]:.9e},{outn[index]:.9e}")
    path.write_text("\n".join(rows) + "\n")


def main():
    parser = argparse.ArgumentParser(description="plot the worst |INL| sample of a linearity run")
    parser.add_argument("run", type=Path, help="the --out folder of a signoff sim run of the linearity bench")
    parser.add_argument("--png", type=Path, required=True)
    parser.add_argument("--log", type=Path, help="write that sample's test-mode states as a tester CSV")
    parser.add_argument("--label", default="", help="words that name the run, for the plot and the log")
    arguments = parser.parse_args()

    results = {}
    for number, folder in samples(arguments.run).items():
        try:
            results[number] = linearity.state_figures(array_bench.read_states(folder / "states.txt", COUNT))
        except linearity.StateError as error:
            sys.exit(f"linearity_record: sample {number}: {error}")

    worst = max(results, key=lambda number: linearity.worst(results[number]["inl"]))
    result = results[worst]
    run = f"sample {worst}, worst |INL| of {len(results)}"
    title = f"linearity bench, {run}, {arguments.label}".rstrip(", ")

    inl, inl_code = tester.worst_at(result["inl"])
    dnl, dnl_code = tester.worst_at(result["dnl"], first_code=1)
    print(f"sample = {worst}")
    print(f"inl_lsb = {abs(inl):.5f} (code {inl_code}, {inl:+.5f})")
    print(f"dnl_lsb = {abs(dnl):.5f} (code {dnl_code}, {dnl:+.5f})")
    print(f"prediction_error_lsb = {result['prediction_error']:.5f}")

    plot(result, arguments.png, title)
    if arguments.log:
        note = [f"Test-mode states of the {title}.",
                "Currents in amperes into each pin, read by the bench's sense sources."]
        write_log(samples(arguments.run)[worst], arguments.log, note)


if __name__ == "__main__":
    main()
