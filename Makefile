XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := ota cmfb mdac_sw avg_sw sampler comparator refladder bias clkdrv
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONTROLS := benches/stage_controls.inc benches/channel_controls.inc benches/model_controls.inc benches/avg_inputs.inc
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LAYOUTS := $(patsubst layout/%.tcl,build/layout/%.gds,$(filter-out layout/common.tcl,$(wildcard layout/*.tcl)))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: all netlists layout plots convert flow check test crossings clean

all: netlists layout rtl $(CONTROLS)

include rtl/rtl.mk

netlists: $(NETLISTS)

layout: $(LAYOUTS)

# each script draws one cell and writes build/layout/CELL.mag and CELL.gds
build/layout/%.gds: layout/%.tcl layout/common.tcl
	@mkdir -p $(@D)
	@rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< < /dev/null > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	@test -s $@ || { echo "$@ not written"; exit 1; }

# the stages place the drawn cells
build/layout/mdac.gds: build/layout/ota.gds build/layout/cmfb.gds build/layout/mdac_sw.gds
build/layout/avg.gds: build/layout/ota.gds build/layout/cmfb.gds build/layout/avg_sw.gds

# layout pictures for the docs, committed
plots: $(LAYOUTS)
	for gds in $(LAYOUTS); do $${PYTHON_EXE:-python3} scripts/layout_plot.py $$gds doc/layout_$$(basename $$gds .gds).png || exit 1; done

# datasheet curves from the run folders of the last signoff run of midca; needs matplotlib
datasheet-plots:
	python3 scripts/datasheet_plots.py --spec build/signoff/midca/spec --out doc

# xschem exits 1 with no netlist when HOME has no .xschem
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/$(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

# the comparator strobe follows the sequencer's own
benches/stage_controls.inc: scripts/stage_controls.py rtl/midca_seq.sv
	python3 $< > $@

benches/channel_controls.inc: scripts/stage_controls.py rtl/midca_seq.sv
	python3 $< --digits 1,1,1 > $@

benches/model_controls.inc: scripts/model_controls.py scripts/stage_controls.py rtl/midca_seq.sv
	python3 $< > $@

benches/avg_inputs.inc: scripts/avg_inputs.py scripts/stage_controls.py
	python3 $< > $@

# whole converter at the typical corner, six DC inputs
convert: netlists layout rtl
	signoff sim signoff/midca.toml adc --corner tt

# stock OpenROAD flow of the sequencer, outputs under build/flow
flow:
	bash flow/run.sh

test: rtl
	python3 -m pytest -q tests
	$(MAKE) --no-print-directory rtl-test

# signoff FAIL fails the check, OPEN does not; the open items are printed either way
check: netlists layout rtl $(CONTROLS) test
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "Open items (signoff/pending):"; grep -v '^#' signoff/pending; exit $$status

# crossings of the ranges, outside CI; doc/crossings.md records the results
crossings: netlists layout rtl $(CONTROLS)
	signoff run crossings/midca_crossings.toml

clean:
	rm -rf build
