# ==============================================================================
# Makefile             gopzero build, netlists and tests
# ==============================================================================

SHELL       := /bin/bash
PDK         := ihp-sg13g2
export PDK
XSCHEMRC    := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
SPICEINIT   := $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit
PYTHON      ?= python3

SCHEMATICS  := $(wildcard xschem/*.sch)
NETLISTS    := $(patsubst xschem/%.sch,build/spice/%.spice,$(SCHEMATICS))

.PHONY: all netlist generated block sim test pytest signoff crossings modes clean

all: netlist generated

# ---- leaf cells: xschem to SPICE subcircuits ----------------------------------
netlist: $(NETLISTS)

build/spice/%.spice: xschem/%.sch
	@mkdir -p build/spice $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/spice -N $*.spice $<
	@test -s $@ && grep -q '^\.subckt' $@

# ---- generated netlists and .ic files match their generators ------------------
generated:
	@mkdir -p build/generated
	$(PYTHON) spice/array.py > build/generated/array.spice
	cmp build/generated/array.spice spice/array.spice
	$(PYTHON) benches/patterns.py --check

# ---- the macro bench at typical ------------------------------------------------
sim: netlist
	signoff sim signoff/gopzero.toml macro --corner tt

# ---- what CI runs ---------------------------------------------------------------
# pytest and signoff run side by side: pytest's longest cases hold a few cores
# for minutes while the rest would stand idle. Each one's output is printed
# whole when it ends.
test: netlist generated
	@$(MAKE) --no-print-directory -j2 --output-sync=target pytest signoff

pytest:
	$(PYTHON) -m pytest -q -n auto

signoff: netlist
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# ---- one block bench at tt, outside signoff: make block B=name -----------------
block: netlist
	@mkdir -p build/blocks/$(B)
	cp $(SPICEINIT) build/blocks/$(B)/.spiceinit
	cd build/blocks/$(B) && ngspice -b $(CURDIR)/benches/blocks/$(B).sp 2>&1 | tee run.log

# ---- outside CI: crossings of the ranges, mode changes at every corner ----------
# The mode changes are whole-macro runs, about 60 CPU-minutes a corner, so CI
# leaves them to this target: make modes CORNERS=tt runs one corner.
crossings: netlist
	$(PYTHON) study/crossings.py

CORNERS := tt ss_cold ff_hot sf_cold fs_cold
modes: netlist
	@for corner in $(CORNERS); do \
	  echo "mode changes at $$corner"; \
	  GOPZERO_CORNER=$$corner $(PYTHON) -m pytest -q -n 8 -rA -m macro tests/test_modes.py; \
	done

clean:
	rm -rf build
