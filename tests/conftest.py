import shutil

import pytest


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH, so this test cannot run", pytrace=False)
    return path


@pytest.fixture
def ngspice():
    return tool("ngspice")


@pytest.fixture
def openvaf():
    return tool("openvaf")


@pytest.fixture(scope="session")
def xschem():
    return tool("xschem")
