# ---------------------------------------------------------------------------
# Makefile: build, test and sign off hodder-lift
# ---------------------------------------------------------------------------

PYTHON ?= python3
KIT    ?= sky130A
OUT    := build/$(KIT)

# Sign-off configuration of each kit, and why it may be missing
SIGNOFF_sky130A        := signoff/hvgen_sky130.toml
SIGNOFF_ihp-sg13g2     := signoff/hvgen_sg13g2.toml
SIGNOFF_WHY_ihp-sg13g2 := the SG13G2 layouts are not drawn

# Stop before the build when sign-off has no configuration to run
ifneq ($(filter signoff,$(MAKECMDGOALS)),)
ifeq ($(SIGNOFF_$(KIT)),)
$(error no sign-off configuration for KIT=$(KIT), use sky130A or ihp-sg13g2)
endif
ifeq ($(wildcard $(SIGNOFF_$(KIT))),)
$(error no sign-off configuration $(SIGNOFF_$(KIT)) yet$(if $(SIGNOFF_WHY_$(KIT)),: $(SIGNOFF_WHY_$(KIT))))
endif
endif

.PHONY: all build check test signoff clean

all: check

# ---------------------------------------------------------------------------
# Build and checks
# ---------------------------------------------------------------------------

build:
	$(PYTHON) -m hodder_lift build --kit $(KIT) --out $(OUT)

# The HV spacing check holds SKY130 rules. The ihp-sg13g2 layouts are not
# drawn yet, so it is not run on that kit.
check: build
	$(PYTHON) -m hodder_lift.checks.filesize $(OUT)
ifeq ($(KIT),sky130A)
	$(PYTHON) -m hodder_lift.checks.hv_spacing --kit $(KIT) $(OUT)
else ifeq ($(KIT),ihp-sg13g2)
	@echo "hv_spacing: not run on $(KIT), whose layouts are not drawn yet"
endif

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q

signoff: check
	signoff run $(SIGNOFF_$(KIT))

clean:
	rm -rf build
