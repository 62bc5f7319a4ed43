# Swidri: cells for IHP SG13G2 and the driver study

PYTHON ?= python3.11
VENV ?= .venv
PY := $(VENV)/bin/python
# Our Python always runs from this tree, so a patched copy of the project runs its own source
SWIDRI := PYTHONPATH=src $(PY) -m swidri

CELLS := swd_inv_1 swd_inv_2 swd_inv_4 swd_inv_8 swd_mux2tg_1 swd_mux2aoi_1 swd_slicecc_1 swd_slicecc_1x2 \
    swd_slicesg_1 swd_slicesg_1x2 swd_slicecc_2 swd_slicecc_4 swd_slicesg_2 swd_slicesg_4 swd_slicetap swd_sliceend \
    swd_slicecc_mix swd_slicesg_mix swd_stack_cc8 swd_stack_sg8
# Drawn drivers: the names of cells/drivers.yaml, whose kit baseline is a netlist only
DRIVERS := $(shell sed -n 's/^\(swd_drv_[A-Za-z0-9_]*\):.*/\1/p' cells/drivers.yaml)
# Cells of signoff/swidri.toml, and the stacks, which signoff/blocks.toml signs off with the drivers
STACKS := swd_stack_cc8 swd_stack_sg8 swd_slicecc_mix swd_slicesg_mix
LIBRARY_CELLS := $(filter-out $(STACKS),$(CELLS))
ROW_CELLS := swd_inv_1 swd_inv_2 swd_inv_4 swd_inv_8 swd_mux2tg_1 swd_mux2aoi_1
# The cells of the Liberty: the row cells and the slices, not the arrays or the tap and end cells
SLICES := swd_slicecc_1 swd_slicecc_2 swd_slicecc_4 swd_slicesg_1 swd_slicesg_2 swd_slicesg_4
LIB_CELLS := $(ROW_CELLS) $(SLICES)
LIBRARY_SOURCES := src/swidri/kit.py cells/library.yaml template/slice.yaml
# The check and the comparisons read the Liberty but take no part in writing it
LIBERTY_SOURCES := $(addprefix src/swidri/liberty/,__init__.py syntax.py characterise.py)
# The deck helpers shape every deck we run, and the LEF reader every area we take
DECK_SOURCES := src/swidri/spice.py src/swidri/lef.py

GDS := $(CELLS:%=build/gds/%.gds) $(DRIVERS:%=build/gds/%.gds)
LEF := $(CELLS:%=build/lef/%.lef) $(DRIVERS:%=build/lef/%.lef)
CDL := $(DRIVERS:%=build/cdl/%.cdl)
# The end cap has no pins but its rails, so it has no Verilog model; the tap's passes A and Z through
PHYSICAL_CELLS := swd_sliceend
VERILOG := $(filter-out $(PHYSICAL_CELLS:%=build/verilog/%.v),$(CELLS:%=build/verilog/%.v)) \
    $(DRIVERS:%=build/verilog/%.v)

PARAMS := build/params/sg13g2_tt.yaml
EFFORTS := build/efforts/sg13g2_tt.yaml
EFFORT_CELLS := swd_inv_2 swd_inv_4 swd_inv_8 swd_mux2tg_1 swd_mux2aoi_1 swd_slicecc_1 swd_slicesg_1
SIZING_REPORT := build/sizing/cases.txt

# One Liberty per locked corner, named after the kit's libraries of the same conditions
CORNERS := tt ss
LIB_TT := build/lib/typ_1p20V_25C/swidri_typ_1p20V_25C.lib
LIB_SS := build/lib/slow_1p08V_125C/swidri_slow_1p08V_125C.lib
LIBS := $(LIB_TT) $(LIB_SS)

# A recipe that fails leaves no half-made target for the next make to take as done
.DELETE_ON_ERROR:

.PHONY: all venv gds lef cdl study-netlists blocks study-report sweep-check lib lib-between liberty-check verilog params efforts sizing-cases slice-benches pitch-deck \
    block block-check views study signoff test test-sizing clean

