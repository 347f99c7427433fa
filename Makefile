# meitune make targets

CONFIG  ?= signoff/meitune.toml
CORNER  ?= tt
BLOCK   ?= dtc
TEMP    ?=
SAMPLES ?= 0
PYTHON  ?= python3
AT       = $(if $(TEMP),--at temp=$(TEMP))
JOINED   = build/layout/vco_joined.spice

.PHONY: test unit signoff bench dtc-sweep loop pending model fit tempsweep plots logic flow flow-delays layout extract layout-plot datasheet clean

# Unit tests, then sign-off of every configuration
test: unit signoff pending

# Side by side on every core
unit:
	$(PYTHON) -m pytest -q -n auto --dist worksteal tests tb

# The drawn core is built and extracted first, since signoff/vco.toml judges its GDS and the loop's
# benches simulate its extracted netlist
signoff: extract
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# One block's bench at one corner
bench: $(JOINED)
	signoff sim $(CONFIG) $(BLOCK) --corner $(CORNER) $(AT)

# Converter over all 256 codes at one corner (SAMPLES=5 for the mismatch seeds instead), against which
# the dtc bench's linearity is checked
dtc-sweep:
	signoff sim $(CONFIG) dtc_sweep --corner $(CORNER) --samples $(SAMPLES) -j 1 $(AT)

# Loop bench, with the lock transient of its settling run as a plot
loop: $(JOINED)
	signoff sim $(CONFIG) loop --corner $(CORNER) $(AT)
	$(PYTHON) benches/loop_plot.py build/signoff/meitune.sim.loop/spec/loop/$(CORNER)/settle/cycles.csv \
	  doc/plots/loop_$(CORNER).png $(CORNER)

# Time-domain model from the fitted parameters of one corner
FRAC    ?= 0x8000
MODE    ?= frac

model:
	$(PYTHON) -m model run --params model/params/$(CORNER).toml --frac $(FRAC) --mode $(MODE)

tempsweep:
	$(PYTHON) -m model tempsweep --params model/params/$(CORNER).toml

# Cocotb bench of the control logic around the model, the loop logic's unit tests and synthesis
logic:
	$(PYTHON) -m pytest -q -p no:cacheprovider tb tests/test_synth.py

# Model plots of one corner's fit, and the bandwidth of every corner's fit over temperature
plots:
	$(PYTHON) -m model plots --params model/params/$(CORNER).toml
	$(PYTHON) -m model corners model/params/tt.toml model/params/ss.toml model/params/ff.toml

# OpenROAD flow of the logic to a routed GDS, then Magic DRC, Magic and Netgen LVS, antennas and power
FLOW_THREADS ?= 2

flow:
	$(PYTHON) flow/flow.py --threads $(FLOW_THREADS)

# The same flow, writing the routed logic's delays for the co-simulation to flow/delays.toml
flow-delays:
	$(PYTHON) flow/flow.py --threads $(FLOW_THREADS) --write-delays

# Model parameters of one corner from its block simulations
fit: $(JOINED)
	MEITUNE_PARAMS_OUT=model/params/$(CORNER).toml signoff sim $(CONFIG) model --corner $(CORNER)

# Oscillator core drawn in Magic, GDS and .mag under build/layout
MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout:
	@mkdir -p build/layout
	@echo "layout: layout/vco.tcl in batch Magic"
	@rm -f build/layout/vco.gds
	@bash -o pipefail -c 'magic -dnull -noconsole -rcfile $(MAGICRC) layout/vco.tcl </dev/null 2>&1 \
	  | tee build/layout.log | grep --line-buffered -E "^vco:|rror"'
	@test -s build/layout/vco.gds || { echo "layout: no GDS written, see build/layout.log"; exit 1; }
	@echo "layout: done"

# The drawn core's netlist for the benches: sign-off's extraction, matched with cells/vco.spice,
# with identical fingers joined on one line (layout/join.py), then each net's drain and source diffusion
# compared with the GDS (layout/diffusion.py)
EXTRACT_LOGS = build/layout/extract

extract: $(JOINED)

$(JOINED): build/layout/vco.gds layout/join.py layout/diffusion.py cells/vco.spice signoff/vco.toml
	signoff extract signoff/vco.toml vco -D netlist= --out $(EXTRACT_LOGS)
	$(PYTHON) layout/join.py build/extracted/vco.spice $@
	$(PYTHON) layout/diffusion.py build/layout/vco.gds $(EXTRACT_LOGS) $@ || { rm -f $@; exit 1; }

build/layout/vco.gds: layout/vco.tcl
	$(MAKE) layout

# Picture of the drawn core from the built GDS
layout-plot:
	$(PYTHON_EXE) layout/plot.py build/layout/vco.gds doc/plots/vco_layout.png

# Datasheet from the last sign-off run of the configuration, README.md and the plots in doc/plots
datasheet:
	$(PYTHON) doc/datasheet.py --config $(CONFIG)

clean:
	rm -rf build
