PYTHON ?= python3
CONFIG := signoff/aarom.toml
SIM := build/signoff/aarom.sim

.PHONY: all build stimulus read test pytest signoff pending leakage blocks clean

all: build

build: build/rom/aarom_core.spice stimulus

build/rom/aarom_core.spice: rom/program.py rom/contents.hex
	$(PYTHON) rom/program.py --out $@

stimulus: benches/stimulus.py rom/contents.hex
	$(PYTHON) benches/stimulus.py

# the main job: all 64 words at typical, each against its stored value
read: build
	signoff sim $(CONFIG) readall --corner tt
	$(PYTHON) model/reads.py readall --dir $(SIM).readall/spec/readall/tt --vdd 1.2 --show

test: build pytest signoff pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

# off current of each array device type at ff_hot, recorded in docs/records/leakage.md
leakage:
	mkdir -p build
	$(PYTHON) benches/blocks/run.py benches/blocks/leakage.sp ff_hot | tee build/leakage.log
	$(PYTHON) benches/blocks/leakage_record.py build/leakage.log docs/records/leakage.md

clean:
	rm -rf build
