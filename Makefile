# autssp: a sub-sampling PLL with a duty-cycle corrector (ASAP7 LVT, 0.7 V).
#   make run     the closed loop on transistors at the typical corner, N = 31, with its figures
#   make check   the project's tests, then signoff on every configuration, then the pending list
#   make bench B=osc C=tt   one bench at one corner while designing
#   make model   the model bench at the typical corner (block runs, bandwidth, phase margin, cold starts)
#   make logic   the logic's testbench (cocotb in Icarus around the model) and its reset test
#   make flow    the logic through the stock OpenROAD flow (flow/), with its violations and slack
#   make false-lol   the false loss-of-lock rate of the VSOK rule, from long model runs (about 30 CPU-minutes)
#   make loop-steps C=tt   the loop bench twice, the second with half the time step at the buffer's edges
#   make loop-logic C=tt   the loop bench with the logic (rtl/) in its closed loop through d_cosim
#   make behav   the closed loop on the behavioural fixtures (benches/behav), about 3 minutes
#   make crossings   each block's shortest bench at the crossed corners, then doc/crossings.md
#   make crossings BENCHES="osc startup"   those benches again; the others' records stay
#   make wireload   every bench at tt, slow and fast with the wire loads doubled, then doc/wireload.md
#   make wireload-1x COMMIT=C   the 1x figures of doc/wireload.md from CI's report (build/signoff/autssp) on commit C
#   make duty-plot   the dcc bench at slow and fast, then doc/plots/duty.png from those runs
#   make kick C=tt   the sampler's kick on the ring against the phase error at N = 31 (about 40 CPU-minutes)
#   make kick-control C=tt   the same deck with the reference held low, at three time-step settings
#   make datasheet WHAT="..."   doc/datasheet.md's row and area tables from a whole signoff run
SHELL := /bin/bash
PYTHON ?= python3
# signoff/crossings.toml, signoff/wireload.toml and signoff/kick.toml are run one bench and
# corner at a time by `make crossings`, `make wireload` and `make kick` alone
CONFIGS := $(filter-out %.limits.toml signoff/crossings.toml signoff/wireload.toml signoff/kick.toml,$(wildcard signoff/*.toml))
B ?= osc
C ?= tt
BENCHES ?=
JOBS ?= 3

.PHONY: kick kick-control duty-plot run check test signoff pending bench model logic false-lol loop-steps loop-logic behav crossings crossings-doc wireload wireload-1x datasheet

run:
	signoff sim signoff/autssp.toml loop --corner tt

check: test signoff pending

test:
	$(PYTHON) -m pytest -q tests benches/behav

# Five benches at once. signoff takes the benches in the order of the locked rows, so the
# loop runs start only once five slots are free; with three, the oscillator, divider and
# pump benches held them for nine minutes. More at once oversubscribes the cores (the
# benches run pools of their own) and costs CPU time.
signoff:
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run -j 5 $$c; done

pending:
	@echo "== signoff/pending: what is not met or not built yet"
	@cat signoff/pending

bench:
	signoff sim signoff/autssp.toml $(B) --corner $(C)

behav:
	mkdir -p build/behav && cp benches/behav/*.sp build/behav/ && cd build/behav && ngspice -b loop.sp -o loop.log
	$(PYTHON) benches/behav/check.py build/behav/loop.dat

model:
	signoff sim signoff/autssp.toml model --corner tt

logic:
	signoff sim signoff/autssp.toml logic --corner tt

# flow/ is a folder, so the target must be phony
.PHONY: flow
flow:
	signoff sim signoff/autssp.toml flow --corner tt --out build/flow

false-lol:
	$(PYTHON) -m autssp.false_lol --noise-ps 2 3 4.5

loop-steps:
	AUTSSP_LOOP_STUDY=steps signoff sim signoff/autssp.toml loop --corner $(C) --out build/loop-steps-$(C)

crossings:
	$(PYTHON) -m autssp.crossings --jobs $(JOBS) $(BENCHES)

crossings-doc:
	$(PYTHON) -m autssp.crossings --doc

wireload:
	$(PYTHON) -m autssp.wireload --jobs $(JOBS) $(BENCHES)

wireload-1x:
	$(PYTHON) -m autssp.wireload --report $(REPORT) --commit $(COMMIT)

loop-logic:
	AUTSSP_LOOP_LOGIC=on signoff sim signoff/autssp.toml loop --corner $(C) --out build/loop-logic-$(C)

# REPORT is a whole run's out folder; WHAT says what ran (command, commit), for the tables
REPORT ?= build/signoff/autssp
datasheet:
	@test -n "$(WHAT)" || { echo 'make datasheet needs WHAT="what made $(REPORT)"' >&2; exit 1; }
	$(PYTHON) -m autssp.datasheet $(REPORT) --run "$(WHAT)" --datasheet doc/datasheet.md
	$(PYTHON) -m autssp.area doc/datasheet.md

duty-plot:
	signoff sim signoff/autssp.toml dcc --corner slow --out build/dcc-slow
	signoff sim signoff/autssp.toml dcc --corner fast --out build/dcc-fast
	$(PYTHON) doc/plots/duty.py doc/plots/duty.png build/dcc-slow build/dcc-fast

kick:
	signoff sim signoff/kick.toml kick --corner $(C) --out build/kick-$(C)

kick-control:
	AUTSSP_KICK_STUDY=control signoff sim signoff/kick.toml kick --corner $(C) --out build/kick-control-$(C)
