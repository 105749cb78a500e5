# ==============================================================================
# sfdr_post.py  SFDR and latch-supply spur of a sine record
# ==============================================================================
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from yarstep import record, scripts, spectrum  # noqa: E402

# The 20 mV vddl tone of benches/sfdr.spice, 10.9375 MHz
LATCH_TONE_BIN = 7


def tone_bins(tone):
    bins = [tone, spectrum.FUNDAMENTAL_BIN - tone, spectrum.FUNDAMENTAL_BIN + tone]
    return [b for b in bins if 0 < b <= spectrum.NYQUIST_BIN]


def record_figures(sine, tone_bin=LATCH_TONE_BIN):
    """Figures of one sine record. A supply tone at tone_bin shows at that
    bin and as sidebands of the fundamental. The code table has a spur of its
    own at bin 7, so latch_spur_dbfs reads the record less the fitted ideal
    table; latch_record_spur_dbfs is the plain record."""
    result = sine.result
    bins = tone_bins(tone_bin)
    return [
        ("sfdr_dbc", result.sfdr_dbc),
        ("ideal_sfdr_dbc", sine.ideal_sfdr_dbc),
        ("spur_bin", result.spur_bin),
        ("fundamental_dbfs", result.levels_dbfs[spectrum.FUNDAMENTAL_BIN]),
        ("own_spur_dbc", sine.own.spur_dbc),
        ("own_spur_bin", sine.own.spur_bin),
        ("latch_spur_dbfs", spectrum.own_level_dbfs(sine.own, bins, record.FULL_SCALE_V)),
        ("latch_record_spur_dbfs", max(result.levels_dbfs[b] for b in bins)),
    ]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Read a sine record of the whole DAC.")
    parser.add_argument("--trace", default="sfdr_trace.txt")
    parser.add_argument("--plot", type=Path, help="write the spectrum to this PNG")
    parser.add_argument("--label", default="", help="words that name the run, for the plot's title")
    arguments = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    sine = record.read_trace(folder / arguments.trace)
    scripts.print_figures(record_figures(sine))

    if arguments.plot:
        title = "\n".join(filter(None, ["Yarstep, 45.3 MHz full-scale sine", arguments.label]))
        spectrum.plot_spectrum(sine.result, arguments.plot, title=title)


if __name__ == "__main__":
    main()
