import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FIXTURES = ROOT / "tests" / "fixtures"
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))


def pytest_collection_modifyitems(config, items):
    if shutil.which("ngspice") is None:
        raise pytest.UsageError("ngspice is not installed, and the simulation tests can't run without it")
