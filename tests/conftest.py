# ------------------------------------------------------------------
# conftest.py  shared fixtures: the raw file cases, generated per run
# ------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
from make_cases import write_cases  # noqa: E402


@pytest.fixture(scope="session")
def cases(tmp_path_factory):
    """Folder holding the generated raw file cases."""
    folder = tmp_path_factory.mktemp("cases")
    write_cases(folder)
    return folder
