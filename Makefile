# ------------------------------------------------------------------------------
# Makefile
# Receive lane benches, tests and sign-off
# ------------------------------------------------------------------------------

PYTHON  ?= python3
CORNER  ?= tt
RUN      = $(PYTHON) -m rxlane.run_deck

.PHONY: all setup lane test signoff review r1 r2 r3 r5 demux offsets plots clean

all: test lane

# ------------------------------------------------------------------------------
# Set-up
# ------------------------------------------------------------------------------

setup: build/.setup

build/.setup: requirements.txt
	@command -v ngspice >/dev/null || { echo "ngspice is not on PATH"; exit 1; }
	@test -f $(PDK_ROOT)/asap7/models/osdi/bsimcmg.osdi || { echo "ASAP7 models not found under PDK_ROOT"; exit 1; }
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	@mkdir -p build && touch $@

# ------------------------------------------------------------------------------
# Main job and tests
# ------------------------------------------------------------------------------

lane: setup
	$(PYTHON) -m rxlane.lane --corner $(CORNER)

test: setup
	$(PYTHON) -m pytest -q tests

signoff: setup
	signoff run signoff/rx_lane.toml

# ------------------------------------------------------------------------------
# Design review runs
# ------------------------------------------------------------------------------

review: r1 r2 r3 r5

r1: setup
	$(PYTHON) -m rxlane.r1_decision_timing --corner ss --corner ff

r2: setup
	$(PYTHON) -m rxlane.trim_sweep --corner $(CORNER)

r3: setup
	$(RUN) benches/r3_divider_reset.sp --corner $(CORNER)

r5: setup
	$(RUN) benches/r5_frontend_ac.sp --corner $(CORNER)

demux: setup
	$(RUN) benches/demux_tran.sp --corner $(CORNER)

offsets: setup
	$(PYTHON) -m rxlane.threshold --corner $(CORNER)

# ------------------------------------------------------------------------------
# Datasheet figures, from lane runs made by make lane
# ------------------------------------------------------------------------------

plots: setup
	$(PYTHON) -m rxlane.plots $(foreach corner,$(wildcard build/lane/*),--lane $(notdir $(corner)) $(corner))

clean:
	rm -rf build
