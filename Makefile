SIGNOFF_CONFIG := signoff/cold_trim.toml
PYTHON ?= python3

.PHONY: all cosim convert fit test pytest signoff crossed clean

all: cosim

cosim: build/ct_cosim.vvp

build/ct_cosim.vvp: benches/ct_cosim.v rtl/ct_control.sv
	mkdir -p build
	iverilog -g2012 -o $@ benches/ct_cosim.v rtl/ct_control.sv

# one typical conversion of the whole macro, with its reading
convert: cosim
	signoff sim $(SIGNOFF_CONFIG) conversion --corner tt

fit:
	$(PYTHON) -m coldtrim.fit

pytest:
	$(PYTHON) -m pytest -q tests

signoff: cosim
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
