# ------------------------------------------------------------------
# Makefile  Linco build, tests and sign-off
# ------------------------------------------------------------------
PYTHON ?= python3

.PHONY: test pytest signoff dc

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

dc:
	signoff sim signoff/linco.toml loop --corner typical
