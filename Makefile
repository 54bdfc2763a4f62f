PYTHON ?= python3
VENV := build/venv
VPY := $(VENV)/bin/python
CORNER ?= tt
RTL := rtl/frisar_lfsr.sv rtl/frisar_sar.sv rtl/frisar_logic.sv
COSIM_TOP := benches/frisar_logic_cosim_tb.sv
VVP := build/cosim/frisar_logic.vvp

.PHONY: all build venv layout flow render check test signoff levels levels-mean clean

all: build levels

# BUILD
build: $(VVP) cells/cdac.spice benches/front_end.sp layout flow

$(VVP): $(RTL) $(COSIM_TOP) scripts/build_cosim.sh
	sh scripts/build_cosim.sh $@

cells/cdac.spice: scripts/gen_cdac.py
	$(PYTHON) scripts/gen_cdac.py $@

# LAYOUT
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: build/layout/cdac.gds

build/layout/cdac.gds: layout/cdac.tcl
	mkdir -p build/layout
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/cdac.tcl > build/layout/cdac.log 2>&1 </dev/null
	@test -s $@ || { tail -20 build/layout/cdac.log; exit 1; }

# OPENROAD FLOW
# The stock flow on frisar_logic, then OpenSTA at the slow and fast corners; the log is build/flow.log
FLOW_REPORTS := build/flow/reports/sky130hd/frisar_logic/base

flow: $(FLOW_REPORTS)/sta_fast.rpt

$(FLOW_REPORTS)/sta_fast.rpt: $(RTL) flow/run_flow.sh flow/config.mk flow/frisar_logic.sdc flow/corner_timing.tcl
	mkdir -p build
	sh flow/run_flow.sh > build/flow.log 2>&1 || { tail -30 build/flow.log; exit 1; }

# The PNG is committed; remake it after a layout change
render: build/layout/cdac.gds
	$${PYTHON_EXE:-python3} scripts/render_cdac.py build/layout/cdac.gds doc/cdac_layout.png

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
	PATH=$(abspath $(VENV))/bin:$$PATH signoff sim signoff/frisar.toml levels_mean --corner $(CORNER)
	cp build/signoff/frisar.sim.levels_mean/spec/levels_mean/$(CORNER)/levels_mean.txt build/levels_mean_$(CORNER).txt
	cp build/signoff/frisar.sim.levels_mean/spec/levels_mean/$(CORNER)/codes.txt build/levels_codes_$(CORNER).txt
	@cat build/levels_mean_$(CORNER).txt

# TESTS AND SIGN-OFF
test: build venv
	$(VPY) -m pytest -q

# The configurations run side by side, each logging to build/NAME.signoff.log, and the logs are
# printed in order once all have ended
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: build venv
	@rm -f build/*.signoff.rc build/*.signoff.log; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  ( PATH=$(abspath $(VENV))/bin:$$PATH signoff run $$config > build/$$name.signoff.log 2>&1; \
	    echo $$? > build/$$name.signoff.rc ) & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff run $$config"; cat build/$$name.signoff.log; \
	  rc=$$(cat build/$$name.signoff.rc 2>/dev/null || echo missing); \
	  echo "exit status $$rc"; echo; \
	  [ "$$rc" = 0 ] || status=1; \
	done; exit $$status

check: test signoff

clean:
	rm -rf build
