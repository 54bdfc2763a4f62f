PYTHON ?= python3
VENV := build/venv
VPY := $(VENV)/bin/python
CORNER ?= tt
RTL := rtl/frisar_lfsr.sv rtl/frisar_sar.sv rtl/frisar_logic.sv
COSIM_TOP := benches/frisar_logic_cosim_tb.sv
VVP := build/cosim/frisar_logic.vvp

.PHONY: all build venv check test signoff levels levels-mean clean

all: build levels

# BUILD
build: $(VVP) cells/cdac.spice benches/front_end.sp

$(VVP): $(RTL) $(COSIM_TOP) scripts/build_cosim.sh
	sh scripts/build_cosim.sh $@

cells/cdac.spice: scripts/gen_cdac.py
	$(PYTHON) scripts/gen_cdac.py $@

benches/front_end.sp: scripts/gen_front_end.py measure/front_end.py | venv
	$(VPY) scripts/gen_front_end.py $@

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(VPY) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

# WHOLE CONVERTER AT ONE CORNER
levels: build venv
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim signoff/frisar.toml levels --corner $(CORNER)
	@cat build/signoff/frisar.sim.levels/spec/levels/$(CORNER)/levels.txt

# MEAN CODES OF 12 CONVERSIONS A LEVEL
# About 25 CPU minutes a corner, so it stays out of CI; the result lands in build/
levels-mean: build venv
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim signoff/front_end.toml levels_mean --corner $(CORNER)
	cp build/signoff/front_end.sim.levels_mean/spec/levels_mean/$(CORNER)/levels_mean.txt build/levels_mean_$(CORNER).txt
	cp build/signoff/front_end.sim.levels_mean/spec/levels_mean/$(CORNER)/codes.txt build/levels_codes_$(CORNER).txt
	@cat build/levels_mean_$(CORNER).txt

# TESTS AND SIGN-OFF
test: build venv
	$(VPY) -m pytest -q

signoff: build venv
	@set -e; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  PATH=$(abspath $(VENV))/bin:$$PATH signoff run $$config; \
	done

check: test signoff

clean:
	rm -rf build
