"""ARTLE test fixtures."""

import shutil
import subprocess

import pytest

from artle import model


@pytest.fixture(scope="session")
def compiled(tmp_path_factory):
    """The model compiled from source by OpenVAF, for the tests alone."""
    if shutil.which("openvaf") is None or shutil.which("ngspice") is None:
        pytest.fail("openvaf and ngspice are needed to test the model")
    folder = tmp_path_factory.mktemp("model")
    binary = folder / "artle.osdi"
    result = subprocess.run(["openvaf", str(model.MODEL_SOURCE), "-o", str(binary)], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return binary
