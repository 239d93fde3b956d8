# ---------------------------------------------------------------------------
# conftest.py      fixtures shared by the bench tests
# ---------------------------------------------------------------------------

import os
import pathlib
import shutil

import pytest

FAKE = pathlib.Path(__file__).resolve().parent / "cases" / "benches" / "fake_ngspice.sh"


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """A stand-in ngspice first on PATH; FAKE_NGSPICE picks how it breaks."""
    folder = tmp_path / "bin"
    folder.mkdir()
    shutil.copy(FAKE, folder / "ngspice")
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{os.environ['PATH']}")
    return monkeypatch
