# ---------------------------------------------------------------------------
# Makefile: build, test and sign off hodder-lift
# ---------------------------------------------------------------------------

PYTHON ?= python3
KIT    ?= sky130A
OUT    := build/$(KIT)

# Sign-off configuration of each kit
SIGNOFF_sky130A    := signoff/hvgen_sky130.toml
SIGNOFF_ihp-sg13g2 := signoff/hvgen_sg13g2.toml

.PHONY: all build check test signoff clean

all: check

# ---------------------------------------------------------------------------
# Build and size check
# ---------------------------------------------------------------------------

build:
	$(PYTHON) -m hodder_lift build --kit $(KIT) --out $(OUT)

check: build
	$(PYTHON) -m hodder_lift.checks.filesize $(OUT)

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q

signoff: check
	$(if $(SIGNOFF_$(KIT)),,$(error no sign-off configuration for KIT=$(KIT), use sky130A or ihp-sg13g2))
	signoff run $(SIGNOFF_$(KIT))

clean:
	rm -rf build
