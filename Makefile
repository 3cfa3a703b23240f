SIGNOFF_CONFIG := signoff/cold_trim.toml
PYTHON ?= python3
PYTHON_EXE ?= python3

.PHONY: all cosim layout convert offset-3sigma startup-mismatch fit model-held model-budget dem-moves logic flow plots test pytest signoff crossed clean

all: cosim layout

cosim: build/ct_cosim.vvp

build/ct_cosim.vvp: benches/ct_cosim.v rtl/ct_control.sv
	mkdir -p build
	iverilog -g2012 -o $@ benches/ct_cosim.v rtl/ct_control.sv

# the drawn PTAT core, from the kit's PCells and fixed npn13G2 cells
layout: build/ptat_core.gds build/ptat_core.spice

build/ptat_core.gds: layout/ptat_core.py
	mkdir -p build
	$(PYTHON_EXE) layout/ptat_core.py $@

# Magic's netlist drops the schematic's selft=0, which keeps the diodes' thermal nodes out of start-up
build/ptat_core.spice: build/ptat_core.gds spice/ptat_core.spice spice/chop_amp.spice
	signoff extract signoff/ptat_core.toml ptat_core -D own_extraction= --to build/layout/magic --out build/layout/extract
	sed -e '1s/.*/* ptat_core, extracted by Magic, selft=0 on every npn13G2 as in the schematic/' \
		-e 's/ npn13g2 .*/& selft=0/' build/layout/magic/ptat_core.spice > $@

# one typical conversion of the whole macro, with its reading
convert: cosim
	signoff sim $(SIGNOFF_CONFIG) conversion --corner tt

# chop_offset at slow with a known 3-sigma amplifier offset, on the schematic
offset-3sigma:
	signoff sim $(SIGNOFF_CONFIG) chop_offset_3sigma --corner slow --schematic

# startup with five mismatch samples, at the locked corners on the drawn core and at the worst crossing on
# the schematics, outside CI
STARTUP_WORST_CROSSING := ss_105c_3v0
startup-mismatch: layout
	signoff sim $(SIGNOFF_CONFIG) startup --corner tt,slow,fast --samples 5 -j $(or $(JOBS),2) --out build/startup-mismatch/locked
	signoff sim crossed/cold_trim_crossed.toml startup --corner $(STARTUP_WORST_CROSSING) --samples 5 -j $(or $(JOBS),2) --out build/startup-mismatch/crossed

# conversion fit, n(T) and VBE of the pins, trim step table and the model's typical parameters, from tt block runs
FIT_RUN := build/signoff/cold_trim.sim.fit/spec/fit/tt
fit: layout
	signoff sim $(SIGNOFF_CONFIG) fit --corner tt
	cp $(FIT_RUN)/conversion_fit.json $(FIT_RUN)/dvbe_fit.json $(FIT_RUN)/vbe_fit.json $(FIT_RUN)/trim_steps.json coldtrim/
	cp $(FIT_RUN)/typical.params model/typical.params

# the model bench's dice with mirror pair 0 held, as without DEM, at every corner
model-held: layout
	signoff sim $(SIGNOFF_CONFIG) model_held --corner tt,slow,fast --samples 30 -j $(or $(JOBS),2)

# the model bench's dice without mismatch, with mismatch on the mirror alone and on Q3 alone, for the error budget
model-budget: layout
	signoff sim $(SIGNOFF_CONFIG) model --corner tt,slow,fast --samples 0 -j $(or $(JOBS),2) --out build/model-budget/none
	signoff sim $(SIGNOFF_CONFIG) model_mirror --corner tt,slow,fast --samples 30 -j $(or $(JOBS),2) --out build/model-budget/mirror
	signoff sim $(SIGNOFF_CONFIG) model_q3 --corner tt,slow,fast --samples 30 -j $(or $(JOBS),2) --out build/model-budget/q3

# whole-circuit conversions at tt with DEM moving and with mirror pair 0 held, each against the model, outside CI
dem-moves: cosim layout
	signoff sim $(SIGNOFF_CONFIG) conversion_moving conversion_held --corner tt --at temp=-40,27,105 -j $(or $(JOBS),3) --out build/dem-moves

# ct_control against the model, and its reset in Icarus
logic:
	$(PYTHON) tb/logic.py

# ct_control through OpenROAD-flow-scripts into build/flow, timed at slow and fast
flow:
	$(PYTHON) flow/run.py

# datasheet curves from the last `signoff run` of the macro
plots:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check matplotlib
	$(PYTHON) -m coldtrim.plots build/signoff/cold_trim --out doc

pytest:
	$(PYTHON) -m pytest -q tests

signoff: cosim layout
	for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		signoff run $$config || exit 1; \
	done

test: pytest signoff

# shortest benches at the crossings of process, supply and temperature, outside CI
crossed: cosim
	signoff sim crossed/cold_trim_crossed.toml dvbe -j $(or $(JOBS),3) --out build/cross/crossed/dvbe
	signoff run crossed/cold_trim_crossed.toml --only spec -j $(or $(JOBS),3) --out build/cross/crossed/run

clean:
	rm -rf build
