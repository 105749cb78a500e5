# ==============================================================================
# linearity.py  Code sweep and test-mode states of cs_array
# ==============================================================================

import os
import re
import subprocess
import sys

import numpy as np

sys.path.insert(0, os.getcwd())
from yarstep import linearity  # noqa: E402

CELLS = linearity.CELLS
SWITCH_PORTS = " ".join(f"swp{k}" for k in range(CELLS)) + " " + " ".join(f"swn{k}" for k in range(CELLS))


def environment(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"linearity: {name} is not set")
    return value


# ---------------------------------------------------------------- deck
def steering(k):
    """Expression of the state index, 1 where cell k steers to outp."""
    s = "floor(v(state) + 0.5)"
    test_mode = f"(abs({s} - {linearity.CODES + k}) < 0.5 ? 1 : 0)"
    if k < linearity.BINARY_CELLS:
        code = f"(floor({s} / {2 ** k}) - 2 * floor({s} / {2 ** (k + 1)}))"
    else:
        code = f"({s} >= {linearity.UNARY_WEIGHT * (k - linearity.BINARY_CELLS + 1)} ? 1 : 0)"
    return f"({s} < {linearity.CODES} ? {code} : {test_mode})"


def deck(header, netlist, count):
    lines = [
        "Yarstep static linearity, code sweep and test mode",
        f".include {header}",
        f".include {netlist}",
        "",
        "Vavdd  avdd  0     {vdd}",
        "Iref   0     iref  39.2u",
        "Rref   iref  0     10meg",
        "",
        "* 50 ohm loads to avdd, sensed by zero-volt sources",
        "Vsensep avdd  loadp 0",
        "Rloadp  loadp outp  50",
        "Vsensen avdd  loadn 0",
        "Rloadn  loadn outn  50",
        "",
        "Xbias  iref vb0 vb1 vswl avdd 0 bias_gen",
        f"Xarr   outp outn vb0 vb1 {SWITCH_PORTS} 0 cs_array",
        "",
        "* State index: codes 0 to 255, then each cell alone, then all to outn.",
        "* One DC sweep, so every point starts from its neighbour's solution.",
        "* The index is read from the source itself, never from a solved node,",
        "* so that every comparison is between whole numbers.",
        "Vstate state 0 0",
        "",
        "* Gates sit at avdd (on) or at vswl (off) through 500 ohm, as a driver",
        "* holds them.",
    ]
    for k in range(CELLS):
        lines += [
            f"Bsteer{k} steer{k} 0 V = {steering(k)}",
            f"Bp{k} dp{k} 0 V = v(vswl) + v(steer{k}) * (v(avdd) - v(vswl))",
            f"Bn{k} dn{k} 0 V = v(avdd) - v(steer{k}) * (v(avdd) - v(vswl))",
            f"Rp{k} dp{k} swp{k} 500",
            f"Rn{k} dn{k} swn{k} 500",
        ]
    lines += [
        "",
        ".control",
        f"dc vstate 0 {count - 1} 1",
        "let differential = i(vsensep) - i(vsensen)",
        "wrdata states.txt differential",
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


# ---------------------------------------------------------------- run
def run(folder, text, count):
    path = os.path.join(folder, "linearity.sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, "linearity.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"^\s*(Error|error:)", log, re.MULTILINE):
        sys.exit(f"linearity: ngspice failed, see {folder}/linearity.log")
    return read_states(os.path.join(folder, "states.txt"), count)


def read_states(path, count):
    """Differential current of states 0 to count - 1 from the sweep's table."""
    table = np.loadtxt(path, ndmin=2)
    if table.shape != (count, 2):
        raise ValueError(f"{path}: {table.shape[0]} states, not {count}")
    if not np.array_equal(np.round(table[:, 0]), np.arange(count)):
        raise ValueError(f"{path}: the sweep skipped or repeated a state")
    currents = table[:, 1]
    if not np.all(np.isfinite(currents)):
        raise ValueError("a state's current is not finite")
    return currents


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = environment("SIGNOFF_DIR")
    count = linearity.CODES + CELLS + 1
    differential = run(folder, deck(header, netlist, count), count)

    sweep = differential[:linearity.CODES]
    single = differential[linearity.CODES:linearity.CODES + CELLS]
    all_to_outn = differential[-1]

    print(f"inl_lsb = {linearity.worst(linearity.inl(sweep)):.5f}")
    print(f"dnl_lsb = {linearity.worst(linearity.dnl(sweep)):.5f}")
    print(f"prediction_error_lsb = {linearity.prediction_error(sweep, all_to_outn, single):.5f}")
    # half the swing of I(outp) - I(outn), the current of all 255 units
    print(f"full_scale_ma = {1e3 * (sweep[-1] - sweep[0]) / 2:.5f}")


if __name__ == "__main__":
    main()
