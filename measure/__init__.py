"""Measurements for the knitpga benches."""
import pathlib
import sys

# Stop a bench script with one line when it runs outside the project's venv, because a
# traceback from deep in an import hides that the fix is `make venv`.
try:
    import numpy  # noqa: F401
    import scipy  # noqa: F401
except ImportError as error:
    sys.exit(f"{pathlib.Path(sys.argv[0]).stem or 'python'}: {error.name} is missing from {sys.executable}; "
             "run `make venv`, which puts build/venv/bin first on PATH for make's targets")
