# KETZO

SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/ketzo.toml
# every configuration in signoff/ (ketzo and ring_core)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test unit signoff pending lock twinlock tuning behavioural crossings clean

test: unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

# run every bench of every configuration at every corner and judge it
signoff:
	@mkdir -p build
	@status=0; \
	for config in $(CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  $(SIGNOFF) run $$config 2>&1 | tee build/signoff-$$name.log; \
	  code=$${PIPESTATUS[0]}; \
	  last=$$(grep -E '^SIGNOFF ' build/signoff-$$name.log | tail -n 1); \
	  echo "verdict of $$name: $$last"; \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) [ $$code -eq 0 ] || status=1 ;; *) status=1 ;; esac; \
	done; \
	exit $$status

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# whole-transistor closed loop at the typical corner, with its plot
lock:
	$(SIGNOFF) sim sweeps/closed.toml closed --corner tt -j 1 --out build/lock
	@mkdir -p doc/plots
	cp "$$(find build/lock -name lock.png | head -n 1)" doc/plots/lock_tt.png

# two-run lock at the typical corner, with its plot
twinlock:
	$(SIGNOFF) sim $(CONFIG) loop --corner tt -j 1 --out build/twinlock
	@mkdir -p doc/plots
	cp "$$(find build/twinlock -name lock.png | head -n 1)" doc/plots/lock_two_run_tt.png

# tuning curves at the typical corner
tuning:
	KETZO_TUNING_POINTS=5 $(SIGNOFF) sim $(CONFIG) vco --corner tt -j 1 --out build/tuning
	@mkdir -p doc/plots
	cp "$$(find build/tuning -name tuning.png | head -n 1)" doc/plots/tuning_tt.png

# each block's shortest bench at the crossings of the ranges, recorded in doc/crossings.md
CROSSINGS_BENCHES ?= divider cml2cmos duty_det pfdflag pfdcp startup vco
CROSSINGS_CORNERS ?= ss_cold,ff_hot_low,ss_passives_low,ff_passives_high
JOBS ?= $(shell nproc)
crossings:
	@mkdir -p build
	-$(SIGNOFF) sim sweeps/crossings.toml $(CROSSINGS_BENCHES) --corner $(CROSSINGS_CORNERS) --samples 0 -j $(JOBS) \
	  --out build/crossings 2>&1 | tee build/crossings.log
	$(PYTHON) -m ketzo.crossings --log build/crossings.log --table build/crossings/spec/table.md \
	  --benches "$(CROSSINGS_BENCHES)" --corners "$(CROSSINGS_CORNERS)" \
	  --command "signoff sim sweeps/crossings.toml $(CROSSINGS_BENCHES) --corner $(CROSSINGS_CORNERS) --samples 0" \
	  --out doc/crossings.md

# the same loop on the behavioural stand-ins
behavioural:
	$(PYTHON) -m ketzo.benches.loop --behavioural --plot build/behavioural/lock.png

clean:
	rm -rf build
