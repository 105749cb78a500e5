# ==============================================================================
# crossings_table.py  Summary table of the crossing runs
# ==============================================================================
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

# ---------------------------------------------------------------- columns
# bench, row or figure, heading. Rows come from signoff's values.csv, the
# delay straight from the driver deck's own print.
COLUMNS = [
    ("driver", "delay", "clock to crossing, 1 cell (ps)"),
    ("driver", "handoff_difference", "hand-off difference (ps)"),
    ("driver", "skew", "skew (ps)"),
    ("driver", "vy_dip", "vy dip (mV)"),
    ("driver", "vswl_movement", "vswl movement, 19 cells (mV)"),
    ("zout", "zout_unary", "Zout (kohm)"),
    ("zout", "headroom_t0", "T0 above vdss (mV)"),
    ("zout", "headroom_t1", "T1 above vdss (mV)"),
    ("psrr_ac", "psrr_ac_avdd", "avdd rejection, array and bias (dB)"),
    ("psrr", "psrr_avdd", "avdd rejection, whole DAC (dB)"),
]
DELAY = re.compile(r"^handoff_ps_one\s*=\s*(\S+)", re.MULTILINE)


def corners(config):
    with open(config, "rb") as handle:
        table = tomllib.load(handle)
    return {corner["name"]: corner for corner in table["corner"]}


def describe(corner):
    passives = corner.get("res", "typ")
    return (f"{corner['process']}, {corner['temp']} C, avdd {corner['vdd']:.2f} V, "
            f"vddl {corner['params']['vddl']:.2f} V, passives {passives}")


def gather(runs):
    """Figures by case and column, marked failed where a run gave none."""
    figures = {}
    for run in runs:
        values = run / "spec" / "values.csv"
        if not values.is_file():
            raise SystemExit(f"crossings: {values} is missing, so {run.name} did not finish")
        with open(values) as handle:
            for record in csv.DictReader(handle):
                figures.setdefault(record["where"], {})[record["row"]] = f"{float(record['value']):.4g}"
        for folder in sorted((run / "spec").glob("*/*/")):
            bench, case = folder.parent.name, folder.name
            row = figures.setdefault(case, {})
            for column_bench, key, _ in COLUMNS:
                if column_bench == bench:
                    row.setdefault(key, "failed")
            log = folder / "run.log"
            found = DELAY.search(log.read_text()) if bench == "driver" and log.is_file() else None
            if found:
                row["delay"] = f"{float(found.group(1)):.1f}"
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description="Summarise the crossing runs as a Markdown table.")
    parser.add_argument("--config", type=Path, default=Path("benches/crossings.toml"))
    parser.add_argument("--output", type=Path, required=True)
    parser.add_argument("runs", type=Path, nargs="+", help="--out folders of signoff sim")
    arguments = parser.parse_args(argv)

    cases = corners(arguments.config)
    figures = gather(arguments.runs)
    lines = [
        "# Crossing runs, extracted array with wire loads",
        "",
        "Each case is one corner of benches/crossings.toml. A blank cell is a bench not run",
        "at that case, and \"failed\" a run that gave no figure. signoff's verdict on each",
        "row is in the runs' spec/table.md.",
        "",
        "| Case | Conditions | " + " | ".join(heading for _, _, heading in COLUMNS) + " |",
        "|---|---|" + "---|" * len(COLUMNS),
    ]
    for name, corner in cases.items():
        row = figures.get(name, {})
        lines.append(f"| {name} | {describe(corner)} | " + " | ".join(row.get(key, "") for _, key, _ in COLUMNS) + " |")
    unknown = sorted(set(figures) - set(cases))
    if unknown:
        sys.exit(f"crossings: runs at cases not in {arguments.config}: {', '.join(unknown)}")
    arguments.output.write_text("\n".join(lines) + "\n")
    print(arguments.output.read_text())


if __name__ == "__main__":
    main()
