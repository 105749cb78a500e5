# ==============================================================================
# linearity.py  Code sweep and test-mode states of cs_array
# ==============================================================================

import os
import sys

sys.path.insert(0, os.getcwd())
from yarstep import array_bench, linearity  # noqa: E402

CELLS = linearity.CELLS
read_states = array_bench.read_states


def environment(name):
    value = os.environ.get(name)
    if not value:
        sys.exit(f"linearity: {name} is not set")
    return value


def main():
    header = environment("SIGNOFF_HEADER")
    netlist = environment("SIGNOFF_NETLIST")
    folder = environment("SIGNOFF_DIR")
    try:
        differential = array_bench.solve_states(folder, header, netlist, range(array_bench.ALL_STATES))
    except (linearity.StateError, array_bench.SimulationError) as error:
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
