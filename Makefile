# ---------------------------------------------------------------------------
# Makefile      views, sign-off and tests of scstick
# ---------------------------------------------------------------------------

SHELL    := /bin/bash
CELLS    := $(shell sed -n 's/^cells *= *\[\(.*\)\]/\1/p' signoff/scstick.toml | tr -d '",')
VENV     := .venv
PYTHON   := $(VENV)/bin/python
SCSTICK  := $(PYTHON) -m scstick
WRITER   := $(shell head -n 1 netlist_writer.txt 2>/dev/null)
CONFIG   := signoff/scstick.toml
comma    := ,

CDL      := $(CELLS:%=build/cdl/%.cdl)
GDS      := $(CELLS:%=build/gds/%.gds)
LEF      := $(CELLS:%=build/lef/%.lef)
SPICE    := $(CELLS:%=build/extracted/%.spice)
CORNERS  := tt ss ff
CELLLIB  := $(foreach corner,$(CORNERS),$(CELLS:%=build/lib/$(corner)/%.lib))
LIBRARY  := $(foreach corner,$(CORNERS),build/lib/$(corner)/scstick_$(corner).lib)
MODELS   := $(CELLS:%=build/verilog/%.v)
CHARSRC  := scstick/char.py scstick/liberty.py scstick/verilog.py scstick/spice.py scstick/search.py

.PHONY: all setup views extract lib block signoff seu check test copies choose-writer clean

all: signoff

# ---------------------------------------------------------------------------
# Set-up
# ---------------------------------------------------------------------------

setup: $(VENV)/.done $(if $(filter hdl21,$(WRITER)),.venv-hdl21/.done)

$(VENV)/.done: pyproject.toml
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet klayout==0.30.12 pytest==8.3.4
	$(VENV)/bin/pip install --quiet --no-deps -e .
	touch $@

.venv-hdl21/.done:
	python3 -m venv .venv-hdl21
	.venv-hdl21/bin/pip install --quiet hdl21==7.0.0 ihp-hdl21==7.0.0
	touch $@

# Run once by a developer; the answer is committed in netlist_writer.txt.
choose-writer:
	python3 -m scstick.choose_writer

# ---------------------------------------------------------------------------
# Views
# ---------------------------------------------------------------------------

views: $(CDL) $(GDS) $(LEF)

build/cdl/%.cdl: cells/%.toml netlist_writer.txt scstick/netlist.py scstick/hdl21gen.py | setup
	$(SCSTICK) net $*

build/gds/%.gds build/lef/%.lef: cells/%.stk cells/%.toml doc/spec.rst scstick/stick.py scstick/layout.py | setup
	$(SCSTICK) stick cells/$*.stk

# A cell with a placement file has its stick diagram wired by scstick/route.py.
# The wired file is committed, so make must not delete it as intermediate.
.PRECIOUS: cells/%.stk
cells/%.stk: cells/%.place.stk cells/%.toml doc/spec.rst scstick/route.py scstick/stick.py scstick/layout.py | setup
	$(PYTHON) -m scstick.route $< $@

extract: $(SPICE)

build/extracted/%.spice: build/gds/%.gds build/cdl/%.cdl
	signoff extract $(CONFIG) $*

# ---------------------------------------------------------------------------
# Characterisation
# ---------------------------------------------------------------------------

lib: $(LIBRARY) $(MODELS)

# One run characterises every corner of CORNERS and writes the Verilog model.
build/lib/tt/%.lib build/lib/ss/%.lib build/lib/ff/%.lib build/verilog/%.v: build/extracted/%.spice build/lef/%.lef cells/%.toml $(CHARSRC) | setup
	$(SCSTICK) char $* --corner $(subst $(eval) ,$(comma),$(CORNERS))

$(LIBRARY) &: $(CELLLIB) $(CONFIG)
	$(SCSTICK) char --merge --corner $(subst $(eval) ,$(comma),$(CORNERS))

# ---------------------------------------------------------------------------
# Routed block
# ---------------------------------------------------------------------------

BLOCK    := build/block/results/ihp-sg13g2/scstick_block/base
KITV     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog

block: $(BLOCK)/6_final.gds build/block/sim/tb.log

# The flow starts afresh, so that no step of an older run is reused.
$(BLOCK)/6_final.gds: block/scstick_block.v block/config.mk block/constraint.sdc block/make_tracks.tcl $(LEF) $(GDS) $(LIBRARY)
	rm -rf build/block/results build/block/logs build/block/objects build/block/reports
	$(MAKE) -f $(FLOW_HOME)/Makefile DESIGN_CONFIG=$(CURDIR)/block/config.mk \
	    WORK_HOME=$(CURDIR)/build/block NUM_CORES=$(shell nproc)

# The routed netlist with the kit's models and the scstick models, with
# their specify delays; the log must end in the testbench's PASS line.
build/block/sim/tb.log: block/tb_scstick_block.v $(BLOCK)/6_final.gds $(MODELS)
	mkdir -p build/block/sim
	iverilog -g2012 -gspecify -o build/block/sim/tb.vvp -s tb_scstick_block \
	    block/tb_scstick_block.v $(BLOCK)/6_final.v $(MODELS) $(KITV)/sg13g2_stdcell.v $(KITV)/sg13g2_udp.v \
	    2> build/block/sim/iverilog.txt
	vvp -n build/block/sim/tb.vvp > build/block/sim/tb.part
	grep -q '^PASS' build/block/sim/tb.part
	mv build/block/sim/tb.part $@
	cat $@

# Renew the committed copies after a change that is meant.
copies: views lib
	cp $(CDL) cdl/
	cp $(LEF) lef/
	for corner in $(CORNERS); do mkdir -p lib/$$corner; cp build/lib/$$corner/scstick_$$corner.lib lib/$$corner/; done
	mkdir -p verilog
	cp $(MODELS) verilog/

# ---------------------------------------------------------------------------
# Sign-off and tests
# ---------------------------------------------------------------------------

signoff: views extract lib block
	signoff run $(CONFIG)

# Reports of the seu benches; they read the logs that signoff run leaves and
# run no simulation.
seu:
	for cell in $(CELLS); do $(SCSTICK) seu $$cell || exit 1; done

check: views
	$(SCSTICK) check all

# The bench tests simulate the extracted netlist.
test: setup extract
	$(PYTHON) -m pytest -q tests

clean:
	rm -rf build
