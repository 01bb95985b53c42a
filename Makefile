# ------------------------------------------------------------------
# Makefile  Linco build, tests and sign-off
# ------------------------------------------------------------------
PYTHON ?= python3
MAGIC  ?= magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: test pytest signoff dc layout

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

layout: build/layout/cco_pair.gds build/layout/dac.gds

build/layout/%.gds: layout/%.tcl layout/place.tcl
	rm -f $@
	$(MAGIC) $< </dev/null
	test -f $@
