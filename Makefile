SHELL := /bin/bash
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
STAGE = tools/stage
PAIRS = $(shell tclsh tools/cells.tcl pair)
RINGS = $(shell tclsh tools/cells.tcl ring)

# build/cells.txt stands for every drawn cell
.PHONY: all cells stress check unit generated selftest rings signoff nets test clean

all: cells

cells: build/cells.txt

build/cells.txt: $(wildcard gen/*.tcl)
	rm -rf build/mag build/gds build/spice build/roles
	mkdir -p build
	$(MAGIC) gen/make_cells.tcl </dev/null > build/cells.log 2>&1 || { cat build/cells.log; exit 1; }
	grep '^make_cells:' build/cells.log > $@

# rc netlists of the MOS cells with sa and sb of every finger
stress: build/stress.txt

build/stress.txt: build/cells.txt $(wildcard extract/*.tcl)
	OSHMATCH_CELLS="$(PAIRS)" $(MAGIC) extract/rc.tcl </dev/null > build/stress.log 2>&1; \
	  status=$$?; grep '^stress:' build/stress.log | tee $@.new; \
	  tools/count stress $$(grep -c '^stress: .* annotated' build/stress.log) $$status; \
	  if [ $$status -eq 0 ]; then mv $@.new $@; else rm -f $@.new; fi; exit $$status

check: unit generated selftest rings

unit:
	tclsh tests/all.tcl

# committed files that a generator writes must equal a fresh run
generated:
	mkdir -p build/generated
	cp bench/prim/pairs.sp signoff/primitives.toml build/generated/
	tclsh bench/prim/pairs.tcl
	tclsh gen/config.tcl
	status=0; for file in bench/prim/pairs.sp signoff/primitives.toml; do \
	  cmp -s $$file build/generated/$$(basename $$file) || { echo "$$file is stale: commit the regenerated file"; status=1; }; \
	done; tools/count generated $$((1 - status)) $$status; exit $$status

# the offset measurement on pairs whose answer is known: +1 mV in series with
# gate A, then with gate B, on the reference netlist of every pair cell
selftest: cells
	mkdir -p build/selftest
	tclsh bench/prim/pairs.tcl -selftest build/selftest/pairs.sp ../spice
	cd build/selftest && ngspice -b pairs.sp > pairs.txt 2>&1 || { cat pairs.txt; exit 1; }
	tclsh bench/selftest/expect.tcl build/selftest/pairs.txt offset_sys_mv 0.002 \
	  $(foreach cell,$(PAIRS),1 -1) | tee build/selftest/expect.txt; \
	  status=$${PIPESTATUS[0]}; tools/count selftest $$(grep -c '^PASS' build/selftest/expect.txt) \
	  $$(grep -c '^FAIL' build/selftest/expect.txt); exit $$status

# lone rings hold no device, so signoff's lvs refuses them; this check stands in
rings: cells
	signoff extract signoff/primitives.toml $(RINGS) > build/rings.txt 2>&1 || { cat build/rings.txt; exit 1; }
	status=0; passed=0; failed=0; \
	for cell in $(RINGS); do \
	  if tclsh check/ports.tcl build/extracted/$$cell.spice build/spice/$$cell.spice; \
	  then passed=$$((passed + 1)); else failed=$$((failed + 1)); status=1; fi; \
	done; tools/count rings $$passed $$failed; exit $$status

signoff: stress
	signoff run signoff/primitives.toml | tee build/signoff-primitives.txt; \
	  status=$${PIPESTATUS[0]}; \
	  if [ $$status -eq 0 ]; then tools/count signoff 1 0; else tools/count signoff 0 1; fi; exit $$status

# junction area and wiring of DA, DB, GA and GB in every pair cell, as an rst
# table, from the netlists that are signed off
nets: stress
	rm -rf build/nets
	mkdir -p build/nets
	for cell in $(PAIRS); do \
	  tclsh tools/nets.tcl build/stress/$$cell.spice build/spice/$$cell.spice build/mag/$$cell.mag \
	    > build/nets/$$cell.txt || { cat build/nets/$$cell.txt; exit 1; }; \
	done
	tclsh tools/nets_table.tcl $(foreach cell,$(PAIRS),build/nets/$(cell).txt) > build/nets.rst
	cat build/nets.rst

test:
	rm -f build/counts.txt build/stages.txt
	$(STAGE) cells $(MAKE) cells stress
	$(STAGE) check $(MAKE) check
	$(STAGE) signoff $(MAKE) signoff

clean:
	rm -rf build
