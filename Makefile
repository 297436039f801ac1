IVERILOG ?= iverilog
PYTHON ?= python3
SIGNOFF ?= signoff

CTRL_RTL := rtl/brudiv_ctrl.sv
CTRL_COSIM_VVP := build/rtl/brudiv_ctrl_cosim.vvp
CONFIGS := $(wildcard signoff/*.toml)
DIVIDER_RUN := build/signoff/brudiv.sim.divider/spec/divider/tt

.PHONY: all clean test check divider blocks plots layout extract crossings model-sweeps trim-spread

all: $(CTRL_COSIM_VVP)

# keep this path in lower case because ngspice lowers the case of d_cosim arguments
$(CTRL_COSIM_VVP): $(CTRL_RTL) benches/brudiv_ctrl_cosim.sv
	@mkdir -p $(@D)
	$(IVERILOG) -g2012 -Wall -s brudiv_ctrl_cosim -o $@ $^

test: all
	$(PYTHON) -m pytest -q tests

check: test extract
	@for config in $(filter-out %.limits.toml,$(CONFIGS)); do \
		echo "signoff run $$config"; \
		$(SIGNOFF) run $$config || exit $$?; \
	done

divider: all extract
	$(SIGNOFF) sim signoff/brudiv.toml divider --corner tt
	grep "GHz" $(DIVIDER_RUN)/command.log
	cp $(DIVIDER_RUN)/lissajous.png build/divider_lissajous.png

PYTHON_EXE ?= python3
LAYOUT_CELLS := brudiv_core brudiv_trim brudiv_inj

layout: $(LAYOUT_CELLS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/kit.py
	@mkdir -p $(@D)
	$(PYTHON_EXE) $< $@

# Magic's extraction through signoff, with the fingers joined again so that ngspice evaluates
# one device where the layout has many; each block's configuration names the joined netlist as its
# extraction, so pex is emptied here to have Magic's own written
extract: $(LAYOUT_CELLS:%=build/pex/%.spice)

build/pex/%.spice: build/gds/%.gds cells/%.spice brudiv/fingers.py
	$(SIGNOFF) extract signoff/$*.toml -D pex=
	$(PYTHON) -m brudiv.fingers build/extracted/$*.spice $@ --schematic cells/$*.spice

# each block's shortest bench at the crossed corners, outside CI; writes doc/crossings.rst
crossings: all extract
	$(PYTHON) -m brudiv.crossings

# trim codes 0 to 2 at slow over 16 mismatch samples, outside CI; writes doc/trim_spread.rst
trim-spread: all extract
	$(PYTHON) -m brudiv.trimspread --samples 16 --jobs 3

# the model's lock range against input amplitude and temperature, and its window margin at every
# corner and crossing, outside CI; writes doc/model_sweeps.rst and doc/lockrange_amplitude.png
# with the transistor lock ranges of the last signoff run beside the model, after make check
model-sweeps: all extract
	$(PYTHON) -m brudiv.modelsweep --jobs 6 --runs $(SPEC_RUN)

blocks: all extract
	$(SIGNOFF) sim signoff/brudiv.toml blocks --corner tt

# datasheet curves, drawn from the records of the last signoff run, and the layouts
SPEC_RUN := build/signoff/brudiv/spec
plots:
	$(PYTHON) -m brudiv.trimsweep $(SPEC_RUN)/trim/tt $(SPEC_RUN)/trim/slow $(SPEC_RUN)/trim/fast \
		--labels tt,slow,fast --plot doc/trim_curve.png
	cp $(SPEC_RUN)/divider/tt/lissajous.png doc/divider_lissajous.png
	$(PYTHON_EXE) layout/snapshot.py build/gds/brudiv_core.gds doc/brudiv_core.png
	$(PYTHON_EXE) layout/snapshot.py build/gds/brudiv_trim.gds doc/brudiv_trim.png
	$(PYTHON_EXE) layout/snapshot.py build/gds/brudiv_inj.gds doc/brudiv_inj.png

clean:
	rm -rf build
