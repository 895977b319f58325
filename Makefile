SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))
BENCHES := sparam pout pulse wake biasloop standby pdc interstage

.PHONY: run test unit signoff pae

# Every bench at typical, without mismatch, then the table of figures
run:
	@for bench in $(BENCHES); do \
	  signoff sim signoff/romvane.toml $$bench --corner tt --samples 0 || exit 1; \
	done

pae:
	signoff sim signoff/romvane.toml pae --corner tt --samples 0

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# signoff exits non-zero on FAIL and ERROR; the last line is checked as well
signoff:
	@mkdir -p build
	@for config in $(CONFIGS); do \
	  log=build/$$(basename $$config .toml).signoff.log; \
	  signoff run $$config 2>&1 | tee $$log; \
	  status=$${PIPESTATUS[0]}; \
	  last=$$(tail -n 1 $$log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "$$config: $$last"; exit 1 ;; esac; \
	  [ $$status -eq 0 ] || exit $$status; \
	done
