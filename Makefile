# meitune make targets

CONFIG  ?= signoff/meitune.toml
CORNER  ?= tt
BLOCK   ?= dtc
TEMP    ?=
SAMPLES ?= 0
PYTHON  ?= python3
AT       = $(if $(TEMP),--at temp=$(TEMP))

.PHONY: test unit signoff bench dtc-sweep loop pending model fit tempsweep logic flow layout datasheet clean

# Unit tests, then sign-off of every configuration
test: unit signoff pending

# Side by side on every core
unit:
	$(PYTHON) -m pytest -q -n auto --dist worksteal tests tb

signoff:
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# One block's bench at one corner
bench:
	signoff sim $(CONFIG) $(BLOCK) --corner $(CORNER) $(AT)

# Converter over all 256 codes at one corner (SAMPLES=5 for the mismatch seeds instead), against which
# the dtc bench's linearity is checked
dtc-sweep:
	signoff sim $(CONFIG) dtc_sweep --corner $(CORNER) --samples $(SAMPLES) -j 1 $(AT)

# Loop bench, with the lock transient of its settling run as a plot
loop:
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

# OpenROAD flow of the logic to a routed GDS, then Magic DRC, Magic and Netgen LVS, antennas and power
FLOW_THREADS ?= 2

flow:
	$(PYTHON) flow/flow.py --threads $(FLOW_THREADS)

# Model parameters of one corner from its block simulations
fit:
	MEITUNE_PARAMS_OUT=model/params/$(CORNER).toml signoff sim $(CONFIG) model --corner $(CORNER)

layout datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1

clean:
	rm -rf build
