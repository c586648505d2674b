# titrim build, benches and tests

PYTHON ?= python3
CONFIG := signoff/titrim.toml
CORNER ?= tt_1v20_27c

RTL := rtl/titrim_ctrl.sv
COSIM := build/rtl/titrim_ctrl_cosim

.PHONY: all setup rtl stimulus test bench signoff clean

all: rtl stimulus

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

clean:
	rm -rf build
