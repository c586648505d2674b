# titrim build, benches and tests

PYTHON ?= python3
CONFIG := signoff/titrim.toml
CORNER ?= tt_1v20_27c

RTL := rtl/titrim_ctrl.sv
COSIM := build/rtl/titrim_ctrl_cosim

.PHONY: all setup rtl stimulus test bench signoff layout layout-plot clean

all: rtl stimulus layout

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

rtl: $(COSIM)

$(COSIM): $(RTL) benches/titrim_ctrl_cosim.sv
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ benches/titrim_ctrl_cosim.sv $(RTL)

stimulus:
	$(PYTHON) tests/cases/detector_stimulus.py --out build/cases

test:
	$(PYTHON) -m pytest -q tests

bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: all
	signoff run $(CONFIG)

MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

layout: build/layout/titrim_detector.gds

build/layout/titrim_detector.gds: layout/titrim_detector.tcl cells/titrim_detector.spice
	mkdir -p build
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/titrim_detector.tcl < /dev/null > build/titrim_detector.magic.log 2>&1 \
		|| (tail -20 build/titrim_detector.magic.log; exit 1)
	test -s $@

# The committed picture is remade by hand after a layout change
layout-plot: layout
	$(PYTHON_EXE) doc/plots/plot_layout.py build/layout/titrim_detector.gds doc/plots/titrim_detector_layout.png

clean:
	rm -rf build
