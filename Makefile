# hibskew

PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BUILD := build

.PHONY: check lock logic test signoff pending line converge converge-corners runtimes plots layout layout-png clean

check: logic test layout signoff

# build the logic from source
logic:
	@mkdir -p $(BUILD)/logic
	@echo "logic: iverilog"
	iverilog -g2012 -Wall -o $(BUILD)/logic/hibskew_logic.vvp -s hibskew_logic rtl/*.sv
	@echo "logic: yosys synthesis"
	yosys -q -l $(BUILD)/logic/synth.log -p "read_slang rtl/*.sv; synth -top hibskew_logic; stat" >/dev/null
	@grep -A3 "Number of cells" $(BUILD)/logic/synth.log | head -4

test:
	$(PYTHON) -m pytest -q

# run every sign-off configuration whole
# The other configurations run beside hibskew's, whose runs take over an hour, and their logs follow its own.
# The handover bench has a configuration of its own for this, so that its long runs start at once. They go one
# at a time: an ngspice run of these decks holds 1.4 GB and more, and fourteen at once ran out of memory.
SIDE_CORES_handover := 1
signoff: pending layout
	@mkdir -p $(BUILD)/logs
	@others=""; for config in $(filter-out signoff/hibskew.toml,$(CONFIGS)); do \
		name=$$(basename $$config .toml); echo "signoff: $$config started beside hibskew"; \
		cores=""; case "$$name" in handover) cores="-j $(SIDE_CORES_handover)";; esac; \
		signoff run $$cores $$config > $(BUILD)/logs/$$name.log 2>&1 & others="$$others $$!:$$name"; \
	done; \
	status=0; echo "signoff: signoff/hibskew.toml"; signoff run signoff/hibskew.toml || status=1; \
	for entry in $$others; do \
		wait $${entry%%:*} || status=1; echo "signoff: signoff/$${entry#*:}.toml"; cat $(BUILD)/logs/$${entry#*:}.log; \
	done; \
	exit $$status

pending:
	@echo "signoff/pending (rows not met yet):"
	@sed 's/^/  /' signoff/pending

# the specification's transistor loop run at the typical corner
lock:
	signoff sim signoff/hibskew.toml loop --corner tt

line:
	signoff sim signoff/hibskew.toml line --corner tt

# every transient bench at tt, again at half the step limit, compared and recorded
CONVERGE_BENCHES := line handover ripple model loop agreement settling detector fine coarse buffer tree divider liberty_corner code_timing
converge:
	$(PYTHON) -m hibskew.converge $(CONVERGE_BENCHES)

# the worst corner of every row whose figure lies within its tolerance of the limit, again at half the step
CONVERGE_CORNERS := detector@ss detector@ff
converge-corners:
	$(PYTHON) -m hibskew.converge $(CONVERGE_CORNERS) --record doc/convergence_corners.rst

# start, wall time and CPU of every run of the last whole signoff runs of hibskew and handover, in the order the runs started
runtimes:
	$(PYTHON) -m hibskew.runtimes $(BUILD)/signoff/hibskew/spec $(BUILD)/signoff/handover/spec

plots:
	$(PYTHON) doc/plots.py $(RUNS)

# draw the fine line with the Python that has the klayout module
layout:
	@test -n "$(PYTHON_EXE)" || { echo "layout: PYTHON_EXE, the Python with the klayout module, is not set" >&2; exit 1; }
	@mkdir -p $(BUILD)/layout
	$(PYTHON_EXE) layout/fine_line.py

layout-png: layout
	$(PYTHON_EXE) layout/png.py $(BUILD)/layout/fine_line.gds doc/fine_line_layout.png

clean:
	rm -rf $(BUILD)
