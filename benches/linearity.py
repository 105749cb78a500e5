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
STIMULUS = re.compile(r"^(state|steer\d+)$")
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


def circuit(header, netlist):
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
    return lines


def first_deck(header, netlist):
    return "\n".join(circuit(header, netlist) + [
        "",
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        "op",
        "wrdata first.txt all",
        ".endc",
        ".end",
        "",
    ])


def held(name):
    """Nodes that sit at the same level in every state: the bias and each
    cell's tail and common source. Outputs, gates and the stimulus move."""
    if not linearity.is_voltage(name) or STIMULUS.match(name):
        return False
    return name in ("iref", "vb0", "vb1", "vswl") or name.startswith(("xbias.", "xarr."))


def sweep_deck(header, netlist, first, count):
    # A sweep that starts each state from its neighbour's solution can walk
    # off to a non-physical one where many cells change at once (vb0 at -21 V
    # in one mismatch sample). Each state is solved afresh instead, with the
    # bias and tail nodes nodeset to state 0's solution, so that every state
    # starts from the same physical point and none depends on another.
    names, values = first
    nodesets = [f".nodeset v({name})={value:.9g}" for name, value in zip(names, values) if held(name)]
    if not any(line.startswith(".nodeset v(vb0)") for line in nodesets):
        raise linearity.StateError("the first operating point has no vb0 to hold")
    return "\n".join(circuit(header, netlist) + [""] + nodesets + [
        "",
        ".control",
        "set wr_vecnames",
        "set wr_singlescale",
        "set appendwrite",
        "let index = 0",
        f"while index < {count}",
        "  alter vstate dc = $&index",
        "  op",
        "  wrdata states.txt all",
        "  let index = index + 1",
        "end",
        ".endc",
        ".end",
        "",
    ])


# ---------------------------------------------------------------- run
def simulate(folder, name, text):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True, timeout=600)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"^\s*(Error|error:)", log, re.MULTILINE):
        sys.exit(f"linearity: ngspice failed, see {folder}/{name}.log")


def run(folder, header, netlist, count):
    for stale in ("first.txt", "states.txt"):
        if os.path.exists(os.path.join(folder, stale)):
            os.remove(os.path.join(folder, stale))
    simulate(folder, "first", first_deck(header, netlist))
    names, table = linearity.read_state_table(os.path.join(folder, "first.txt"), 1)
    simulate(folder, "linearity", sweep_deck(header, netlist, (names, table[0]), count))
    return read_states(os.path.join(folder, "states.txt"), count)


def read_states(path, count):
    """Differential current of states 0 to count - 1, after every state has
    passed the node-range and current-sum checks."""
    names, table = linearity.read_state_table(path, count)
    stimulus = [name for name in names if STIMULUS.match(name)]
    if "state" not in names:
        raise linearity.StateError(f"{path}: no state index")
    if not np.array_equal(table[:, names.index("state")], np.arange(count)):
        raise linearity.StateError(f"{path}: the states are not 0 to {count - 1} in order")
    linearity.check_states(names, table, stimulus=stimulus, label=linearity.state_label)
    # sensed currents flow from avdd into the loads
    return table[:, names.index("vsensep#branch")] - table[:, names.index("vsensen#branch")]


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = environment("SIGNOFF_DIR")
    count = linearity.CODES + CELLS + 1
    try:
        differential = run(folder, header, netlist, count)
    except linearity.StateError as error:
        sys.exit(f"linearity: {error}")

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