all: gds lef cdl lib verilog params efforts block study-netlists

venv: $(VENV)/ready

# Requirements from pyproject.toml
REQUIREMENTS := import tomllib; p = tomllib.load(open("pyproject.toml", "rb"))["project"]; \
    print("\n".join(p["dependencies"] + p["optional-dependencies"]["test"]))

# The swidri command is linked to src/ by setuptools' develop, because pip install -e needs the
# wheel package, which the venv does not have. Our targets still run PYTHONPATH=src, which comes
# ahead of the link.
$(VENV)/ready: pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(PYTHON) -c '$(REQUIREMENTS)' > $(VENV)/requirements.txt
	$(VENV)/bin/pip install --quiet --disable-pip-version-check --no-cache-dir -r $(VENV)/requirements.txt
	$(PY) -W ignore -c 'import setuptools; setuptools.setup()' --quiet develop --no-deps
	touch $@

# Layout, redrawn only where its family macro, the template or the driver changed
gds: $(GDS)

LAYOUT_COMMON := layout/primitives.rb layout/draw.rb layout/cells.yaml template/slice.yaml \
    src/swidri/layout.py src/swidri/kit.py src/swidri/cli.py

build/gds/swd_inv_%.gds: layout/inverter.rb $(LAYOUT_COMMON) | venv
	$(SWIDRI) layout swd_inv_$* --out $@

build/gds/swd_mux2tg_%.gds: layout/mux_tg.rb $(LAYOUT_COMMON) | venv
	$(SWIDRI) layout swd_mux2tg_$* --out $@

build/gds/swd_mux2aoi_%.gds: layout/mux_aoi.rb $(LAYOUT_COMMON) | venv
	$(SWIDRI) layout swd_mux2aoi_$* --out $@

build/gds/swd_slicecc_%.gds: layout/slice_clocked.rb $(LAYOUT_COMMON) | venv
	$(SWIDRI) layout swd_slicecc_$* --out $@

build/gds/swd_slicesg_%.gds: layout/slice_split.rb $(LAYOUT_COMMON) | venv
	$(SWIDRI) layout swd_slicesg_$* --out $@

build/gds/swd_slicecc_1x2.gds build/gds/swd_slicesg_1x2.gds: layout/array.rb
build/gds/swd_slicecc_mix.gds build/gds/swd_slicesg_mix.gds: layout/array.rb layout/slice_ends.rb layout/slice_clocked.rb \
    layout/slice_split.rb
build/gds/swd_stack_%.gds: layout/array.rb layout/slice_ends.rb layout/slice_clocked.rb layout/slice_split.rb \
    $(LAYOUT_COMMON) | venv
	$(SWIDRI) layout swd_stack_$* --out $@

# The pitch deck on every stack that the template names
pitch-deck: $(STACKS:%=build/gds/%.gds) layout/pitch_deck.rb template/slice.yaml | venv
	$(SWIDRI) stack-check $(STACKS) --gds build/gds

build/gds/swd_slicetap.gds build/gds/swd_sliceend.gds: build/gds/%.gds: layout/slice_ends.rb $(LAYOUT_COMMON) | venv
	$(SWIDRI) layout $* --out $@

# Drivers: the row drawn by layout/driver.rb from its members' macros, the CDL from the members'
# schematics, and LEF and Verilog
DRIVER_LAYOUT := layout/driver.rb layout/inverter.rb layout/mux_tg.rb layout/mux_aoi.rb layout/slice_clocked.rb \
    layout/slice_split.rb layout/slice_ends.rb $(LAYOUT_COMMON) cells/drivers.yaml src/swidri/driver.py
DRIVER_VIEWS := cells/drivers.yaml src/swidri/driver.py cells/library.yaml $(DECK_SOURCES)

build/gds/swd_drv_%.gds: $(DRIVER_LAYOUT) | venv
	$(SWIDRI) driver swd_drv_$* --gds $@

