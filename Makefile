# hingeref-sar build
PDK_ROOT ?= /opt/pdk
# Forced: a PDK of another kit in the environment would netlist every device as missing
PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
export PDK_ROOT PDK

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/spice/%.spice,$(SCHEMATICS))

.DELETE_ON_ERROR:
.PHONY: powerup all netlists logic model layout flow test ramp-tt mismatch signoff crossings clean
KIT_CELLS := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

all: netlists logic model layout flow

# Leaf cells from xschem
netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem, so make it first
build/spice/%.spice: xschem/%.sch
	@mkdir -p build/spice $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o build/spice -N $*.spice $< > build/spice/$*.log 2>&1
	@test -s $@ || { cat build/spice/$*.log; echo "Error: no netlist for $*"; exit 1; }
	@! grep -q "IS MISSING" $@ || { echo "Error: $@ has missing devices"; rm -f $@; exit 1; }

# RTL for d_cosim
logic: build/logic/sar_logic.vvp build/logic/sar_logic_started.vvp

build/logic/sar_logic.vvp: rtl/sar_logic.sv
	@mkdir -p build/logic
	iverilog -g2012 -o $@ $<

# The converter benches start at the end of the start-up hold
build/logic/sar_logic_started.vvp: rtl/sar_logic.sv benches/sar_logic_started.sv
	@mkdir -p build/logic
	iverilog -g2012 -o $@ $^

# Real-number model around the same RTL
MODEL_SOURCES := rtl/sar_logic.sv model/sar_analog.sv model/hingeref_sar_model.sv
model: build/model/model.vvp

build/model/model.vvp: $(MODEL_SOURCES) model/model_bench.sv model/bench_frame.svh
	@mkdir -p build/model
	iverilog -g2012 -I model -o $@ $(MODEL_SOURCES) model/model_bench.sv

# Placed and routed logic, and its kit-cell netlist for the power bench
include flow/flow.mk

# Capacitor array drawn in Magic; the PNG in doc/ comes from layout/cdac_png.py
MAGICRC := $(PDK_ROOT)/$(PDK)/libs.tech/magic/ihp-sg13g2.magicrc
layout: build/layout/cdac.mag

build/layout/cdac.mag: layout/cdac.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/cdac.tcl < /dev/null > build/layout/magic.log 2>&1
	@! grep -q "^Error" build/layout/magic.log || { cat build/layout/magic.log; rm -f $@; exit 1; }
	@test -s $@ || { cat build/layout/magic.log; echo "Error: no layout for cdac"; exit 1; }

# Measurement tests
test:
	tclsh tests/all.tcl

# The converter's main bench at the typical corner
ramp-tt: all
	signoff sim signoff/hingeref_sar.toml ramp --corner tt

# Ratio over 16 fixed-seed mismatch samples at every corner, outside CI.
# The sign-off samples at tt only; this keeps the other corners on record.
MISMATCH_CORNERS := tt ss_cold ss_hot ff_hot

mismatch: netlists
	@mkdir -p runs/mismatch build
	@{ echo "# commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- xschem spice benches signoff || echo ', with local changes'), schematic"; \
	  for corner in $(MISMATCH_CORNERS); do \
	    command="signoff sim signoff/hingeref_sar.toml ratio --corner $$corner --samples 16 -j 2 --out build/mismatch/$$corner"; \
	    echo; echo "$$ $$command"; \
	    $$command > build/mismatch-$$corner.log 2>&1; status=$$?; \
	    grep -E "^(ratio|row|Error)" build/mismatch-$$corner.log; \
	    echo "exit status $$status"; \
	  done; } > runs/mismatch/ratio.txt
	@cat runs/mismatch/ratio.txt

# Every check of every configuration
signoff: all
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config || exit 1; \
	done

# Each block's shortest bench at the corner crossings, and the ramp with a 45% clock high
# phase at the slow corners. Slow, fails included, so it stays out of CI; the output is
# committed under runs/crossings.
CROSSING_CORNERS := ss_cold,ff_hot_low,ss_bcs_hot,ff_wcs_cold
CROSSING_BENCHES := startup ratio refbuf comparator comparator_noise fine_settle sampling
JOBS ?= 4
crossings: all
	@mkdir -p build/crossings
	@{ echo "# commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- xschem spice benches rtl signoff || echo ', with local changes')"; \
	  for bench in $(CROSSING_BENCHES); do \
	    echo "$$ signoff sim runs/crossings/crossings.toml $$bench --corner $(CROSSING_CORNERS)"; \
	    signoff sim runs/crossings/crossings.toml $$bench --corner $(CROSSING_CORNERS) \
	      -j $(JOBS) --out build/crossings/$$bench 2>&1 | grep -v '^Not a sign-off' || true; \
	  done; \
	  for bench in ramp trial_timing; do \
	    echo "$$ signoff sim runs/crossings/crossings.toml $$bench --corner ss_hot,ss_cold --at duty=0.45"; \
	    signoff sim runs/crossings/crossings.toml $$bench --corner ss_hot,ss_cold --at duty=0.45 \
	      -j $(JOBS) --out build/crossings/$$bench 2>&1 | grep -v '^Not a sign-off' || true; \
	  done; \
	} | tee runs/crossings/results.txt

# First conversions after the supply comes up, at the slow cold corner, outside CI. The
# output is committed under runs/powerup.
powerup: netlists logic layout
	@mkdir -p runs/powerup build
	@{ echo "# commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- xschem spice benches rtl signoff || echo ', with local changes'), extracted cdac"; \
	  command="signoff sim runs/powerup/powerup.toml powerup --corner ss_cold -j 1 --out build/powerup"; \
	  echo "$$ $$command"; \
	  $$command > build/powerup.log 2>&1; status=$$?; \
	  grep -v '^Not a sign-off' build/powerup.log; \
	  echo "exit status $$status"; \
	} > runs/powerup/results.txt
	@cat runs/powerup/results.txt

clean:
	rm -rf build
