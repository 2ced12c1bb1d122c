export PDK := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

XSCHEM  ?= xschem
MAGIC   ?= magic
SIGNOFF ?= signoff
PYTHON3 ?= python3
VENV    := build/venv
PYTHON  := $(VENV)/bin/python
CANVEY  := $(PYTHON) -m canvey
# ngspice runs at once for the tables: one a core unless JOBS says otherwise
JOBS    ?= $(shell nproc)

SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.ONESHELL:
.DELETE_ON_ERROR:

KIT     := $(PDK_ROOT)/ihp-sg13g2/libs.tech
PORTS   := Y X W ZP ZN IBM VDD VSS
BENCHES := app zt step bias startup ia range

# the kit, checked before any target but clean
ifneq ($(filter-out clean,$(or $(MAKECMDGOALS),all)),)
ifneq ($(PDK),ihp-sg13g2)
$(error PDK=$(PDK): Canvey is drawn on the kit ihp-sg13g2 only; leave PDK unset, the Makefile sets it)
endif
ifeq ($(wildcard $(KIT)/ngspice/.spiceinit),)
$(error PDK_ROOT=$(PDK_ROOT) holds no kit ihp-sg13g2 (no $(KIT)/ngspice/.spiceinit); set PDK_ROOT to the folder that holds ihp-sg13g2)
endif
endif

