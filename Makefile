CONFIG := signoff/yelta.toml
BENCHES := offset transfer loop testmode noise supply channel
CORNER ?= tt
PYTHON ?= python3
PYTHON_EXE ?= python3
KLAYOUT_PATH := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
CORE_GDS := build/gds/yelta_core.gds

.PHONY: sim test tools layout plot rules test-rules $(addprefix sim-,$(BENCHES))

# the core's GDS, from the script every time (the kit's rppd PCell draws its own EXTBlock)
layout: tools
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) layout/core.py

plot: layout
	$(PYTHON_EXE) layout/plot.py

sim: $(addprefix sim-,$(BENCHES))

$(addprefix sim-,$(BENCHES)): sim-%: tools
	signoff sim $(CONFIG) $* --corner $(CORNER) --samples 0

test: layout
	@echo "open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending
	signoff run signoff/core.toml
	signoff run $(CONFIG)

tools:
	@for tool in signoff ngspice; do \
	  command -v $$tool >/dev/null || { echo "$$tool is not installed"; exit 1; }; \
	done
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "PDK_ROOT holds no ihp-sg13g2 kit"; exit 1; }

rules: layout
	$(PYTHON) layout/rules.py $(CORE_GDS) --cell yelta_core

test-rules:
	$(PYTHON) -m pytest -q tests/
