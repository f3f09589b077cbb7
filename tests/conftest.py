import shutil

import pytest


@pytest.fixture
def ngspice():
    path = shutil.which("ngspice")
    if path is None:
        pytest.fail("ngspice is not on PATH, so this test cannot run", pytrace=False)
    return path
