# ==============================================================================
# array_bench.py  Array and bias decks in code and test-mode states
# ==============================================================================

import os
import re
import subprocess

import numpy as np

from yarstep import linearity

CELLS = linearity.CELLS
STIMULUS = re.compile(r"^(state|steer\d+)$")
SWITCH_PORTS = " ".join(f"swp{k}" for k in range(CELLS)) + " " + " ".join(f"swn{k}" for k in range(CELLS))
ALL_STATES = linearity.CODES + CELLS + 1


class SimulationError(RuntimeError):
    """ngspice failed or wrote nothing to read."""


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


def circuit(header, netlist, title="Yarstep static linearity, code sweep and test mode", pins=("outp", "outn")):
    """Array and bias on 50 ohm loads, gates set by the state index. pins
    names the array's output nodes, which a deck may join to outp and outn
    through probes of its own."""
    lines = [
        title,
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
        "Xbias  iref vb0 vb1 vswl 0 avdd avdd 0 bias_gen",
        f"Xarr   {pins[0]} {pins[1]} vb0 vb1 {SWITCH_PORTS} 0 cs_array",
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


def control(body, append=False):
    """A control block whose wrdata tables name their columns and share one
    scale, appended to when append is set, and the deck's end."""
    settings = ["set wr_vecnames", "set wr_singlescale"] + (["set appendwrite"] if append else [])
    return ["", ".control"] + settings + list(body) + [".endc", ".end", ""]


def outside_control(lines):
    """Lines of a deck outside its .control to .endc sections."""
    kept = []
    inside = False
    for line in lines:
        word = line.strip().lower()
        if word.startswith(".control"):
            inside = True
        if not inside:
            kept.append(line)
        elif word.startswith(".endc"):
            inside = False
    if inside:
        raise SimulationError("a .control section has no .endc")
    return kept


def first_deck(lines):
    return "\n".join(lines + control(["op", "wrdata first.txt all"]))


def held(name):
    """Nodes that sit at the same level in every state: the bias and each
    cell's tail and common source. Outputs, gates and the stimulus move."""
    if not linearity.is_voltage(name) or STIMULUS.match(name):
        return False
    return name in ("iref", "vb0", "vb1", "vswl") or name.startswith(("xbias.", "xarr."))


def nodesets(first):
    # A sweep that starts each state from its neighbour's solution can walk
    # off to a non-physical one where many cells change at once (vb0 at -21 V
    # in one mismatch sample). Each state is solved afresh instead, with the
    # bias and tail nodes nodeset to state 0's solution, so that every state
    # starts from the same physical point and none depends on another.
    names, values = first
    lines = [f".nodeset v({name})={value:.9g}" for name, value in zip(names, values) if held(name)]
    if not any(line.startswith(".nodeset v(vb0)") for line in lines):
        raise linearity.StateError("the first operating point has no vb0 to hold")
    return lines


def state_loop(states, body):
    """Control lines that solve each listed state and run body there."""
    lines = [f"let states = vector({len(states)})"]
    lines += [f"let states[{number}] = {state}" for number, state in enumerate(states)]
    lines += [
        "let number = 0",
        f"while number < {len(states)}",
        "  let index = states[number]",
        "  alter vstate dc = $&index",
    ]
    lines += ["  " + line for line in body]
    lines += [
        "  let number = number + 1",
        "end",
    ]
    return lines


def sweep_deck(lines, first, states):
    body = state_loop(states, ["op", "wrdata states.txt all"])
    return "\n".join(lines + [""] + nodesets(first) + control(body, append=True))


# ---------------------------------------------------------------- run
def simulate(folder, name, text, timeout=600):
    """Run one deck in folder; ngspice's log is kept beside it."""
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    try:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True,
                                timeout=timeout)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"ngspice ran past {timeout} s, see {folder}/{name}.sp") from None
    log = result.stdout + result.stderr
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0 or re.search(r"^\s*(Error|error:)", log, re.MULTILINE):
        raise SimulationError(f"ngspice failed, see {folder}/{name}.log")
    return log


def remove(folder, *names):
    for name in names:
        path = os.path.join(folder, name)
        if os.path.exists(path):
            os.remove(path)


def first_point(folder, lines):
    """State 0's operating point, the start of every other state."""
    remove(folder, "first.txt")
    simulate(folder, "first", first_deck(lines))
    names, table = linearity.read_state_table(os.path.join(folder, "first.txt"), 1)
    return names, table[0]


def solve_states(folder, header, netlist, states):
    """Differential current of the listed states, each refused unless physical."""
    states = list(states)
    lines = circuit(header, netlist)
    first = first_point(folder, lines)
    remove(folder, "states.txt")
    simulate(folder, "linearity", sweep_deck(lines, first, states))
    return read_states(os.path.join(folder, "states.txt"), states)


def read_states(path, states):
    """Differential current of the listed states (or of states 0 to
    states - 1), after every state has passed the node-range and
    current-sum checks."""
    states = list(range(states)) if isinstance(states, int) else list(states)
    count = len(states)
    names, table = linearity.read_state_table(path, count)
    stimulus = [name for name in names if STIMULUS.match(name)]
    if "state" not in names:
        raise linearity.StateError(f"{path}: no state index")
    if not np.array_equal(table[:, names.index("state")], states):
        if states == list(range(count)):
            raise linearity.StateError(f"{path}: the states are not 0 to {count - 1} in order")
        raise linearity.StateError(f"{path}: the states are not {states} in order")
    linearity.check_states(names, table, stimulus=stimulus,
                           label=lambda row: linearity.state_label(states[row]))
    # sensed currents flow from avdd into the loads
    return table[:, names.index("vsensep#branch")] - table[:, names.index("vsensen#branch")]
