import pytest

from quill_derate.kit import Kit


@pytest.fixture(scope="session")
def kit():
    # one parse of the kit's tt Liberty serves every test that reads the kit
    return Kit()
