# ----------------------------------------------------------------------
# benches.py  the command benches of benches/, loaded as modules
# ----------------------------------------------------------------------

import importlib.util
import os
import re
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


def bench_current():
    """The board's bias current into iref, 5 uA unless the run sets ibias."""
    value = os.environ.get("SIGNOFF_IBIAS", "5u")
    if not re.fullmatch(r"\d+(\.\d*)?(e-?\d+|[unp])?", value):
        raise ValueError(f"ibias is not a current: {value!r}")
    return value
