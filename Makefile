# Canvey: the OFCC cell `ofcc` on IHP SG13G2, from schematic to sign-off.
#
#   make          netlist, layout and `signoff run`: prints the verdict and spec/table.md
#   make test     make check (the tables, predict-check, then pytest), make signoff, make ia-report
#   make tables   the gm/ID tables in build/tables (remade when the sweep deck or the kit changes)
#   make predict-check   canvey's predictions against ngspice at tt, ff and ss
#
# Tools expected on the PATH: xschem, magic, netgen, klayout, ngspice, openvaf, signoff.

export PDK := ihp-sg13g2
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

XSCHEM  ?= xschem
MAGIC   ?= magic
SIGNOFF ?= signoff
PYTHON  ?= python3
CANVEY  ?= $(PYTHON) -m canvey
# ngspice runs at once for the tables: one a core unless JOBS says otherwise.
JOBS    ?= $(shell nproc)
# A Python with the klayout module (the layout's GDS step).
PYTHON_EXE ?= python3

SHELL := /bin/bash
.SHELLFLAGS := -eu -o pipefail -c
.ONESHELL:
.DELETE_ON_ERROR:

KIT     := $(PDK_ROOT)/ihp-sg13g2/libs.tech
PORTS   := Y X W ZP ZN IBM VDD VSS
BENCHES := app zt step bias startup ia

CELL_VIEWS := design/ofcc.sch design/ofcc.param design/xschemrc \
              $(wildcard design/*.sch design/*.sym)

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

.PHONY: all netlist layout tables bench-tables charts predict-check check signoff test ia-report ia-corners cmrr-plot clean

all: netlist layout signoff

# --- schematic netlists ------------------------------------------------------

netlist: build/netlist/ofcc.spice $(BENCHES:%=build/benches/%.spice) build/benches/.spiceinit

# The schematic that signoff compares: the top level as `.subckt ofcc PORTS`,
# its subcircuits after it, and the sizes' .param lines first.
build/netlist/ofcc.spice: $(CELL_VIEWS)
	@out=build/netlist/xschem
	rm -rf $$out && mkdir -p $$out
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
	rm -rf $$out && mkdir -p $$out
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

# --- layout ------------------------------------------------------------------

# Magic in batch draws build/gds/ofcc.gds from layout/ofcc.tcl: sizes from
# design/ofcc.param, wiring from build/netlist/ofcc.spice, placement from the script.
# The GDS step then adds EXTBlock (111/0) over each rppd body, as many as Magic drew
# (build/gds/ofcc.devices). Magic went on with exit status 0 after "couldn't read
# file layout/ofcc.tcl" (8.3.629), so the GDS is removed first and looked for after.
layout: build/netlist/ofcc.spice
	@$(took)
	mkdir -p build/gds
	rm -f build/gds/ofcc.gds build/gds/ofcc.devices
	$(MAGIC) -dnull -noconsole -rcfile $(KIT)/magic/ihp-sg13g2.magicrc layout/ofcc.tcl < /dev/null
	test -s build/gds/ofcc.gds || { echo "$@: magic wrote no build/gds/ofcc.gds"; exit 1; }
	test -s build/gds/ofcc.devices || { echo "$@: magic wrote no build/gds/ofcc.devices"; exit 1; }
	rppd=$$(awk '$$1 == "rppd" { print $$2 }' build/gds/ofcc.devices)
	$(PYTHON_EXE) layout/add_extblock.py build/gds/ofcc.gds --expect "$${rppd:-0}"

# --- tables --------------------------------------------------------------------

# The kit's files that the tables rest on (canvey/tables.py, KIT_FILES).
TABLE_KIT := $(KIT)/ngspice/models/cornerMOSlv.lib $(KIT)/ngspice/models/sg13g2_moslv_mod.lib \
             $(KIT)/ngspice/models/sg13g2_moslv_parm.lib $(KIT)/ngspice/osdi/psp103.osdi

tables: build/tables/tables.done

# 18 tables: nmos and pmos, tt ff ss, -40 27 125 C. A failed run leaves the old set.
build/tables/tables.done: benches/sweep.sp canvey/tables.py $(TABLE_KIT)
	@$(took)
	rm -f $@
	$(CANVEY) tables --out build/tables -j $(JOBS)
	touch $@

# A benchmark, not a test: the full build on 2 cores in a folder of its own, with
# its points, seconds, points a second and megabytes (architecture, section 5).
bench-tables:
	rm -rf build/bench-tables
	$(CANVEY) tables --out build/bench-tables -j 2
	echo "bench-tables: $$(nproc) cores on this machine, 2 used"

# The charts of doc/tables.md, from the tables in build/tables.
charts: tables
	$(CANVEY) tables --out build/tables --plot doc/tables

# --- predictions -------------------------------------------------------------

# canvey.predict against ngspice on the schematic netlist at tt, ff and ss (27 C,
# 1.2 V): the decks benches/predict_op.sp, predict_zt.sp and predict_t.sp, three
# ngspice runs at once, one folder a run under build/predict-check. Fails with
# 'prediction outside 20%' where ID or gm of a device, beta, alpha, gamma or Zt0 is
# further off; 1 - beta and 1 - alpha are held to 5e-4 and a miss is listed only.
predict-check: tables build/netlist/ofcc.spice
	@$(took)
	echo "$(CANVEY) predict-check"
	$(CANVEY) predict-check

# --- tests and sign-off ------------------------------------------------------

check: tables predict-check
	@$(took)
	echo "$(PYTHON) -m pytest -rxX tests/"
	$(PYTHON) -m pytest -rxX tests/

# `signoff run` judges the built views; its last line is the verdict. SIGNOFF PASS
# and SIGNOFF OPEN (all that fails is on signoff/pending) pass here; FAIL, ERROR,
# PARTIAL, anything else and a missing line fail. Only SIGNOFF PASS is signed off.
signoff: netlist layout
	@$(took)
	mkdir -p build spec
	touch build/signoff-start
	echo "$(SIGNOFF) run signoff/ofcc.toml"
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

test: check signoff ia-report

# The cmrr row's samples of the last sign-off run, each with its terms, and the worst
# one's cause.
ia-report:
	$(CANVEY) ia-runs --runs build/signoff/ofcc/spec/ia

# Information, not a row: the amplifier's nominal CMRR at every corner, supply and
# temperature on the extracted cell (45 runs; off tt, 1.08 V the nodesets of bench ia
# are far and each op takes source stepping, some 2 minutes).
ia-corners: netlist layout
	$(SIGNOFF) sim signoff/ofcc.toml ia --samples 0 --corner tt,ff_rlo,ff_rhi,ss_rlo,ss_rhi \
	  --at vdd=1.08,1.2,1.32 --at temp=-40,27,125 --out build/ia-corners

# The CMRR histogram of doc/cmrr.md, from the last sign-off run's samples.
cmrr-plot:
	$(CANVEY) ia-runs --runs build/signoff/ofcc/spec/ia --plot doc/cmrr_hist.png

clean:
	rm -rf build
