# ---------------------------------------------------------------------------
# scripts.py      bench scripts loaded by path for the tests
# ---------------------------------------------------------------------------

import importlib.util
import pathlib

ROOT = pathlib.Path(__file__).resolve().parent.parent


def load(path, name):
    spec = importlib.util.spec_from_file_location(name, ROOT / path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module
