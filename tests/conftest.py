"""Shared test inputs"""

import pytest

from oxscan import spice, tech
from oxscan.char import settings as char_settings


@pytest.fixture(scope="session")
def rules():
    return tech.load()


@pytest.fixture(scope="session")
def settings():
    return char_settings.load()


@pytest.fixture(scope="session")
def corners():
    return spice.read_corners()
