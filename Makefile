SHELL := /bin/bash
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))
BENCHES := sparam pout pulse wake biasloop standby pdc interstage

.PHONY: run test unit signoff pae plots corners

# Every bench at typical, with the mismatch samples its rows ask for, then the table
# of rows that signoff sim leaves
run:
	@for bench in $(BENCHES); do \
	  signoff sim signoff/romvane.toml $$bench --corner tt || exit 1; \
	done
	@echo
	@echo "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
	@echo "|---|---|---|---|---|---|---|---|"
	@for bench in $(BENCHES); do \
	  table=build/signoff/romvane.sim.$$bench/spec/table.md; \
	  if [ -f $$table ]; then tail -n +3 $$table; fi; \
	done

pae:
	signoff sim signoff/romvane.toml pae --corner tt --samples 0

# The rows that signoff judges over the tt mismatch run only, at the other corners
corners:
	@mkdir -p build/corners
	@for corner in slow_cold slow_hot fast_cold fast_hot; do \
	  for bench in sparam pout wake; do \
	    signoff sim signoff/romvane.toml $$bench --corner $$corner --samples 0 \
	      --out build/corners/$$bench.$$corner > build/corners/$$bench.$$corner.log 2>&1 & \
	  done; \
	done; wait
	@cat build/corners/*.log | grep -E "^(sparam|pout|wake) "

# The datasheet plots in doc/, from the records that `make run` leaves (needs matplotlib)
plots:
	$(PYTHON) doc/plots.py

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
