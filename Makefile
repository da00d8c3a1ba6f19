# TowPixel Layout Kit

MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PRIMITIVES := layout/prims.tcl layout/sweep.tcl $(wildcard layout/prims/*.tcl)

.PHONY: all test clean

all: build/layout/sweep.done

build/layout/sweep.done: $(PRIMITIVES)
	rm -rf build/layout
	mkdir -p build/layout
	$(MAGIC) layout/sweep.tcl < /dev/null > build/layout/sweep.out 2>&1 || { cat build/layout/sweep.out; exit 1; }
	grep '^sweep:' build/layout/sweep.out
	touch $@

test: all
	tclsh tests/run.tcl

clean:
	rm -rf build
