# ---------------------------------------------------------------------------
# Makefile: build, test and sign off hodder-lift
# ---------------------------------------------------------------------------

PYTHON ?= python3
KIT    ?= sky130A
OUT    := build/$(KIT)

# Sign-off configuration of each kit
SIGNOFF_sky130A    := signoff/hvgen_sky130.toml
SIGNOFF_ihp-sg13g2 := signoff/hvgen_sg13g2.toml

# Stop before the build when sign-off has no configuration to run
ifneq ($(filter signoff,$(MAKECMDGOALS)),)
ifeq ($(SIGNOFF_$(KIT)),)
$(error no sign-off configuration for KIT=$(KIT), use sky130A or ihp-sg13g2)
endif
ifeq ($(wildcard $(SIGNOFF_$(KIT))),)
$(error no sign-off configuration $(SIGNOFF_$(KIT)) yet)
endif
endif

.PHONY: all build pairs check test signoff study clean

all: check

# ---------------------------------------------------------------------------
# Build and checks
# ---------------------------------------------------------------------------

build:
	$(PYTHON) -m hodder_lift build --kit $(KIT) --out $(OUT)
	$(PYTHON) -m benches.sense --kit $(KIT) --out $(OUT)/benches
	$(PYTHON) -m benches.compare --kit $(KIT) --out $(OUT)/benches

# Cells that hold high-voltage devices, whose rings the guard-ring check reads
HV_CELLS := pump_stage_n pump_stage_p

# Cells that hold a common-centroid pair, which the centroid check reads
PAIR_CELLS := cc_pair comparator

# Built stages placed boundary to boundary, as neighbours in a branch
pairs: build
	$(PYTHON) -m hodder_lift.abutment --kit $(KIT) --out $(OUT)/pairs $(OUT)

# The HV spacing check stands in for SKY130 rules that the sign-off decks
# lack, and the buried-layer check for SG13G2 spacings that the decks judge
# only between nets they can tell apart. Both also read the abutted pairs.
check: build pairs
	$(PYTHON) -m hodder_lift.checks.filesize $(OUT)
ifeq ($(KIT),sky130A)
	$(PYTHON) -m hodder_lift.checks.hv_spacing --kit $(KIT) $(OUT)
endif
ifeq ($(KIT),ihp-sg13g2)
	$(PYTHON) -m hodder_lift.checks.nbl_spacing --kit $(KIT) $(OUT)
endif
	$(PYTHON) -m hodder_lift.checks.guard_ring --kit $(KIT) $(HV_CELLS:%=$(OUT)/%.gds)
	$(PYTHON) -m hodder_lift.checks.centroid --kit $(KIT) $(PAIR_CELLS:%=$(OUT)/%.gds)

# ---------------------------------------------------------------------------
# Tests and sign-off
# ---------------------------------------------------------------------------

test:
	$(PYTHON) -m pytest -q

signoff: check
	signoff run $(SIGNOFF_$(KIT))

# Sizing study figures of both kits, written to build/study/KIT.txt
study:
	$(PYTHON) -m study.run --out build/study

clean:
	rm -rf build
