# ------------------------------------------------------------------
# Makefile  Linco build, tests and sign-off
# ------------------------------------------------------------------
PYTHON    ?= python3
PYTHON_EXE ?= /opt/eda/bin/python
KLAYOUT   ?= klayout
MAGIC     ?= magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: test deps pytest layout signoff dc startup ramped overload trace select crossings pictures pull profile lock-seeds

test: deps pytest signoff

deps:
	$(PYTHON) -m pip install --quiet -r requirements.txt

pytest: deps
	$(PYTHON) -m pytest -q tests

# ------------------------------------------------------------------
# Layout, built from the Magic scripts; no GDS is committed
# ------------------------------------------------------------------
layout: build/layout/cco_pair.gds build/layout/dac.gds

build/layout/%.gds: layout/%.tcl layout/place.tcl
	rm -f $@
	$(MAGIC) $< </dev/null
	test -f $@

build/layout/dac.gds: build/layout/dac_nulling.gds

# the kit's KLayout PCell draws the DAC's rppd resistor
build/layout/dac_nulling.gds: layout/nulling.py
	mkdir -p $(dir $@)
	rm -f $@
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -rd output=$@ -r $<
	test -f $@

pictures: layout
	$(PYTHON_EXE) layout/plot.py build/layout/cco_pair.gds doc/layout_cco_pair.png 900
	$(PYTHON_EXE) layout/plot.py build/layout/dac.gds doc/layout_dac.png 1400

# ------------------------------------------------------------------
# Sign-off and converter runs
# ------------------------------------------------------------------
signoff: layout
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

dc: deps layout
	signoff sim signoff/linco.toml loop --corner typical

# Run S of the loop bench alone: start-up at -FS with the reference and
# the input rising with the supply and 5 pF on IREF, at typical.
startup: deps layout
	signoff sim signoff/extra/diagnostics.toml startup --corner typical

# Runs R1 and R2 of the loop bench alone: the power-up with the input
# and the reference rising with the supply, at the three corners. CI
# runs them at fast within the loop bench.
ramped: deps layout
	signoff sim signoff/extra/diagnostics.toml ramped --samples 0 \
	  --corner typical,slow,fast --out build/ramped

# Overload of +-30 uA for 50 cycles, then zero input, at typical. It
# runs outside CI and its result is kept in the design notes.
overload: deps layout
	signoff sim signoff/extra/diagnostics.toml overload --corner typical

# Zero-input runs that trace the offset: INM loaded as INP is, and the
# phase detector fed from the other ring. Outside CI, at typical.
trace: deps layout
	signoff sim signoff/extra/diagnostics.toml trace --corner typical

# Select pulses and charge per steering event with the quantizer's own
# gates driving the DAC, at the three corners. Outside CI.
select: deps layout
	signoff sim signoff/extra/diagnostics.toml select --samples 0 \
	  --corner slow,typical,fast --out build/select

# The block benches at the crossings (slow and hot, fast and cold, fast
# and hot at low supply) and the lock with its MIM capacitors at the
# corner opposite to its transistors. Outside CI.
crossings: deps layout
	signoff sim signoff/extra/crossings.toml bias cco dac dac_clocked lock --samples 0 \
	  --corner slow_hot,fast_cold,fast_hot_low --out build/crossings/blocks
	signoff sim signoff/extra/crossings.toml lock --samples 0 \
	  --corner slow_cap_fast,fast_cap_slow --out build/crossings/lock_caps

# The CCO pair's injection pull at slow and fast, which CI runs at
# typical only. Outside CI.
pull: deps layout
	signoff sim signoff/extra/diagnostics.toml pull --samples 0 \
	  --corner slow,fast --out build/pull

# Solver profile of the first 150 ns of loop run A1, KLU against the
# default sparse solver, at the three corners. Outside CI.
profile: deps layout
	signoff sim signoff/extra/diagnostics.toml profile --samples 0 \
	  --corner slow,typical,fast --out build/profile

# The SRO count under the lock over 20 fixed seeds at typical. Outside CI.
lock-seeds: deps layout
	signoff sim signoff/extra/diagnostics.toml lock --samples 20 \
	  --corner typical --out build/lock_seeds
