# Godwit-clock: the two commands of the README, and the design aids.
#   make lock   the transistor loop at tt, N = 16, from a preset start; prints the table
#   make test   the model's tests (pytest), the sign-off run (signoff run signoff/godwit.toml),
#               then the pending list
#   make flow   the logic through the asap7 flow into build/flow
SHELL := /bin/bash
CONFIG := signoff/godwit.toml

.PHONY: lock test pending docs loop_table wire2 flow crossings

# signoff sim prints nothing until the end: the bench's own lines (progress every four REF
# cycles, then its figures) are shown from its command.log as they come, then signoff's own
# lines and the table, whatever the verdict; make fails when signoff sim does.
LOCK_OUT := build/signoff/godwit.sim.loop
lock:
	@bench/need.sh ngspice signoff iverilog python3
	@echo "signoff sim $(CONFIG) loop --corner tt --at ndiv=16"; start=$$(date +%s); mkdir -p build; \
	signoff sim $(CONFIG) loop --corner tt --at ndiv=16 > build/lock.log 2>&1 & sim=$$!; \
	trap 'kill $$sim 2>/dev/null' INT TERM; \
	python3 bench/follow.py '$(LOCK_OUT)/spec/loop/*/command.log' $$sim; \
	wait $$sim; status=$$?; cat build/lock.log; echo; \
	if [ -n "$$(find $(LOCK_OUT)/spec/table.md -newermt @$$start 2>/dev/null)" ]; then \
	  cat $(LOCK_OUT)/spec/table.md; \
	else echo "no table: signoff sim stopped before writing $(LOCK_OUT)/spec/table.md"; fi; \
	exit $$status

# Exits non-zero only on SIGNOFF FAIL (1) or SIGNOFF ERROR (2); SIGNOFF OPEN lists what is
# still open, which is printed after it.
test:
	@bench/need.sh ngspice signoff iverilog vvp yosys openroad klayout python3
	python3 -m pytest -q model/tests bench/tests
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo; echo "== signoff/pending (rows not met or not built yet) =="; cat signoff/pending; \
	exit $$status

pending:
	@cat signoff/pending

# The logic godwit_ctrl through the asap7 flow (flow/run.sh): GDS, the flow's DRC deck, routed
# timing at the slow and fast library corners, routed power at the typical one; FLOW_CORES cores
# (default 2).
flow:
	flow/run.sh build/flow

# The datasheet, README's table of results and the plots (doc/*.png, needs matplotlib), all from
# one sign-off run's folder RUNDIR: RUN names the run in the documents, SHORT in the plots' titles.
RUNDIR ?= build/signoff/godwit
RUN ?= signoff run signoff/godwit.toml
SHORT ?= $(RUN)
docs:
	python3 doc/datasheet.py $(RUNDIR) "$(RUN)"
	python3 doc/update_readme.py $(RUNDIR) "$(RUN)"
	python3 doc/plots.py $(RUNDIR)/spec/ring $(RUNDIR)/spec/loop/tt_ndiv_16 "$(SHORT)"
	python3 doc/plot_noise.py $(RUNDIR)/spec/model/ss/meas/phase_noise.csv "$(SHORT)"

# bench/loop_table_tt.csv from the last ring bench run at tt (signoff sim ... ring --corner tt).
loop_table:
	python3 bench/size_loop.py build/signoff/godwit.sim.ring/spec/ring/tt/command.log \
	  "the ring bench at tt (signoff sim signoff/godwit.toml ring --corner tt, $$(date -u +%F))" > build/loop_table_tt.csv
	mv build/loop_table_tt.csv bench/loop_table_tt.csv

# Doubled wire loads (outside CI): every bench at each corner its rows name, with cwire = 0.3 fF,
# JOBS runs at once (longest first), each into build/wire2/BENCH.CORNER; then doc/wire_load.md
# against the last sign-off run (RUN names it). A run that fails leaves its rows without figures,
# listed in the document; make wire2 exits non-zero after writing it when any run failed or
# missed a row (signoff sim's exit status).
JOBS ?= 4
wire2:
	@rm -rf build/wire2; mkdir -p build/wire2; \
	python3 doc/wire_load.py plan | awk '{k = ($$1 == "settle") ? 0 : ($$1 == "loop" || $$1 == "model") ? 1 : 2; print k, $$0}' \
	  | sort -s -k1,1n | cut -d' ' -f2- > build/wire2/plan; \
	status=0; xargs -P $(JOBS) -L 1 sh -c 'signoff sim $(CONFIG) $$0 --corner $$1 --at cwire=0.3e-15 \
	  --out build/wire2/$$0.$$1 > build/wire2/$$0.$$1.log 2>&1; echo "$$0 $$1: exit $$?"' \
	  < build/wire2/plan | tee build/wire2/exits || status=1; \
	python3 doc/wire_load.py write build/signoff/godwit "$(RUN)" build/wire2 \
	  "make wire2 (signoff sim $(CONFIG) BENCH --corner C --at cwire=0.3e-15) on commit $$(git rev-parse --short HEAD), $$(date -u +%F)"; \
	! grep -qv ": exit 0$$" build/wire2/exits && exit $$status

# A subset of the crossings of the specification's ranges that the four corners leave out
# (outside CI; doc/crossings.md lists those not run): each
# block's shortest bench once at each setting (python3 doc/crossings.py plan), at most JOBS ngspice
# processes at once (a ring bench run counts as its two), each into build/crossings/BENCH.SETTING;
# where signoff sim refuses a deck bench's passives, the own check standing in; then
# doc/crossings.md. ONLY=win (benches, commas between) runs those alone and keeps the other
# benches' rows as the document holds them. make crossings exits non-zero after writing it when
# any run failed or missed a row (signoff sim's exit status, or the own check's).
crossings:
	@rm -rf build/crossings; mkdir -p build/crossings; status=0; \
	name="make crossings JOBS=$(JOBS)$(if $(ONLY), ONLY=$(ONLY)) (signoff sim $(CONFIG) BENCH --corner C --at NAME=VALUE ...) on commit $$(git describe --always --dirty), started $$(date -u '+%F %H:%M') UTC"; \
	python3 doc/crossings.py run $(JOBS) build/crossings $(ONLY) || status=1; \
	python3 doc/crossings.py write build/crossings "$$name" $(ONLY) || status=1; \
	exit $$status
