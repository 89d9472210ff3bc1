PYTHON ?= /usr/bin/python3
SIGNOFF ?= signoff
CORNER ?= tt

.PHONY: all cosim test conversion alias model-iip3 model-alias crossed signoff layout clean

CORNERS = tt,ss_cold,ss_hot,ff_cold

all: cosim layout

cosim: build/cosim/sakmix_seq_cosim.so

build/cosim/sakmix_seq_cosim.so: rtl/sakmix_seq.sv rtl/sakmix_seq_cosim.sv rtl/build_cosim.sh
	bash rtl/build_cosim.sh

test: cosim
	$(PYTHON) -m pytest -q tests

conversion: cosim layout
	$(SIGNOFF) sim signoff/sakmix.toml conversion --corner $(CORNER)

MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

layout: build/layout/sakmix_core.gds build/layout/sakmix_core_merged.spice

build/layout/sakmix_core.gds: layout/sakmix_core.tcl layout/extblock.py spice/sakmix_core.spice
	mkdir -p build/layout
	cd build/layout && rm -f drawn.gds && SAKMIX_SPICE=../../spice/sakmix_core.spice SAKMIX_GDS=drawn.gds \
		magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/sakmix_core.tcl > magic.log 2>&1 < /dev/null; \
		test -s drawn.gds || { tail -20 magic.log; exit 1; }
	$(KLAYOUT_PYTHON) layout/extblock.py build/layout/drawn.gds $@

# magic's extraction with each device's fingers merged, which the benches of signoff/sakmix.toml simulate
build/layout/sakmix_core_merged.spice: build/layout/sakmix_core.gds layout/fingers.py
	$(SIGNOFF) extract signoff/sakmix_core.toml sakmix_core
	$(PYTHON) layout/fingers.py build/extracted/sakmix_core.spice $@

# alias rejection on transistors at every corner, recorded in doc/records/alias.txt
alias: cosim layout
	CONFIG=benches/sweeps.toml sh benches/record.sh alias alias $(CORNERS)

# the model's full two-tone and alias sweeps at every corner, recorded in doc/records
model-iip3: layout
	CONFIG=benches/sweeps.toml sh benches/record.sh model-iip3 iip3_sweep $(CORNERS)

model-alias: layout
	CONFIG=benches/sweeps.toml sh benches/record.sh model-alias alias_sweep $(CORNERS)

signoff: cosim layout
	$(SIGNOFF) run signoff/sakmix.toml

# block benches at the crossed corners, outside ci; JOBS sets the parallel runs
crossed: cosim
	SIGNOFF=$(SIGNOFF) $(PYTHON) benches/crossed.py

clean:
	rm -rf build
