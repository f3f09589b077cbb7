import shutil

import pytest


@pytest.fixture
def ngspice():
    path = shutil.which("ngspice")
    if path is None:
        pytest.fail("ngspice is not on PATH, so this test cannot run", pytrace=False)
    return path


@pytest.fixture
def openvaf():
    path = shutil.which("openvaf")
    if path is None:
        pytest.fail("openvaf is not on PATH, so this test cannot run", pytrace=False)
    return path
