# KETZO

SHELL := /bin/bash
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/ketzo.toml

.PHONY: test unit signoff pending lock tuning behavioural clean

test: unit signoff pending

unit:
	$(PYTHON) -m pytest -q tests

# run every bench at every corner and judge it
signoff:
	@mkdir -p build
	$(SIGNOFF) run $(CONFIG) 2>&1 | tee build/signoff.log; \
	status=$${PIPESTATUS[0]}; \
	last=$$(grep -E '^SIGNOFF ' build/signoff.log | tail -n 1); \
	echo "verdict: $$last"; \
	case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) exit $$status ;; *) exit 1 ;; esac

pending:
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# closed loop at the typical corner, with its plot
lock:
	$(SIGNOFF) sim $(CONFIG) loop --corner tt --out build/lock
	@mkdir -p doc/plots
	cp "$$(find build/lock -name lock.png | head -n 1)" doc/plots/lock_tt.png

# tuning curves at the typical corner
tuning:
	KETZO_TUNING_POINTS=5 $(SIGNOFF) sim $(CONFIG) vco --corner tt --out build/tuning
	@mkdir -p doc/plots
	cp "$$(find build/tuning -name tuning.png | head -n 1)" doc/plots/tuning_tt.png

# the same loop on the behavioural stand-ins
behavioural:
	$(PYTHON) -m ketzo.benches.loop --behavioural --plot build/behavioural/lock.png

clean:
	rm -rf build
