# TowPixel Layout Kit

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PRIMITIVES := layout/prims.tcl layout/sweep.tcl $(wildcard layout/prims/*.tcl)
XSCHEM_HOME := $(CURDIR)/build/xschem_home
XSCHEM := HOME=$(XSCHEM_HOME) xschem -n -s -q -x -r --rcfile xschem/xschemrc
XSCHEM_SOURCES := xschem/xschemrc $(wildcard xschem/*.sch xschem/*.sym)
CELL_NETLISTS := $(patsubst xschem/%.sch,build/xschem/%.spice,$(wildcard xschem/*.sch))
BENCH_NETLISTS := $(patsubst benches/%.sch,build/benches/%.spice,$(wildcard benches/*.sch))

.PHONY: all test clean
.DELETE_ON_ERROR:

STRESS_SOURCES := benches/stress/stress.tcl benches/pair.sp benches/mirror.sp layout/checks/geometry.tcl signoff/primitives.toml

all: build/layout/sweep.done build/stress/done $(CELL_NETLISTS) $(BENCH_NETLISTS)

build/layout/sweep.done: $(PRIMITIVES)
	rm -rf build/layout
	mkdir -p build/layout
	$(MAGIC) layout/sweep.tcl < /dev/null > build/layout/sweep.out 2>&1 || { cat build/layout/sweep.out; exit 1; }
	grep '^sweep:' build/layout/sweep.out
	touch $@

build/stress/done: build/layout/sweep.done $(STRESS_SOURCES)
	tclsh benches/stress/stress.tcl > build/stress.out 2>&1 || { cat build/stress.out; exit 1; }
	grep '^stress:' build/stress.out
	touch $@

# Fail on any message, because xschem exits 0 after a missing symbol or a broken attribute.
define xschem_netlist
	mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	rm -f $@
	$(XSCHEM) --tcl '$(1)' -o $(@D) -N $(@F) $< > $(@:.spice=.out) 2>&1 || { cat $(@:.spice=.out); exit 1; }
	! grep -v -e '^Using run time directory' -e '^Sourcing .* init file$$' -e '^$$' $(@:.spice=.out)
	test -s $@ || { echo "$@: not written"; exit 1; }
	! grep -H 'IS MISSING' $@
	awk '/^\.control/ { control = 1 } /^\.endc/ { control = 0; next } /^\.subckt/ { delete seen } \
		/^[A-Za-z]/ && !control { devices++; if (seen[tolower($$1)]++) { print FILENAME ": repeated name " $$1; bad = 1 } } \
		END { if (!devices) print FILENAME ": no device"; if (control) print FILENAME ": no .endc"; exit bad || !devices || control }' $@
endef

build/xschem/%.spice: xschem/%.sch xschem/%.sym $(XSCHEM_SOURCES)
	$(call xschem_netlist,set undo_type memory; set top_is_subckt 1)
	grep -Eq '^\.subckt $*( |$$)' $@ || { echo "$@: no .subckt $*"; exit 1; }
	! grep -Hn '[{}]' $@

build/benches/%.spice: benches/%.sch $(XSCHEM_SOURCES)
	$(call xschem_netlist,set undo_type memory)

test: all
	tclsh tests/run.tcl

clean:
	rm -rf build
