# giebel-firdac
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/firdac.toml
VPI_DIR ?= /usr/local/lib/ngspice
KLAYOUT ?= klayout
JOBS ?= 2

COSIM := build/cosim/firdac_sr_cosim.vvp
RTL := rtl/firdac_sr.sv rtl/firdac_sr_cosim.sv

.PHONY: all cosim test signoff typ loop corners gds layout model jitter datasheet clean

all: cosim

# shift register for d_cosim
$(COSIM): $(RTL)
	mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $(RTL)

cosim: $(COSIM)

test: cosim
	$(PYTHON) -m pytest -q tests

signoff: cosim
	$(SIGNOFF) run $(CONFIG)

# whole modulator on transistors at typical, +0.5 FS and -0.5 FS
typ: cosim
	$(SIGNOFF) sim $(CONFIG) modulator --corner typ --at vin=0.5,-0.5

loop:
	$(PYTHON) -m firdac.loop

# tap array: draw only, or draw and sign off
gds:
	mkdir -p build/layout
	KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout $(KLAYOUT) -zz -r layout/tap_array.py -rd output=build/layout/tap_array.gds

layout: gds
	$(SIGNOFF) run signoff/tap_array.toml -j $(JOBS)

corners model jitter datasheet:
	@echo "make $@: not built yet (see signoff/pending)" >&2; exit 1

clean:
	rm -rf build
