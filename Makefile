PYTHON ?= /usr/bin/python3
SIGNOFF ?= signoff
CORNER ?= tt

.PHONY: all cosim test conversion signoff crossed clean

all: cosim

cosim: build/cosim/sakmix_seq_cosim.so

build/cosim/sakmix_seq_cosim.so: rtl/sakmix_seq.sv rtl/sakmix_seq_cosim.sv rtl/build_cosim.sh
	bash rtl/build_cosim.sh

test: cosim
	$(PYTHON) -m pytest -q tests

conversion: cosim
	$(SIGNOFF) sim signoff/sakmix.toml conversion --corner $(CORNER)

signoff: cosim
	$(SIGNOFF) run signoff/sakmix.toml

# block benches at the crossed corners, outside ci; JOBS sets the parallel runs
crossed: cosim
	SIGNOFF=$(SIGNOFF) $(PYTHON) benches/crossed.py

clean:
	rm -rf build
