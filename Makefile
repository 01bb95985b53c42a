# ------------------------------------------------------------------
# Makefile  Linco build, tests and sign-off
# ------------------------------------------------------------------
PYTHON ?= python3

.PHONY: test deps pytest signoff dc overload trace

test: deps pytest signoff

deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

pytest: deps
	$(PYTHON) -m pytest -q tests

signoff:
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

dc: deps
	signoff sim signoff/linco.toml loop --corner typical

# Overload of +-30 uA for 50 cycles, then zero input, at typical. It
# runs outside CI and its result is kept in the design notes.
overload: deps
	signoff sim signoff/extra/diagnostics.toml overload --corner typical

# Zero-input runs that trace the offset: INM loaded as INP is, and the
# phase detector fed from the other ring. Outside CI, at typical.
trace: deps
	signoff sim signoff/extra/diagnostics.toml trace --corner typical
