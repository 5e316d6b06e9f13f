"""Fixtures shared by the deck-builder tests"""

import pytest


@pytest.fixture
def signoff_files(tmp_path, monkeypatch):
    for name in ("header", "netlist"):
        path = tmp_path / f"{name}.spice"
        path.write_text("* stand-in\n")
        monkeypatch.setenv(f"SIGNOFF_{name.upper()}", str(path))
    return tmp_path
