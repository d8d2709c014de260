import pytest

from snipcell import tech as technology


@pytest.fixture(scope="session")
def tech():
    return technology.load()
