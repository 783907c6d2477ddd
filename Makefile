# Godwit-clock: the two commands of the README, and the design aids.
#   make lock   the transistor loop at tt, N = 16, from a preset start; prints the table
#   make test   the model's tests (pytest), the sign-off run (signoff run signoff/godwit.toml),
#               then the pending list
SHELL := /bin/bash
CONFIG := signoff/godwit.toml

.PHONY: lock test pending plots loop_table

# signoff sim prints nothing until the end: the bench's own lines (progress every four REF
# cycles, then its figures) are shown from its command.log as they come, then signoff's own
# lines and the table, whatever the verdict; make fails when signoff sim does.
LOCK_OUT := build/signoff/godwit.sim.loop
lock:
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
	python3 -m pytest -q model/tests
	@status=0; signoff run $(CONFIG) || status=$$?; \
	echo; echo "== signoff/pending (rows not met or not built yet) =="; cat signoff/pending; \
	exit $$status

pending:
	@cat signoff/pending

# Datasheet plots (doc/*.png) from the last sign-off run's ring (every corner) and loop (tt, N = 16)
# folders (needs matplotlib); RUN names the run in the plots' titles.
RUN ?= signoff run signoff/godwit.toml
plots:
	python3 doc/plots.py build/signoff/godwit/spec/ring build/signoff/godwit/spec/loop/tt_ndiv_16 "$(RUN)"

# bench/loop_table_tt.csv from the last ring bench run at tt (signoff sim ... ring --corner tt).
loop_table:
	python3 bench/size_loop.py build/signoff/godwit.sim.ring/spec/ring/tt/command.log \
	  "the ring bench at tt (signoff sim signoff/godwit.toml ring --corner tt, $$(date -u +%F))" > build/loop_table_tt.csv
	mv build/loop_table_tt.csv bench/loop_table_tt.csv
