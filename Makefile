CONFIG := signoff/yelta.toml
BENCHES := offset transfer loop testmode noise supply channel
CORNER ?= tt
PYTHON ?= python3
CORE_GDS := build/gds/yelta_core.gds

.PHONY: sim test tools rules test-rules $(addprefix sim-,$(BENCHES))

sim: $(addprefix sim-,$(BENCHES))

$(addprefix sim-,$(BENCHES)): sim-%: tools
	signoff sim $(CONFIG) $* --corner $(CORNER) --samples 0

test: tools
	@echo "open items (signoff/pending):"
	@sed 's/^/  /' signoff/pending
	signoff run $(CONFIG)

tools:
	@for tool in signoff ngspice; do \
	  command -v $$tool >/dev/null || { echo "$$tool is not installed"; exit 1; }; \
	done
	@test -d "$$PDK_ROOT/ihp-sg13g2" || { echo "PDK_ROOT holds no ihp-sg13g2 kit"; exit 1; }

rules:
	$(PYTHON) layout/rules.py $(CORE_GDS) --cell yelta_core

test-rules:
	$(PYTHON) -m pytest -q tests/
