import importlib.util
from pathlib import Path

CHARACTERISATION = Path(__file__).resolve().parent.parent / "characterisation"


def load(name):
    """The run.py of a characterisation folder as a module, for its tests."""
    spec = importlib.util.spec_from_file_location(name, CHARACTERISATION / name / "run.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
