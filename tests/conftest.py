# Shared test set-up

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "src"))


@pytest.fixture(scope="session")
def root():
    return ROOT


def need(tool):
    if not shutil.which(tool):
        pytest.fail(f"{tool} is not on PATH; the test can't run without it")
