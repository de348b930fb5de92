# ---------------------------------------------------------------------------
# Makefile   build, own checks, sign-off and tests
# ---------------------------------------------------------------------------

VENV          := .venv
PYTHON        := $(VENV)/bin/python
BASE_PYTHON   ?= python3.11
SIGNOFF       ?= signoff
CONFIG        := signoff/thermal_frontend.toml

MATCHING_GDS  := build/gds/npn_array_m2.gds build/gds/npn_array_m4.gds build/gds/unit_mirror.gds \
                 build/gds/rppd_array.gds build/gds/cmim_array.gds build/gds/bias_generator.gds \
                 build/gds/guard_ring.gds build/gds/guard_ring_pair.gds build/gds/thermal_frontend.gds

.PHONY: all venv gds constants check-matching signoff test clean

all: gds check-matching signoff

# ---------------------------------------------------------------------------
# Environment
# ---------------------------------------------------------------------------

venv: $(VENV)/installed

$(VENV)/installed: requirements.txt
	$(BASE_PYTHON) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ---------------------------------------------------------------------------
# Views
# ---------------------------------------------------------------------------

# Byte code is written here, because every bench run is a new Python process and the
# environment may forbid writing it (PYTHONDONTWRITEBYTECODE).
gds: venv
	$(PYTHON) -m compileall -q wimtherm
	$(PYTHON) -m wimtherm.build --out build

# Refits A and B of design/sizing.toml on the typical schematic; commit the result.
constants: venv
	$(PYTHON) -m wimtherm.constants --folder build/constants

# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

check-matching: gds
	$(PYTHON) -m wimtherm.checks.matching $(MATCHING_GDS)

signoff: gds
	$(SIGNOFF) run $(CONFIG)

test: venv
	$(PYTHON) -m pytest -q

clean:
	rm -rf build
