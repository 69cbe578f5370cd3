import pytest

from ratehalfclock.template import load


def pytest_configure(config):
    config.addinivalue_line("markers", "magic: runs Magic in batch (needs magic on PATH and PDK_ROOT)")


@pytest.fixture(scope="session")
def template():
    return load()
