SHELL := /bin/bash
MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
STAGE = tools/stage
PAIRS = $(shell tclsh tools/cells.tcl pair)
MIRRORS = $(shell tclsh tools/cells.tcl mirror)
MOS = $(PAIRS) $(MIRRORS)
RINGS = $(shell tclsh tools/cells.tcl ring)
ARRAYS = $(shell tclsh tools/cells.tcl resarray) $(shell tclsh tools/cells.tcl caparray)
PYTHON = build/venv/bin/python
JOBS ?= $(shell nproc)
MODELS = $(PDK_ROOT)/sky130A/libs.tech/combined/continuous
# 3-sigma budgets of the pairs that the sizing procs size for the end-to-end
# check: offset in mV of the MOS pairs, dR/R in % of the resistor pair
SIZED_BUDGET = 5
SIZED_RATIO = 1

# build/cells.txt stands for every drawn cell
.PHONY: all cells stress check unit pytest generated selftest rings signoff nets \
	check-geometry mismatch mismatch-check study venv test clean FORCE

all: cells

cells: build/cells.txt

# the resolved kit, its magic files and magic's version: rewritten only when
# one of them changes, which redraws every cell
build/tools.txt: FORCE
	mkdir -p build
	echo 'source extract/stress.tcl; puts -nonewline [stress::tools_key]' | tclsh > $@.new || { rm -f $@.new; exit 1; }
	cmp -s $@.new $@ && rm $@.new || mv $@.new $@

