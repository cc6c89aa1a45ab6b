# ----------------------------------------------------------------------
# benches.py  the command benches of benches/, loaded as modules
# ----------------------------------------------------------------------

import importlib.util
from pathlib import Path

BENCHES = Path(__file__).resolve().parent.parent / "benches"


def load(name):
    """benches/NAME.py as a module, for the tests and the plot benches."""
    path = BENCHES / f"{name}.py"
    if not path.is_file():
        raise FileNotFoundError(f"there is no command bench {path.name} in benches/")
    spec = importlib.util.spec_from_file_location(f"bench_{name}", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
