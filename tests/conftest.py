import pytest


@pytest.fixture(autouse=True)
def corner_supply(monkeypatch):
    """The cases draw their controls between 0 and 1.8 V, as at tt."""
    monkeypatch.setenv("SIGNOFF_VDD", "1.8")
