# ==============================================================================
# linearity.py  Code sweep and test-mode states of cs_array
# ==============================================================================

import os
import sys

sys.path.insert(0, os.getcwd())
from yarstep import array_bench, linearity  # noqa: E402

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

    figures = linearity.state_figures(differential)
    print(f"inl_lsb = {linearity.worst(figures['inl']):.5f}")
    print(f"dnl_lsb = {linearity.worst(figures['dnl']):.5f}")
    print(f"prediction_error_lsb = {figures['prediction_error']:.5f}")
    # half the swing of I(outp) - I(outn), the current of all 255 units
    print(f"full_scale_ma = {1e3 * (differential[linearity.CODES - 1] - differential[0]) / 2:.5f}")


if __name__ == "__main__":
    main()
