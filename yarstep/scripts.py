# ==============================================================================
# scripts.py  Bench and layout scripts loaded as modules
# ==============================================================================

import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def load(path):
    """Module of a script under the project's root, such as benches/linearity.py."""
    path = ROOT / path
    spec = importlib.util.spec_from_file_location(path.stem, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def print_figures(figures):
    """Figures as the 'name = number' lines that signoff reads."""
    for name, value in figures:
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