cdl: $(CDL)

build/cdl/swd_drv_%.cdl: $(DRIVER_VIEWS) $(CELLS:%=cells/%.cdl) | venv
	$(SWIDRI) driver swd_drv_$* --cdl $@

build/lef/swd_drv_%.lef: build/gds/swd_drv_%.gds $(DRIVER_VIEWS) src/swidri/lef.py | venv
	$(SWIDRI) driver swd_drv_$* --lef $@ --layout $<

build/verilog/swd_drv_%.v: $(DRIVER_VIEWS) src/swidri/verilog.py | venv
	$(SWIDRI) driver swd_drv_$* --verilog $@

# Netlists of the drawn drivers and of the kit baseline's cells, for the study's benches
KIT_BASELINE_CELLS := sg13g2_mux2_1 sg13g2_ebufn_2 sg13g2_ebufn_4 sg13g2_ebufn_8
STUDY_NETLISTS := $(DRIVERS:%=build/extracted/%.spice) $(KIT_BASELINE_CELLS:%=build/extracted/%.spice)

study-netlists: $(STUDY_NETLISTS)

# Static rules, so a name that neither configuration lists has no rule rather than the wrong one
$(DRIVERS:%=build/extracted/%.spice): build/extracted/%.spice: build/gds/%.gds cells/%.cdl signoff/blocks.toml
	signoff extract signoff/blocks.toml $*

$(STACKS:%=build/extracted/%.spice): build/extracted/%.spice: build/gds/%.gds signoff/blocks.toml
	signoff extract signoff/blocks.toml $*

build/extracted/sg13g2_%.spice: signoff/swidri.toml
	signoff extract signoff/swidri.toml sg13g2_$*

# The stacks and drivers signed off as blocks, every check of signoff/blocks.toml
BLOCK_CELLS := $(STACKS) $(DRIVERS)

# The driver benches put the library's extracted swd_inv_1 in front of each driver as its bench inverters
blocks: $(BLOCK_CELLS:%=build/gds/%.gds) $(BLOCK_CELLS:%=lef/%.lef) $(BLOCK_CELLS:%=cells/%.cdl) \
    $(BLOCK_CELLS:%=verilog/%.v) build/extracted/swd_inv_1.spice | venv
	signoff run signoff/blocks.toml

# Views
lef: $(LEF)

build/lef/%.lef: build/gds/%.gds src/swidri/lef.py $(LIBRARY_SOURCES) | venv
	$(SWIDRI) lef $* --gds $< --out $@

verilog: $(VERILOG)

# Characterised cells take their specify delays from the tt Liberty
build/verilog/%.v: src/swidri/verilog.py $(LIBERTY_SOURCES) $(LIBRARY_SOURCES) $(LIB_TT) | venv
	$(SWIDRI) verilog $* --liberty $(LIB_TT) --out $@

# Characterisation, on the netlists that signoff extract writes
$(LIBRARY_CELLS:%=build/extracted/%.spice): build/extracted/%.spice: build/gds/%.gds
	signoff extract signoff/swidri.toml $*

lib: $(LIBS)

LIB_DECKS := $(addprefix benches/liberty/,arc.sp disable.sp offstate.sp leakage.sp passive.sp grid.yaml)

$(LIBS) &: $(LIB_CELLS:%=build/extracted/%.spice) $(LIB_CELLS:%=build/lef/%.lef) $(LIB_DECKS) \
    $(LIBERTY_SOURCES) $(DECK_SOURCES) src/swidri/runner.py src/swidri/params.py cells/library.yaml \
    signoff/swidri.limits.toml | venv
	$(SWIDRI) lib $(LIB_CELLS) $(CORNERS:%=--corner %) --out build/lib

# Every timing table against ngspice at the centre of each grid cell
lib-between: $(LIBS)
	$(SWIDRI) lib $(LIB_CELLS) $(CORNERS:%=--corner %) --out build/lib --between

