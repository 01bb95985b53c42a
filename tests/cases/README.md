# Test cases

The raw file cases for the parser tests are written by `make_cases.py` at test time, into a temporary folder (the `cases` fixture in `tests/conftest.py`). No raw file is committed; `python3 tests/cases/make_cases.py FOLDER` writes them for a look by hand.
