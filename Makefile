# raplock: build the logic model, run the tests and the sign-off.
#   make layout   the drawn core (layout/core.py): build/layout/raplock_ring.gds, raplock_comb.gds,
#                 and the two cells abutted (raplock_core.gds); renders doc/raplock_{ring,comb}.png
#   make balance  the drawn ring extracted (signoff extract), each cell's P and N node capacitance
#                 and their difference (raplock/pnbalance.py); fails over 0.5 fF
#   make wake     one wake-up at typical, with the logic in the loop; prints its figures
#   make test     the logic model from source, the Python and logic tests, then `signoff run`
#                 on each configuration in signoff/, whole; prints signoff/pending
#   Both install the Python packages of requirements.txt first and build what they use.
#   make mismatch100   the sub-period spread on 100 mismatch samples of the lock bench at tt
#   make spur-detune   the spur against REF's detuning, -4% to +4%, on transistors at tt
#   The two long runs take hours of one core; their results are recorded in notes/long-runs.md.

SHELL   := /bin/bash
PYTHON  ?= python3
RTL     := rtl/raplock_ctrl.sv rtl/raplock_ctrl_cosim.sv
COSIM   := build/cosim/raplock_ctrl_cosim.so
CONFIGS := $(wildcard signoff/*.toml)
SIGNED  := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all deps cosim layout balance wake pytest signoff test mismatch100 spur-detune clean

all: cosim

# the Python packages the project imports, into the python3 that runs the benches' scripts
deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# The logic as a shared library for ngspice's d_cosim, compiled by Verilator through ngspice's
# own vlnggen script (which names its output after a .v file, hence the rename).
$(COSIM): $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- -Wall --top-module raplock_ctrl_cosim \
		$(addprefix ../../,$(RTL)) > vlnggen.log 2>&1 || { cat vlnggen.log; exit 1; }
	test -f build/cosim/.so || { cat build/cosim/vlnggen.log; exit 1; }
	mv build/cosim/.so $(COSIM)

cosim: $(COSIM)

# The ring and the combiner, drawn by one klayout.db script ($$PYTHON_EXE has the klayout module).
layout:
	$${PYTHON_EXE:-python3} layout/core.py build/layout doc

# P/N balance of the drawn ring: the capacitance-only extraction that signoff simulates, pair by pair
# (the GDS only: the PNGs in doc/ are left as they are)
balance:
	$${PYTHON_EXE:-python3} layout/core.py build/layout
	signoff extract signoff/raplock_ring.toml
	$(PYTHON) -m raplock.pnbalance build/extracted/raplock_ring.spice --max 0.5

wake: deps $(COSIM) layout
	signoff sim signoff/raplock.toml wake --corner tt --samples 0

pytest: deps
	$(PYTHON) -m pytest -q tests

# The configurations run at once (the drawn blocks' short runs beside the long raplock run), each
# into its own log, printed whole in order when all have ended; any failing run fails the target.
# The raplock run leaves two cores to the others: with every core busy each ngspice run took
# about 1.5 times its CPU time (notes/bench-run-times.md).
CORES   := $(shell nproc)
JOBS    := $(shell n=$(CORES); [ $$n -gt 4 ] && echo $$((n - 2)) || echo $$n)
signoff: deps $(COSIM) layout
	@mkdir -p build/logs; pids=""; \
	for c in $(SIGNED); do n=$$(basename $$c .toml); \
	  if [ $$n = raplock ]; then j=$(JOBS); else j=1; fi; \
	  signoff run -j $$j $$c > build/logs/signoff_$$n.log 2>&1 & pids="$$pids $$!:$$c"; done; \
	rc=0; for p in $$pids; do wait $${p%%:*} || rc=1; done; \
	for c in $(SIGNED); do n=$$(basename $$c .toml); echo "== signoff run $$c"; cat build/logs/signoff_$$n.log; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$rc

test: deps cosim pytest signoff

mismatch100: deps layout
	mkdir -p build; set -o pipefail; signoff sim -j $(CORES) signoff/raplock.toml lock --corner tt --samples 100 \
		--out build/long_mismatch 2>&1 | tee build/long_mismatch.log

DETUNE  := -4,-3,-2,-1,0,1,2,3,4
spur-detune: deps layout
	mkdir -p build; set -o pipefail; signoff sim -j $(CORES) signoff/raplock.toml detune --corner tt --at detune=$(DETUNE) \
		--out build/long_detune 2>&1 | tee build/long_detune.log

clean:
	rm -rf build