# Our check of the three-state outputs: off-state capacitance and disable arcs measured again
liberty-check: $(LIBS)
	$(SWIDRI) liberty-check $(CORNERS:%=--corner %) --out build/lib

# SG13G2 parameters of the sizing engine, measured by the decks in benches/params on the extracted
# swd_inv_1 and on devices sized like it
params: $(PARAMS)

$(PARAMS): $(wildcard benches/params/*.sp) build/extracted/swd_inv_1.spice src/swidri/params.py $(DECK_SOURCES) \
    src/swidri/runner.py src/swidri/sizing.py layout/cells.yaml signoff/swidri.limits.toml | venv
	$(SWIDRI) params --measure $@

# Logical effort and parasitic delay of every input a driver path uses, on the extracted cells
efforts: $(EFFORTS)

$(EFFORTS): $(wildcard benches/efforts/*.sp) $(EFFORT_CELLS:%=build/extracted/%.spice) $(PARAMS) \
    src/swidri/efforts.py src/swidri/params.py src/swidri/runner.py $(DECK_SOURCES) layout/cells.yaml \
    cells/library.yaml | venv
	$(SWIDRI) efforts --measure $@ --params $(PARAMS)

# The 20 sizing cases of tests/cases/, built of extracted cells and simulated at tt. The table is
# kept only when the judge passes, or when its miss is listed in signoff/pending.
sizing-cases: $(SIZING_REPORT)

$(SIZING_REPORT): tests/cases/sizing.yaml benches/sizing/case.sp $(PARAMS) $(EFFORTS) \
    $(ROW_CELLS:%=build/extracted/%.spice) build/extracted/swd_slicecc_1.spice build/extracted/swd_slicesg_1.spice \
    src/swidri/cases.py src/swidri/sizing.py src/swidri/efforts.py $(DECK_SOURCES) signoff/pending | venv
	mkdir -p $(dir $@)
	$(SWIDRI) sizing-cases --params $(PARAMS) --efforts $(EFFORTS) > $@.part; status=$$?; cat $@.part; \
	    test $$status -eq 0 && mv $@.part $@

# The slice benches of doc/slices.md: each size enabled on 300 fF in a row of 8, 4 or 2 slices, and
# the same row disabled. Figures go to build/slices/CELL.txt.
KIT_SPICEINIT := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit
SLICE_BENCH_CELLS := swd_slicecc_1 swd_slicecc_2 swd_slicecc_4 swd_slicesg_1 swd_slicesg_2 swd_slicesg_4
SLICE_MEASURES := tphl|tplh|tphl_in|tplh_in|tfall|trise|a_fall|a_rise|z_low|z_high|z_min|z_max|idd_z[01].*|iss_z[01].*|iz_z[01].*|qz_z[01].*

slice-benches: $(SLICE_BENCH_CELLS:%=build/slices/%.txt)
	@for cell in $(SLICE_BENCH_CELLS); do echo "== $$cell"; cat build/slices/$$cell.txt; done

define slice_bench
build/slices/$(1).txt: benches/slices/slice_on.sp benches/slices/slice_off.sp benches/slices/wrap_$(1:swd_%=%).sp \
    benches/slices/row$(2).inc build/extracted/$(1).spice build/extracted/swd_inv_8.spice
	rm -rf build/slices/$(1)
	mkdir -p build/slices/$(1)
	{ cat $(KIT_SPICEINIT); echo 'set num_threads=1'; } > build/slices/$(1)/.spiceinit
	cp build/extracted/$(1).spice build/extracted/swd_inv_8.spice benches/slices/slice_on.sp \
	    benches/slices/slice_off.sp build/slices/$(1)/
	cp benches/slices/wrap_$(1:swd_%=%).sp build/slices/$(1)/slice.sp
	cp benches/slices/row$(2).inc build/slices/$(1)/row.inc
	cd build/slices/$(1) && PDK=ihp-sg13g2 ngspice -b slice_on.sp > on.out 2>&1 && PDK=ihp-sg13g2 ngspice -b slice_off.sp > off.out 2>&1
	grep -hE '^($(SLICE_MEASURES)) +=' build/slices/$(1)/on.out build/slices/$(1)/off.out | sed 's/ *targ=.*//' > $$@
endef
$(eval $(call slice_bench,swd_slicecc_1,8))
$(eval $(call slice_bench,swd_slicecc_2,4))
$(eval $(call slice_bench,swd_slicecc_4,2))
$(eval $(call slice_bench,swd_slicesg_1,8))
$(eval $(call slice_bench,swd_slicesg_2,4))
$(eval $(call slice_bench,swd_slicesg_4,2))

# The routed block of flow/: OpenROAD-flow-scripts takes it to 6_final in build/block/work
BLOCK_RESULTS := odb gds v spef sdc
BLOCK := $(BLOCK_RESULTS:%=build/block/6_final.%)
BLOCK_SOURCES := $(wildcard flow/*.v flow/*.sdc flow/*.tcl) flow/config.mk
NUM_CORES ?= $(shell nproc)

block: $(BLOCK)

# abc can hang under a long TMPDIR, so the flow gets /tmp
$(BLOCK) &: $(BLOCK_SOURCES) $(ROW_CELLS:%=lef/%.lef) $(ROW_CELLS:%=build/gds/%.gds) $(LIBS)
	@test -f "$(FLOW_HOME)/Makefile" || { echo "make block: FLOW_HOME must name the flow folder of OpenROAD-flow-scripts" >&2; exit 1; }
	rm -rf build/block/work
	mkdir -p build/block/work
	cd build/block/work && TMPDIR=/tmp $(MAKE) --no-print-directory -f $(FLOW_HOME)/Makefile \
	    DESIGN_CONFIG=$(CURDIR)/flow/config.mk NUM_CORES=$(NUM_CORES) > ../flow.log 2>&1 \
	    || { tail -n 30 ../flow.log; exit 1; }
	cp $(BLOCK_RESULTS:%=build/block/work/results/ihp-sg13g2/swd_serialiser/base/6_final.%) build/block/
	grep -A2 'report_worst_slack' build/block/work/reports/ihp-sg13g2/swd_serialiser/base/6_finish.rpt

# The block's worst path through our cells, timed by OpenSTA with the Liberty files the flow read,
# against ngspice of the extracted cells
KIT_LIB_TT := $(FLOW_HOME)/platforms/ihp-sg13g2/lib/sg13g2_stdcell_typ_1p20V_25C.lib

block-check: $(BLOCK) $(ROW_CELLS:%=build/extracted/%.spice)
	$(SWIDRI) block-check --liberty $(KIT_LIB_TT) --liberty $(LIB_TT)

# Refresh the committed views from the build
views: lef cdl lib verilog params efforts
	mkdir -p lef verilog $(dir $(LIBS:build/%=%))
	cp $(LEF) lef/
	cp $(LIB_TT) $(dir $(LIB_TT:build/%=%))
	cp $(LIB_SS) $(dir $(LIB_SS:build/%=%))
	cp $(VERILOG) verilog/
	cp $(CDL) cells/
	cp $(PARAMS) benches/params/
	cp $(EFFORTS) benches/efforts/

# The study (doc/study.md): the sweep of every pair at tt, resumable point by point, the drawn boundary
# and the ranking, every figure of the drivers of cells/drivers.yaml at tt and ss, and the plot.
# Everything goes to build/study; make study-report copies the sweep, its drawn points and the plot
# into doc/, where CI's sweep check reads them.
STUDY := build/study
STUDY_SOURCES := $(wildcard benches/study/*.sp) src/swidri/study.py src/swidri/prbs.py src/swidri/analytic.py \
    src/swidri/sweep.py src/swidri/driver.py $(DECK_SOURCES) $(PARAMS) $(EFFORTS) cells/drivers.yaml $(LIBS)
STUDY_CELLS := $(STUDY_NETLISTS) $(SLICES:%=build/extracted/%.spice) $(ROW_CELLS:%=build/extracted/%.spice) \
    $(KIT_BASELINE_CELLS:%=build/extracted/%.spice)

$(STUDY)/sweep.csv: $(STUDY_CELLS) $(STUDY_SOURCES) | venv
	mkdir -p $(STUDY)
	$(SWIDRI) sweep --out $@.part && mv $@.part $@

$(STUDY)/sweep_drawn.csv: $(STUDY)/sweep.csv
	$(SWIDRI) rank --rows $< --drawn $@.part && mv $@.part $@

$(STUDY)/figures.json: $(STUDY_NETLISTS) $(STUDY_SOURCES) build/extracted/swd_inv_1.spice | venv
	$(SWIDRI) study-figures --out $@

$(STUDY)/study_area_delay.png: $(STUDY)/sweep.csv $(STUDY)/sweep_drawn.csv
	$(SWIDRI) study-plot --rows $< --drawn $(STUDY)/sweep_drawn.csv --out $@

study: all $(STUDY)/sweep_drawn.csv $(STUDY)/figures.json $(STUDY)/study_area_delay.png
	@echo "Built the library views of: $(CELLS) $(DRIVERS)"
	$(SWIDRI) rank --rows $(STUDY)/sweep.csv --drawn $(STUDY)/sweep_drawn.csv
	@echo "The figures of every driver at tt and ss are in $(STUDY)/figures.json, the plot in $(STUDY)/study_area_delay.png."
	@echo "Open items of signoff/pending:"
	@grep -v '^#' signoff/pending | sed '/^$$/d; s/^/  /'

study-report: $(STUDY)/sweep_drawn.csv $(STUDY)/study_area_delay.png
	cp $(STUDY)/sweep.csv doc/sweep.csv
	cp $(STUDY)/sweep_drawn.csv doc/sweep_drawn.csv
	cp $(STUDY)/study_area_delay.png doc/study_area_delay.png

# One committed sweep point of each pair simulated again, within 2 % of its row
sweep-check: $(STUDY_CELLS) | venv
	$(SWIDRI) sweep-check --rows doc/sweep.csv

signoff: all
	signoff run signoff/swidri.toml

# Each step prints its wall-clock and CPU seconds as it ends (tools/step), and the whole list is
# printed again at the end, with the seconds that signoff gives each of its checks
STEP := tools/step
SIGNOFF_REPORTS := build/signoff/blocks/report.json build/signoff/swidri/report.json

test: all
	rm -f build/test-steps.txt
	$(STEP) pytest env PYTHONPATH=src $(PY) -m pytest -q
	$(STEP) lib-between $(MAKE) --no-print-directory lib-between
	$(STEP) liberty-check $(MAKE) --no-print-directory liberty-check
	$(STEP) block-check $(MAKE) --no-print-directory block-check
	$(STEP) sizing-cases $(MAKE) --no-print-directory sizing-cases
	$(STEP) pitch-deck $(MAKE) --no-print-directory pitch-deck
	$(STEP) sweep-check $(MAKE) --no-print-directory sweep-check
	$(STEP) blocks $(MAKE) --no-print-directory blocks
	$(STEP) signoff signoff run signoff/swidri.toml
	@echo; echo "Steps of make test:"; cat build/test-steps.txt
	@for report in $(SIGNOFF_REPORTS); do $(PY) -c 'import json, sys; report = json.load(open(sys.argv[1])); \
	    print("signoff %s, wall seconds of each check:" % report["name"], ", ".join("%s %.0f" % (name, check["seconds"]) for name, check in report["checks"].items()))' \
	    $$report; done

test-sizing: | venv
	PYTHONPATH=src $(PY) -m pytest -q tests/test_sizing.py

clean:
	rm -rf build