build/cells.txt: $(wildcard gen/*.tcl) build/tools.txt
	rm -rf build/mag build/gds build/spice build/roles
	mkdir -p build
	$(MAGIC) gen/make_cells.tcl </dev/null > build/cells.log 2>&1 || { cat build/cells.log; exit 1; }
	grep '^make_cells:' build/cells.log > $@

# rc netlists of the MOS cells with sa and sb of every finger
stress: build/stress.txt

# one magic a cell, JOBS at a time: the large pairs take minutes in extresist.
# only the cells whose layout, reference netlist, scripts, kit or magic
# changed by content are extracted again (extract/changed.tcl, which runs
# every time), so a fault run extracts what its patch drew
build/stress.txt: build/cells.txt FORCE
	mkdir -p build/stress/log
	tclsh extract/changed.tcl $(MOS) > build/stress/changed.txt
	echo "stress: $$(wc -l < build/stress/changed.txt) of $(words $(MOS)) cells changed"
	xargs -r -P $(JOBS) -I{} sh -c \
	  'OSHMATCH_CELLS={} $(MAGIC) extract/rc.tcl </dev/null > build/stress/log/{}.txt 2>&1' < build/stress/changed.txt; \
	  status=$$?; for cell in $(MOS); do cat build/stress/log/$$cell.txt; done > build/stress.log; \
	  grep '^stress:' build/stress.log | tee $@.new; \
	  passed=$$(grep -c '^stress: .* annotated' build/stress.log); \
	  failed=$$(( $(words $(MOS)) - passed )); tools/count stress $$passed $$failed; \
	  if [ $$status -eq 0 ] && [ $$failed -eq 0 ]; then mv $@.new $@; else rm -f $@.new; exit 1; fi

check: unit pytest generated selftest rings check-geometry

unit:
	tclsh tests/all.tcl

venv:
	@test -x $(PYTHON) || { echo "no $(PYTHON): python3 -m venv build/venv && build/venv/bin/pip install -r mismatch/requirements.txt"; exit 1; }

pytest: venv
	mkdir -p build/pytest
	$(PYTHON) -m pytest -q -p no:cacheprovider tests/mismatch > build/pytest/summary.txt 2>&1; \
	  status=$$?; cat build/pytest/summary.txt; \
	  tail -n 1 build/pytest/summary.txt | awk -v s=$$status '{ for (i = 2; i <= NF; i++) { \
	    if ($$i ~ /^passed/) p = $$(i - 1); if ($$i ~ /^(failed|errors?)/) f += $$(i - 1) } } \
	    END { if (s != 0 && f == 0) f = 1; print p + 0, f + 0 }' | xargs tools/count pytest; exit $$status

# N pairs a geometry into FOLDER on the seeds of SERIES, which no other series
# shares: $(call mismatch_run,N,FOLDER,SERIES). five one-pair decks in the same
# run give the speed of one ngspice process a sample
define mismatch_run
	rm -rf $(2)
	tclsh mismatch/decks.tcl steep $(2) $(SIZED_BUDGET)
	mismatch/run $(2)/steep.tsv $(JOBS)
	cat $(2)/steep/n/ngspice.txt $(2)/steep/p/ngspice.txt > $(2)/steep.txt
	tclsh mismatch/decks.tcl pairs $(1) $(2) $(2)/steep.txt 5 $(SIZED_BUDGET) $(SIZED_RATIO) $(3)
	mismatch/run $(2)/decks.tsv $(JOBS)
	for role in fit held_out sized; do \
	  awk -F'\t' -v role=$$role '$$2 == role { print $$1 "/ngspice.txt" }' $(2)/decks.tsv \
	    | xargs cat | grep '^sample ' > $(2)/$$role.txt || exit 1; \
	done
	awk -F'\t' '{ file = $$1 "/seconds.txt"; if ((getline seconds < file) <= 0) { print "no " file; exit 1 } \
	  close(file); if ($$2 == "single") { one += $$6; one_s += seconds } else if ($$3 != "r") { many += $$6; many_s += seconds; decks++ } } \
	  END { printf "speed: one pair a process %.3f samples/s (%d processes), %d MOS decks of up to 250 pairs %.2f samples/s, one ngspice thread each, $(JOBS) at a time\n", \
	    one / one_s, one, decks, many / many_s }' $(2)/decks.tsv | tee $(2)/speed.txt
endef

# the committed tables, N = 1000
mismatch: venv
	$(call mismatch_run,1000,build/mismatch/n1000,0)
	$(PYTHON) mismatch/fit.py --fit build/mismatch/n1000/fit.txt --held-out build/mismatch/n1000/held_out.txt \
	  --sized build/mismatch/n1000/sized.txt --budget $(SIZED_BUDGET) --ratio $(SIZED_RATIO) --pairs 1000 --models $(MODELS) --constants mismatch/constants.tsv --residuals mismatch/residuals.tsv \
	  --command "make mismatch" | tee build/mismatch/n1000/report.txt; exit $${PIPESTATUS[0]}

# the CI form, N = 500 on seeds of its own, against the committed tables
mismatch-check: venv
	$(call mismatch_run,500,build/mismatch/n500,1)
	$(PYTHON) mismatch/fit.py --fit build/mismatch/n500/fit.txt --held-out build/mismatch/n500/held_out.txt \
	  --sized build/mismatch/n500/sized.txt --budget $(SIZED_BUDGET) --ratio $(SIZED_RATIO) --pairs 500 --models $(MODELS) --constants build/mismatch/n500/constants.tsv \
	  --residuals build/mismatch/n500/residuals.tsv --command "make mismatch-check" \
	  --committed mismatch/constants.tsv > build/mismatch/n500/report.txt; \
	  status=$$?; cat build/mismatch/n500/report.txt; \
	  tools/count mismatch $$(grep -c '^PASS' build/mismatch/n500/report.txt) $$(grep -c '^FAIL' build/mismatch/n500/report.txt); \
	  exit $$status

# committed files that a generator writes must equal a fresh run
generated:
	mkdir -p build/generated
	cp signoff/primitives.toml build/generated/
	tclsh gen/config.tcl
	status=0; for file in signoff/primitives.toml; do \
	  cmp -s $$file build/generated/$$(basename $$file) || { echo "$$file is stale: commit the regenerated file"; status=1; }; \
	done; tools/count generated $$((1 - status)) $$status; exit $$status

# the measurements on netlists whose answer is known, the reference netlist of
# every cell: +1 mV in series with gate A, then with gate B, of every pair; the
# first output, then the reference, of every mirror with one more finger, by
# hand 100 / n2 % and 100 (n1 / (n1 + 1) - 1) % (bench/prim/mirrors.tcl
# -expected, exact on equal fingers without wiring); the first unit of the last group, then of group 1,
# of every resistor array at twice its length, by hand from the kit's sheet
# and head resistance (bench/prim/resarrays.tcl -expected); the first unit
# of the last group, then of group 1, of every capacitor array at 1.02 times
# its width, by hand from the kit's area model (bench/prim/caparrays.tcl
# -expected); the dc, gain, ac and loop decks of the amplifier on an ideal
# pga cell, against the closed-form values of bench/selftest/pga.tcl -expected
selftest: cells
	mkdir -p build/selftest
	tclsh bench/prim/pairs.tcl -selftest build/selftest/pairs.sp ../spice
	tclsh bench/prim/mirrors.tcl -selftest build/selftest/mirrors.sp build/spice
	tclsh bench/prim/resarrays.tcl -selftest build/selftest/resarrays.sp build/spice
	tclsh bench/prim/caparrays.tcl -selftest build/selftest/caparrays.sp build/spice
	cd build/selftest && ngspice -b pairs.sp > pairs.txt 2>&1 || { cat pairs.txt; exit 1; }
	cd build/selftest && ngspice -b mirrors.sp > mirrors.txt 2>&1 || { cat mirrors.txt; exit 1; }
	cd build/selftest && ngspice -b resarrays.sp > resarrays.txt 2>&1 || { cat resarrays.txt; exit 1; }
	cd build/selftest && ngspice -b caparrays.sp > caparrays.txt 2>&1 || { cat caparrays.txt; exit 1; }
	rm -rf build/selftest/pga
	tclsh bench/selftest/pga.tcl -decks build/selftest/pga
	cd build/selftest/pga && for case in $$(cat cases.txt); do \
	  ngspice -b $$case.sp > $$case.txt 2>&1 || { cat $$case.txt; exit 1; }; \
	done
	{ tclsh bench/selftest/expect.tcl build/selftest/pairs.txt offset_sys_mv 0.002 \
	    $(foreach cell,$(PAIRS),1 -1); s1=$$?; \
	  tclsh bench/selftest/expect.tcl build/selftest/mirrors.txt ratio_err_pct 0.01 \
	    $$(tclsh bench/prim/mirrors.tcl -expected); s2=$$?; \
	  tclsh bench/selftest/expect.tcl build/selftest/resarrays.txt ratio_err_pct 0.1 \
	    $$(tclsh bench/prim/resarrays.tcl -expected); s3=$$?; \
	  tclsh bench/selftest/expect.tcl build/selftest/caparrays.txt ratio_err_pct 0.002 \
	    $$(tclsh bench/prim/caparrays.tcl -expected); s4=$$?; \
	  s5=0; for case in $$(cat build/selftest/pga/cases.txt); do \
	    echo "pga $$case"; \
	    expected=$$(tclsh bench/selftest/pga.tcl -expected $$case) || { echo "FAIL $$case: no hand values"; s5=1; continue; }; \
	    while read -r figure; do \
	      tclsh bench/selftest/expect.tcl build/selftest/pga/$$case.txt $$figure || s5=1; \
	    done <<< "$$expected"; \
	  done; exit $$((s1 | s2 | s3 | s4 | s5)); } | tee build/selftest/expect.txt; \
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

# centroid, end dummies, guard ring and {sa, sb} of every cell, read from
# magic's flat copy of its GDS (check/geometry.tcl)
check-geometry: stress
	rm -rf build/geometry
	mkdir -p build/geometry/flat
	echo $(MOS) $(ARRAYS) $(RINGS) \
	  | tr ' ' '\n' | xargs -P $(JOBS) -I{} sh -c \
	  'tclsh check/geometry.tcl -role build/roles/{}.tcl -gds build/gds/{}.gds -work build/geometry/flat/{} \
	    -stress build/stress/{}.spice {} > build/geometry/{}.txt 2>&1; echo $$? > build/geometry/{}.status'
	status=0; for cell in $(MOS) $(ARRAYS) $(RINGS); do \
	  cat build/geometry/$$cell.txt; test "$$(cat build/geometry/$$cell.status)" = 0 || status=1; \
	done > build/geometry.txt; cat build/geometry.txt; \
	  tools/count geometry $$(grep -c '^PASS' build/geometry.txt) $$(grep -vc '^PASS' build/geometry.txt); exit $$status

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

# the topology study of the amplifier: both candidates at every corner of the
# two limits files and ff_36v_cold, one ngspice thread and folder a run, JOBS
# at a time; the sizes against the sizing procs, the rst tables and the
# targets of the chosen candidate a
study:
	rm -rf build/study
	tclsh bench/pga/study.tcl build/study
	xargs -P $(JOBS) -I{} sh -c 'cd {} && ngspice -b run.sp > run.log 2>&1; echo $$? > status' < build/study/runs.txt
	cat pga/pga.spice pga/study/pga_b.spice > build/study/pga_b.spice
	{ tclsh pga/size.tcl opamp pga/pga.spice build/study/a/tt/op/run.log; s1=$$?; \
	  tclsh pga/size.tcl opamp_b build/study/pga_b.spice build/study/b/tt/op/run.log; s2=$$?; \
	  tclsh bench/pga/table.tcl -check build/study/check.txt build/study a > build/study/table.rst; s3=$$?; \
	  cat build/study/check.txt; exit $$((s1 | s2 | s3)); } | tee build/study/summary.txt; \
	  status=$${PIPESTATUS[0]}; tools/count study $$(grep -c '^PASS' build/study/summary.txt) \
	  $$(grep -vc '^PASS' build/study/summary.txt); exit $$status

test:
	rm -f build/counts.txt build/stages.txt
	$(STAGE) cells $(MAKE) cells stress
	$(STAGE) check $(MAKE) check
	$(STAGE) mismatch $(MAKE) mismatch-check
	$(STAGE) study $(MAKE) study
	$(STAGE) signoff $(MAKE) signoff

clean:
	rm -rf build

FORCE:
