SHELL := /bin/bash
PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml signoff/corners.toml,$(wildcard signoff/*.toml))
BENCHES := sparam pout pulse wake biasloop standby pdc interstage

.PHONY: run test unit signoff pae plots results schematic crossings powerup layout gds layout-png flow sequencer \
  compression pulsetrain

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

# The sequencer's self-checking bench and reset test in Icarus
sequencer:
	$(PYTHON) benches/sequencer/run.py

# The sequencer through the stock OpenROAD flow on ihp-sg13g2, in build/flow/orfs
flow:
	$(PYTHON) flow/run.py

# MODEL RECORDS
# The model's AM-AM and AM-PM at the five corners and its envelope over two
# pulse trains at tt and slow_cold, from the envelope bench on the extracted
# core, outside CI. ENVELOPE_CONFIG names the configuration with the bench.
ENVELOPE_CONFIG ?= signoff/romvane.toml

compression: layout
	$(PYTHON) -m model.records compression --config $(ENVELOPE_CONFIG)

pulsetrain: layout
	$(PYTHON) -m model.records pulsetrain --config $(ENVELOPE_CONFIG)

# Every bench at the five corners on the schematic, for the schematic column of
# the README's results, outside CI. The sign-off itself simulates the drawn core.
SCHEMATIC_BENCHES := sparam zcol pout pulse wake biasloop standby pdc interstage
SCHEMATIC_JOBS ?= 6

schematic:
	@mkdir -p build/schematic
	@for corner in tt slow_cold slow_hot fast_cold fast_hot; do \
	  for bench in $(SCHEMATIC_BENCHES); do echo "$$bench $$corner"; done; \
	done | xargs -P $(SCHEMATIC_JOBS) -L 1 sh -c 'signoff sim signoff/romvane.toml $$0 --corner $$1 \
	  --schematic --samples 0 -j 1 --out build/schematic/$$0.$$1 > build/schematic/$$0.$$1.log 2>&1'
	@cat build/schematic/*.log | grep -E "^[a-z]+ [a-z_]+: "

# CROSSINGS
# Run once a revision, outside CI, each with the shortest bench that shows it.
# benches/crossings.toml holds the corners with mixed passives and the 300 GHz
# bench for the doubled loops (the row mu_300ghz sweeps every corner to 300 GHz
# in CI); the other crossings move one parameter of a locked corner.
CROSSINGS := slow_hot_bcs fast_cold_wcs fast_hot_1v8 slow_cold_2v2 slow_hot_vsplit_up fast_cold_vsplit_down \
  fast_cold_3dbm fast_hot_3dbm fast_cold_loops_x2
CROSSING_JOBS ?= 6

crossing.slow_hot_bcs: BENCHES = sparam pout
crossing.slow_hot_bcs: CORNER = slow_hot_bcs
crossing.fast_cold_wcs: BENCHES = sparam pout
crossing.fast_cold_wcs: CORNER = fast_cold_wcs
crossing.fast_hot_1v8: BENCHES = pout
crossing.fast_hot_1v8: CORNER = fast_hot
crossing.fast_hot_1v8: AT = --at vdd=1.8
crossing.slow_cold_2v2: BENCHES = pout
crossing.slow_cold_2v2: CORNER = slow_cold
crossing.slow_cold_2v2: AT = --at vdd=2.2
crossing.slow_hot_vsplit_up: BENCHES = pout
crossing.slow_hot_vsplit_up: CORNER = slow_hot
crossing.slow_hot_vsplit_up: AT = --at vsplit=0.4
crossing.fast_cold_vsplit_down: BENCHES = pout
crossing.fast_cold_vsplit_down: CORNER = fast_cold
crossing.fast_cold_vsplit_down: AT = --at vsplit=-0.4
crossing.fast_cold_3dbm: BENCHES = pout
crossing.fast_cold_3dbm: CORNER = fast_cold
crossing.fast_cold_3dbm: AT = --at pin_dbm=3
crossing.fast_hot_3dbm: BENCHES = pout
crossing.fast_hot_3dbm: CORNER = fast_hot
crossing.fast_hot_3dbm: AT = --at pin_dbm=3
crossing.fast_cold_loops_x2: BENCHES = sparam_wide
crossing.fast_cold_loops_x2: CORNER = fast_cold
crossing.fast_cold_loops_x2: AT = --at loop_scale=2 --at fstop=303e9

# One line a crossing: PASS, FAIL with the rows it misses, or ERROR with the
# failed run. Stretch rows gate nothing and are left out.
define CROSSING_LINE
/^row [a-z0-9_]+, missed/ {
  row = $$2; sub(/,$$/, "", row)
  if (row ~ /_stretch$$/) next
  text = $$0; sub(/^[^:]*: /, "", text); sub(/\) at .*$$/, ")", text)
  missed = missed "; missed " row " " text
  next
}
/^row / { next }
/^SIGNOFF ERROR/ { figures = $$0; error = 1 }
/^[a-z0-9_]+ [^:]*: / {
  text = $$0; sub(/^[^:]*: /, "", text)
  if (text ~ /; see /) error = 1
  figures = figures (figures ? " | " : "") $$1 ": " text
}
END {
  verdict = (error || !figures) ? "ERROR" : (missed ? "FAIL" : "PASS")
  printf "%-22s %-5s %s%s\n", name, verdict, figures, missed
}
endef
export CROSSING_LINE

crossings: layout
	@$(MAKE) --no-print-directory -j $(CROSSING_JOBS) $(addprefix crossing.,$(CROSSINGS))
	@cat $(foreach name,$(CROSSINGS),build/crossings/$(name).line)

crossing.%:
	@mkdir -p build/crossings
	@signoff sim benches/crossings.toml $(BENCHES) --corner $(CORNER) $(AT) --samples 0 -j 1 \
	  --out build/crossings/$* > build/crossings/$*.log 2>&1; \
	awk -v name=$* "$$CROSSING_LINE" build/crossings/$*.log > build/crossings/$*.line

# Power-up order, outside CI: VCC2 ramps up with VCC1 held at 0 V and EN low
powerup:
	signoff sim benches/powerup.toml powerup --corner fast_hot --samples 0 --out build/powerup

# The results tables of README.md and doc/datasheet.rst, from the runs in build/
results:
	$(PYTHON) doc/results.py
	$(PYTHON) doc/results.py --datasheet

# The plots in doc/, from the tt records of the sign-off runs (needs matplotlib)
plots:
	$(PYTHON) doc/plots.py

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, so the core's short one fills the cores
# that the main one's longest runs leave idle. signoff exits non-zero on FAIL
# and ERROR; the last line of each log is checked as well.
signoff:
	@mkdir -p build
	@pids=(); for config in $(CONFIGS); do \
	  log=build/$$(basename $$config .toml).signoff.log; \
	  signoff run $$config > $$log 2>&1 & pids+=($$!); \
	done; \
	failed=0; for pid in "$${pids[@]}"; do wait $$pid || failed=1; done; \
	for config in $(CONFIGS); do \
	  log=build/$$(basename $$config .toml).signoff.log; \
	  cat $$log; \
	  last=$$(tail -n 1 $$log); \
	  case "$$last" in "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; *) echo "$$config: $$last"; failed=1 ;; esac; \
	done; \
	exit $$failed

# LAYOUT
# The drawn core, build/gds/romvane_core.gds, which signoff/romvane_core.toml checks

# The kit's PCell library writes a file of a fixed name in the temporary
# folder and removes it, so parallel builds (the fault runs) each get a folder
# of their own.
layout gds:
	@tmp=$$(mktemp -d); TMPDIR=$$tmp $(PYTHON_EXE) layout/romvane_core.py; status=$$?; rm -rf $$tmp; exit $$status

# The layout picture in doc/, from the GDS that make layout writes
layout-png: layout
	$(PYTHON_EXE) doc/layout_png.py build/gds/romvane_core.gds doc/layout.png

signoff: layout
