# ==============================================================================
# sfdr_post.py  SFDR and supply spurs from a whole-DAC sine record
# ==============================================================================
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from yarstep import record, spectrum  # noqa: E402


def tone_bins(tone):
    bins = [tone, spectrum.FUNDAMENTAL_BIN - tone, spectrum.FUNDAMENTAL_BIN + tone]
    return [b for b in bins if 0 < b <= spectrum.NYQUIST_BIN]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Read a sine record of the whole DAC.")
    parser.add_argument("--trace", default="sfdr_trace.txt")
    parser.add_argument("--tone-bin", type=int, help="bin of a supply tone; prints its worst spur")
    parser.add_argument("--plot", type=Path, help="write the spectrum to this PNG")
    parser.add_argument("--label", default="", help="words that name the run, for the plot's title")
    arguments = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    sine = record.read_trace(folder / arguments.trace)
    result = sine.result

    print(f"sfdr_dbc = {result.sfdr_dbc:.3f}")
    print(f"ideal_sfdr_dbc = {sine.ideal_sfdr_dbc:.3f}")
    print(f"spur_bin = {result.spur_bin}")
    print(f"fundamental_dbfs = {result.levels_dbfs[spectrum.FUNDAMENTAL_BIN]:.3f}")
    print(f"own_spur_dbc = {sine.own.spur_dbc:.3f}")
    print(f"own_spur_bin = {sine.own.spur_bin}")

    # A supply tone at bin b shows at b and as sidebands of the fundamental.
    # The code table has a spur of its own at bin 7, so spur_dbfs reads the
    # record less the fitted ideal table; record_spur_dbfs is the plain record.
    if arguments.tone_bin:
        bins = tone_bins(arguments.tone_bin)
        print(f"spur_dbfs = {spectrum.own_level_dbfs(sine.own, bins, record.FULL_SCALE_V):.3f}")
        print(f"record_spur_dbfs = {max(result.levels_dbfs[b] for b in bins):.3f}")

    if arguments.plot:
        title = "\n".join(filter(None, ["Yarstep, 45.3 MHz full-scale sine", arguments.label]))
        spectrum.plot_spectrum(result, arguments.plot, title=title)


if __name__ == "__main__":
    main()
