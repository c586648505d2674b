# titrim build, benches and tests

PYTHON ?= python3
CONFIG := signoff/titrim.toml
CORNER ?= tt_1v20_27c

RTL := rtl/titrim_ctrl.sv
COSIM := build/rtl/titrim_ctrl_cosim

.PHONY: all setup rtl generated regenerate plots results-table test bench signoff crossings cases layout layout-plot clean

all: rtl layout generated

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

rtl: $(COSIM)

$(COSIM): $(RTL) benches/titrim_ctrl_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ benches/titrim_ctrl_cosim.sv $(RTL)

# The trim array and its step bench repeat one unit 127 times, so a script writes them. CI rebuilds them into
# build/generated and the sign-off's rebuilt check compares the copies; make regenerate renews the committed ones.
GENERATED := build/generated/titrim_trim.spice build/generated/trim_step.sp

generated: $(GENERATED)

$(GENERATED) &: cells/generate_trim.py
	mkdir -p build/generated
	$(PYTHON) cells/generate_trim.py build/generated/titrim_trim.spice build/generated/trim_step.sp

regenerate:
	$(PYTHON) cells/generate_trim.py cells/titrim_trim.spice benches/trim_step.sp

test:
	$(PYTHON) -m pytest -q tests

bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: all
	signoff run $(CONFIG)

# Each block's shortest bench once at the crossings of the specification's ranges, outside CI.
# A bench's corners run one after another, because signoff sim empties the bench's folder at each run.
# A miss there is recorded, not hidden, so a failing run still writes its lines.
CROSSING_CORNERS := ss_1v32_0c ff_1v08_85c ss_1v08_85c_bcs ff_1v32_0c_wcs
# The detector's blocks are covered by det_ota_ac and frontend_skew; its own bench is a 128-cycle window.
CROSSING_BENCHES := ota_ac cmfb_ac det_ota_ac settle clk_timing trim_step frontend_skew comp_offset
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),build/crossings/$(bench).txt)

crossings: all $(CROSSING_RUNS)
	grep -h -e '^row ' -e 'failed' $(CROSSING_RUNS) > build/crossings/rows.txt
	cat build/crossings/rows.txt

build/crossings/%.txt:
	mkdir -p $(dir $@)
	rm -f $@
	for corner in $(CROSSING_CORNERS); do \
	    signoff sim crossings/titrim_crossings.toml $* --corner $$corner --samples 0 >> $@ 2>&1 \
	        || echo "$* at $$corner: the run failed" >> $@; \
	done

# Two whole-circuit trim windows at typical, outside CI, since each is a 40-cycle run of the whole stage:
# a full-scale sine near Nyquist and an input beyond full scale. Their lines are recorded in the datasheet.
CASES := nyquist_case overrange_case

cases: all $(foreach case,$(CASES),build/cases/$(case).txt)
	cat $(foreach case,$(CASES),build/cases/$(case).txt)

build/cases/%.txt:
	mkdir -p $(dir $@)
	rm -f $@
	signoff sim cases/titrim_cases.toml $* --corner tt_1v20_27c > $@ 2>&1 || echo "$*: the run failed" >> $@

# The datasheet's results table from the same run; RUN names it, such as "the sign-off run of commit abc1234"
RUN ?= the last sign-off run

results-table:
	$(PYTHON) doc/results_table.py $(CONFIG) $(RUNS) "$(RUN)" doc/results_table.rst

# The datasheet's curves, from the run folders that signoff run signoff/titrim.toml leaves in build/signoff/titrim
RUNS ?= build/signoff/titrim/spec

plots: layout-plot
	$(PYTHON) doc/plots/plot_ota_loop.py $(RUNS)/ota_ac/tt_1v20_27c doc/plots/ota_loop_tt.png \
		"ota_ac, tt_1v20_27c, schematic: amplify-phase loop gain"
	$(PYTHON) doc/plots/plot_settle.py $(RUNS)/settle/tt_1v20_27c doc/plots/settle_tt.png \
		"settle, tt_1v20_27c, schematic: residue error over each amplify phase"
	$(PYTHON) doc/plots/plot_whole_run.py $(RUNS)/whole_run/tt_1v20_27c/whole_run.txt doc/plots/whole_run_tt.png \
		"whole_run, tt_1v20_27c, schematic, detector extracted"
	$(PYTHON) doc/plots/plot_model_agree.py $(RUNS)/model_agree/tt_1v20_27c/model_agree_curves.txt \
		doc/plots/model_agree_tt.png "model_agree, tt_1v20_27c, extracted detector against the model"
	$(PYTHON) doc/plots/plot_trim_convergence.py $(RUNS)/model_trim/tt_1v20_27c doc/plots/trim_convergence_tt.png \
		"model_trim, tt_1v20_27c, model with the corner's block runs (extracted detector)"

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

layout: build/layout/titrim_detector.gds

build/layout/titrim_detector.gds: layout/titrim_detector.tcl cells/titrim_detector.spice
	mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/titrim_detector.tcl < /dev/null > build/titrim_detector.magic.log 2>&1 \
		|| (tail -20 build/titrim_detector.magic.log; exit 1)
	test -s $@

# The layout picture, also drawn by make plots
layout-plot: layout
	$(PYTHON_EXE) doc/plots/plot_layout.py build/layout/titrim_detector.gds doc/plots/titrim_detector_layout.png

clean:
	rm -rf build
