# ------------------------------------------------------------------
# conftest.py  shared fixtures: raw file cases and a stand-in ngspice
# ------------------------------------------------------------------

import os
import stat
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT, ROOT / "benches", ROOT / "tests" / "cases"):
    sys.path.insert(0, str(folder))

from make_cases import write_cases  # noqa: E402


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    """Folder holding the generated raw file cases."""
    folder = tmp_path_factory.mktemp("cases")
    write_cases(folder)
    return folder


@pytest.fixture
def fake_ngspice(tmp_path, monkeypatch):
    """Puts an ngspice on PATH that runs the given shell body instead."""
    def install(body):
        folder = tmp_path / "bin"
        folder.mkdir()
        script = folder / "ngspice"
        script.write_text("#!/bin/sh\n" + body)
        script.chmod(script.stat().st_mode | stat.S_IEXEC)
        monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    return install
