# hingeref-sar build
PDK_ROOT ?= /opt/pdk
# Forced: a PDK of another kit in the environment would netlist every device as missing
PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
export PDK_ROOT PDK

SCHEMATICS := $(wildcard xschem/*.sch)
NETLISTS := $(patsubst xschem/%.sch,build/spice/%.spice,$(SCHEMATICS))

.DELETE_ON_ERROR:
.PHONY: all netlists logic synth test ramp-tt mismatch signoff clean
KIT_CELLS := $(PDK_ROOT)/$(PDK)/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

all: netlists logic synth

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

# RTL for d_cosim, and the kit-cell netlist for the power bench
logic: build/logic/sar_logic.vvp
synth: build/synth/sar_logic.spice

build/logic/sar_logic.vvp: rtl/sar_logic.sv
	@mkdir -p build/logic
	iverilog -g2012 -o $@ $<

build/synth/sar_logic.v: rtl/sar_logic.sv flow/synth.tcl
	@mkdir -p build/synth
	TMPDIR=/tmp yosys -q -c flow/synth.tcl -l build/synth/yosys.log

build/synth/sar_logic.spice: build/synth/sar_logic.v flow/netlist_spice.tcl
	tclsh flow/netlist_spice.tcl $< $(KIT_CELLS) $@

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

clean:
	rm -rf build
