"""Shared fixtures"""

import os
import subprocess

import pytest


@pytest.fixture(scope="session")
def klayout_python():
    """The Python that has KLayout's module; the venv has none, so it comes from $PYTHON_EXE."""
    python = os.environ.get("PYTHON_EXE", "")
    found = python and subprocess.run([python, "-c", "import klayout.db"], capture_output=True).returncode == 0
    assert found, "no Python with KLayout's module in $PYTHON_EXE"
    return python