CELL_VIEWS := design/ofcc.sch design/ofcc.param design/xschemrc \
              $(wildcard design/*.sch design/*.sym)

# xschem needs its user folder $HOME/.xschem, which an empty HOME lacks; the recipes make it
XSCHEM_NETLIST := $(XSCHEM) -n -s -q -x --rcfile design/xschemrc

# The .param lines of design/ofcc.param, with their '+' continuation lines.
param_lines = awk 'BEGIN { n = 0 } \
  tolower($$1) == ".param" { p = 1; n++; print; next } \
  /^\+/ && p { print; next } { p = 0 } \
  END { if (n == 0) { print "design/ofcc.param holds no .param line" > "/dev/stderr"; exit 1 } }' \
  design/ofcc.param

# xschem's exit status says nothing (3.4.7 gives 10 after a good netlist and 0
# after an unreadable schematic), so the netlist it wrote is judged instead:
# $(call judge_netlist,NETLIST,XSCHEM_OUTPUT)
judge_netlist = \
  if [ ! -s $(1) ]; then cat $(2); echo "$@: xschem wrote no netlist $(1)"; exit 1; fi; \
  if grep -q 'IS MISSING' $(1); then grep 'IS MISSING' $(1); echo "$@: a symbol is missing"; exit 1; fi

# Prints "TARGET took M.D min" when the recipe ends, passed or failed.
took = trap 'printf "%s took %d.%d min\n" $@ $$((SECONDS / 60)) $$((SECONDS % 60 / 6))' EXIT

# A Python with the klayout module for the GDS step: PYTHON_EXE if it is set,
# else the first of python3 and /usr/bin/python3 that has it; prints nothing if none.
export PYTHON_EXE
klayout_python = \
  if [ -n "$${PYTHON_EXE:-}" ]; then \
    if "$$PYTHON_EXE" -c 'import klayout.db' > /dev/null 2>&1; then echo "$$PYTHON_EXE"; fi; \
  else \
    for candidate in python3 /usr/bin/python3; do \
      if "$$candidate" -c 'import klayout.db' > /dev/null 2>&1; then echo "$$candidate"; break; fi; \
    done; \
  fi

.PHONY: all netlist layout tables bench signoff-times charts predict-check loop-gain check signoff test ia-idle ia-report ia-corners cmrr-plot \
        venv klayout-python announce-all announce-test clean

all: announce-all klayout-python netlist layout tables signoff

announce-all:
	@echo "make: netlist, layout, the tables where missing, then signoff run signoff/ofcc.toml: DRC, LVS and"
	echo "      extraction, 220 ngspice runs on the extracted cell (app, zt and step at 45 points, bias,"
	echo "      startup and range at 15, ia on 40 samples) and the faults (some 30 runs more); some 55 minutes"
	echo "      on 8 cores, over two hours on 2"

announce-test:
	@echo "make test: make check (the tables, predict-check's 9 ngspice runs, pytest), then make signoff"
	echo "      (DRC, LVS, extraction, 220 ngspice runs and the faults' 40), make signoff-times and make ia-report;"
	echo "      some 61 minutes on 8 cores, over two hours on 2"

# venv

# build/venv from pyproject.toml, with PATH's python3 (or PYTHON3); every canvey call runs from it.
$(VENV)/installed: pyproject.toml
	@if ! $(PYTHON3) -c 'import sys; sys.exit(sys.version_info < (3, 11))' > /dev/null 2>&1; then
	  echo "make: $(PYTHON3) is '$$($(PYTHON3) --version 2>&1)'; Canvey needs Python 3.11 or later (give PYTHON3=/path/to/python3)"; exit 1
	fi
	echo "make: installing canvey and its packages into $(VENV) with $$($(PYTHON3) --version)"
	rm -f $@
	$(PYTHON3) -m venv $(VENV)
	$(PYTHON) -m pip install -q --upgrade pip
	$(PYTHON) -m pip install -q -e '.[test]'
	touch $@

venv: $(VENV)/installed

klayout-python:
	@python=$$($(klayout_python))
	if [ -z "$$python" ]; then
	  if [ -n "$${PYTHON_EXE:-}" ]; then
	    echo "make: PYTHON_EXE=$$PYTHON_EXE has no klayout module (import klayout.db failed)"
	  else
	    echo "make: no Python with the klayout module (python3 and /usr/bin/python3 tried)"
	  fi
	  echo "make: the GDS step needs one: set PYTHON_EXE, for example make PYTHON_EXE=/path/to/python3 $(or $(MAKECMDGOALS),all)"
	  exit 1
	fi
	echo "make: the GDS step runs with $$python"

# schematic netlists

netlist: build/netlist/ofcc.spice $(BENCHES:%=build/benches/%.spice) build/benches/.spiceinit

# The schematic that signoff compares: the top level as `.subckt ofcc PORTS`,
# its subcircuits after it, and the sizes' .param lines first.
build/netlist/ofcc.spice: $(CELL_VIEWS)
	@out=build/netlist/xschem
	rm -rf $$out && mkdir -p $$out "$$HOME/.xschem"
	echo "$(XSCHEM_NETLIST) --tcl 'set top_is_subckt 1' -o $$out design/ofcc.sch"
	$(XSCHEM_NETLIST) --tcl 'set top_is_subckt 1' -o $$out design/ofcc.sch > $$out/ofcc.out 2>&1 || true
	$(call judge_netlist,$$out/ofcc.spice,$$out/ofcc.out)
	if ! grep -qixF '.subckt ofcc $(PORTS)' $$out/ofcc.spice; then
	  grep -i '^\.subckt ofcc' $$out/ofcc.spice || true
	  echo "$@: no '.subckt ofcc $(PORTS)' (the ports of design/ofcc.sym, in this order)"; exit 1
	fi
	if ! awk 'tolower($$1) == ".subckt" && tolower($$2) == "ofcc" { body = 1; next }
	          body && tolower($$1) == ".ends" { exit }
	          body && /^[A-Za-z]/ { n++ }
	          END { exit n == 0 }' $$out/ofcc.spice; then
	  echo "$@: the subcircuit ofcc holds no device (design/ofcc.sch unreadable or empty)"; exit 1
	fi
	{ echo "* cell ofcc: written by make netlist from design/ofcc.sch, sizes from design/ofcc.param"
	  $(param_lines)
	  cat $$out/ofcc.spice; } > $@

# A bench deck: xschem's netlist of benches/NAME.sch, its title line first,
# then the .param lines of design/ofcc.param, so that the deck stands alone.
build/benches/%.spice: benches/%.sch $(wildcard benches/*.sym) $(CELL_VIEWS)
	@out=build/benches/xschem-$*
	rm -rf $$out && mkdir -p $$out "$$HOME/.xschem"
	echo "$(XSCHEM_NETLIST) -o $$out $<"
	$(XSCHEM_NETLIST) -o $$out $< > $$out/$*.out 2>&1 || true
	$(call judge_netlist,$$out/$*.spice,$$out/$*.out)
	if ! grep -qiE '^x[^ ]* .* ofcc$$' $$out/$*.spice; then
	  echo "$@: benches/$*.sch holds no instance of ofcc"; exit 1
	fi
	{ head -n 1 $$out/$*.spice
	  $(param_lines)
	  tail -n +2 $$out/$*.spice; } > $@

# The kit's ngspice settings, beside each deck.
build/benches/.spiceinit: $(KIT)/ngspice/.spiceinit
	mkdir -p $(@D)
	cp $< $@

# layout

# Magic in batch draws build/gds/ofcc.gds from layout/ofcc.tcl: sizes from
# design/ofcc.param, wiring from build/netlist/ofcc.spice, placement from the script.
# The GDS step then adds EXTBlock (111/0) over each rppd body, as many as Magic drew
# (build/gds/ofcc.devices). Magic went on with exit status 0 after "couldn't read
# file layout/ofcc.tcl" (8.3.629), so the GDS is removed first and looked for after.
layout: klayout-python build/netlist/ofcc.spice
	@$(took)
	python=$$($(klayout_python))
	mkdir -p build/gds
	rm -f build/gds/ofcc.gds build/gds/ofcc.devices
	$(MAGIC) -dnull -noconsole -rcfile $(KIT)/magic/ihp-sg13g2.magicrc layout/ofcc.tcl < /dev/null
	test -s build/gds/ofcc.gds || { echo "$@: magic wrote no build/gds/ofcc.gds"; exit 1; }
	test -s build/gds/ofcc.devices || { echo "$@: magic wrote no build/gds/ofcc.devices"; exit 1; }
	rppd=$$(awk '$$1 == "rppd" { print $$2 }' build/gds/ofcc.devices)
	"$$python" layout/add_extblock.py build/gds/ofcc.gds --expect "$${rppd:-0}"

# tables

# The kit's files that the tables rest on (canvey/tables.py, KIT_FILES).
TABLE_KIT := $(KIT)/ngspice/models/cornerMOSlv.lib $(KIT)/ngspice/models/sg13g2_moslv_mod.lib \
             $(KIT)/ngspice/models/sg13g2_moslv_parm.lib $(KIT)/ngspice/osdi/psp103.osdi

tables: build/tables/tables.done

# 18 tables: nmos and pmos, tt ff ss, -40 27 125 C. A failed run leaves the old set.
build/tables/tables.done: benches/sweep.sp canvey/tables.py $(TABLE_KIT) | $(VENV)/installed
	@$(took)
	rm -f $@
	$(CANVEY) tables --out build/tables -j $(JOBS)
	touch $@

# A benchmark, not a test: seconds and peak memory of the tables' full build on 1 and
# 2 workers (each in a folder of its own), canvey size, canvey size --bias and canvey
# predict --all. The sizer writes into build/bench, never into design/.
BENCH_RUNS := tables-1 tables-2 size size-bias predict-all
bench: tables | $(VENV)/installed
	@test -x /usr/bin/time || { echo "make bench: /usr/bin/time is missing (apt package time)"; exit 1; }
	rm -rf build/bench && mkdir -p build/bench
	# the sizer carries what it does not size over from its own output file
	cp design/ofcc.param build/bench/ofcc.param
	cp design/ofcc.param build/bench/ofcc-bias.param
	echo "make bench: $(words $(BENCH_RUNS)) runs, one after another, on $$(nproc) cores"
	k=0
	for run in $(BENCH_RUNS); do
	  case $$run in
	    tables-1)    command="$(CANVEY) tables --out build/bench/tables-1 -j 1" ;;
	    tables-2)    command="$(CANVEY) tables --out build/bench/tables-2 -j 2" ;;
	    size)        command="$(CANVEY) size --out build/bench/ofcc.param" ;;
	    size-bias)   command="$(CANVEY) size --bias --out build/bench/ofcc-bias.param" ;;
	    predict-all) command="$(CANVEY) predict --all" ;;
	  esac
	  echo "$$command" > build/bench/$$run.command
	  /usr/bin/time -f "%e %M" -o build/bench/$$run.time $$command > build/bench/$$run.log 2>&1 \
	    || { tail -n 5 build/bench/$$run.log; echo "make bench: $$run failed: $$command"; exit 1; }
	  k=$$((k + 1))
	  read seconds kilobytes < build/bench/$$run.time
	  echo "make bench: $$k of $(words $(BENCH_RUNS)) $$run took $$seconds s"
	done
	printf '\n%-12s %8s %8s  %s\n' run seconds "peak MB" command
	for run in $(BENCH_RUNS); do
	  read seconds kilobytes < build/bench/$$run.time
	  printf '%-12s %8.1f %8d  %s\n' $$run $$seconds $$((kilobytes / 1024)) "$$(cat build/bench/$$run.command)"
	done

# The cost of the last sign-off run, from the times of its files: each bench's runs and
# their summed seconds (a run's deck is written when it starts and its log when it ends),
# and each fault's seconds from its first file to its last.
SIGNOFF_RUN ?= build/signoff/ofcc
signoff-times:
	@shopt -s nullglob
	folder=$(SIGNOFF_RUN)
	test -f $$folder/report.json || { echo "make signoff-times: no sign-off run in $$folder (no report.json)"; exit 1; }
	test -d $$folder/spec || { echo "make signoff-times: $$folder has no spec folder"; exit 1; }
	printf '%-22s %5s %9s\n' bench runs seconds
	total=0
	for bench in $$folder/spec/*/; do
	  runs=0; seconds=0
	  for run in $$bench*/; do
	    test -f $$run/run.sp || { echo "make signoff-times: $$run has no run.sp"; exit 1; }
	    test -f $$run/run.log || { echo "make signoff-times: $$run has no run.log"; exit 1; }
	    seconds=$$(awk -v s="$$seconds" -v a="$$(stat -c %.3Y $$run/run.sp)" -v b="$$(stat -c %.3Y $$run/run.log)" \
	      'BEGIN { printf "%.3f", s + b - a }')
	    runs=$$((runs + 1))
	  done
	  test $$runs -gt 0 || { echo "make signoff-times: $$bench holds no run"; exit 1; }
	  printf '%-22s %5d %9.0f\n' $$(basename $$bench) $$runs $$seconds
	  total=$$(awk -v s="$$total" -v b="$$seconds" 'BEGIN { printf "%.3f", s + b }')
	done
	printf '%-22s %5s %9.0f\n' "spec, summed" "" $$total
	for fault in $$folder/faults/*/; do
	  test -d "$$fault" || continue
	  runs=$$(find $$fault -name run.sp | wc -l)
	  seconds=$$(find $$fault -type f -printf '%T@\n' | sort -n | awk 'NR == 1 { a = $$1 } { b = $$1 } END { printf "%.3f", b - a }')
	  printf '%-22s %5d %9.0f\n' "fault $$(basename $$fault)" $$runs $$seconds
	done

# The charts of doc/tables.md, from the tables in build/tables.
charts: tables | $(VENV)/installed
	$(CANVEY) tables --out build/tables --plot doc/tables

# predictions

# canvey.predict against ngspice on the schematic netlist at tt, ff and ss (27 C,
# 1.2 V): the decks benches/predict_op.sp, predict_zt.sp and predict_t.sp, three
# ngspice runs at once, one folder a run under build/predict-check. Fails with
# 'prediction outside 20%' where ID or gm of a device, beta, alpha, gamma or Zt0 is
# further off; 1 - beta and 1 - alpha are held to 5e-4 and a miss is listed only.
predict-check: tables build/netlist/ofcc.spice | $(VENV)/installed
	@$(took)
	echo "$(CANVEY) predict-check"
	$(CANVEY) predict-check

# T of the Y-to-X follower at 1 kHz, tt, 27 C, 1.08 V on the schematic (benches/loop_gain.sp):
# the X buffer's inverting input is cut from X and fed back through 1 GH, so the loop
# keeps its operating point and is open at AC. The cut must change exactly one line.
loop-gain: build/netlist/ofcc.spice $(KIT)/ngspice/.spiceinit
	@test -s build/netlist/ofcc.spice || { echo "make loop-gain: no netlist build/netlist/ofcc.spice (make netlist)"; exit 1; }
	mkdir -p build/loop-gain
	cp benches/loop_gain.sp design/ofcc.param $(KIT)/ngspice/.spiceinit build/loop-gain/
	sed -e '/^\.subckt ofcc_core /,/^\.ends/ s/^xbx Y X X /xbx Y xfb X /' \
	    -e '/^\.subckt ofcc_core /,/^\.ends/ s/^\.ends/Lfb X xfb 1G\nCfb xfb VSS 1\n.ends/' \
	    build/netlist/ofcc.spice > build/loop-gain/ofcc_t.spice
	cuts=$$(grep -c '^xbx Y xfb X ' build/loop-gain/ofcc_t.spice || true)
	if [ "$$cuts" != 1 ]; then echo "make loop-gain: $$cuts lines 'xbx Y xfb X' in the cut netlist, not one"; exit 1; fi
	(cd build/loop-gain && ngspice -b loop_gain.sp > loop_gain.log 2>&1) || { tail -5 build/loop-gain/loop_gain.log; exit 1; }
	grep -E "^(t_1k_db|t_1k_deg|t_1hz_db|f_unity_hz|pm_deg|f_unity_stage_hz|pm_stage_deg) = " build/loop-gain/loop_gain.log

# tests and sign-off

check: klayout-python tables predict-check | $(VENV)/installed
	@$(took)
	export PYTHON_EXE=$$($(klayout_python))
	echo "$(PYTHON) -m pytest -rxX tests/"
	$(PYTHON) -m pytest -rxX tests/

# `signoff run` judges the built views; its last line is the verdict. SIGNOFF PASS
# and SIGNOFF OPEN (all that fails is on signoff/pending) pass here; FAIL, ERROR,
# PARTIAL, anything else and a missing line fail. Only SIGNOFF PASS is signed off.
# The tables come first, since the bias bench (benches/bias.sh) runs canvey nodeset.
signoff: netlist layout tables
	@$(took)
	mkdir -p build spec
	touch build/signoff-start
	echo "make signoff: $(SIGNOFF) run signoff/ofcc.toml: DRC, LVS and extraction, then 220 ngspice runs on the"
	echo "      extracted cell and the faults; signoff prints a line as each check ends"
	$(SIGNOFF) run signoff/ofcc.toml 2>&1 | tee build/signoff-run.txt || true
	verdict=$$(tail -n 1 build/signoff-run.txt)
	# signoff leaves its table in build/signoff/ofcc/spec/; the project keeps a copy in spec/.
	table=build/signoff/ofcc/spec
	if [ $$table/table.md -nt build/signoff-start ]; then
	  cp $$table/table.md $$table/values.csv spec/
	  echo; cat spec/table.md; echo
	else
	  echo "note: this run wrote no spec/table.md ($$table/table.md is not new)"
	fi
	case "$$verdict" in
	  "SIGNOFF PASS" | "SIGNOFF PASS "* | "SIGNOFF OPEN" | "SIGNOFF OPEN "*)
	    echo "make signoff: $$verdict" ;;
	  *)
	    echo "make signoff: fails on the last line of signoff run: '$$verdict'"; exit 1 ;;
	esac

test: announce-test klayout-python check signoff signoff-times ia-report

# The nominal run of bench ia on the extracted cell at tt, 27 C, 1.08 V, whose W stages
# are the idle point that ia-report and cmrr-plot hold each sample against.
ia-idle: netlist layout
	$(SIGNOFF) sim signoff/ofcc.toml ia --samples 0 --corner tt --at vdd=1.08 --out build/ia-idle

# The cmrr row's samples of the last sign-off run, each with its terms, offsets and W
# stages, the worst one's cause and the samples off their idle point.
ia-report: ia-idle | $(VENV)/installed
	$(CANVEY) ia-runs --runs build/signoff/ofcc/spec/ia --idle build/ia-idle/spec/ia

# Information, not a row: the amplifier's nominal CMRR at every corner, supply and
# temperature on the extracted cell (45 runs; off tt, 1.08 V the nodesets of bench ia
# are far and each op takes source stepping, some 2 minutes).
ia-corners: netlist layout
	$(SIGNOFF) sim signoff/ofcc.toml ia --samples 0 --corner tt,ff_rlo,ff_rhi,ss_rlo,ss_rhi \
	  --at vdd=1.08,1.2,1.32 --at temp=-40,27,125 --out build/ia-corners

# The CMRR histogram of doc/cmrr.md, from the last sign-off run's samples.
cmrr-plot: ia-idle | $(VENV)/installed
	$(CANVEY) ia-runs --runs build/signoff/ofcc/spec/ia --idle build/ia-idle/spec/ia --plot doc/cmrr_hist.png

clean:
	rm -rf build
