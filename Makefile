PYTHON ?= python3
CONFIG := signoff/aarom.toml
CORE_CONFIG := signoff/aarom_core.toml
SIM := build/signoff/aarom.sim
JOBS ?= 8

# the corners of the least margin_0 and margin_1 in the last whole run
MISMATCH_ZERO ?= fs_cold
MISMATCH_ONE ?= sf_hot
CORNER ?= tt

.PHONY: all build stimulus read test pytest signoff pending leakage extract rules coupling crossings mismatch phases compare user-patterns agreement timing corners plots waves layout-plot clean

all: build

build: build/rom/aarom_core.spice build/gds/aarom_core.gds stimulus

build/rom/aarom_core.spice: rom/program.py rom/contents.hex
	$(PYTHON) rom/program.py --out $@

build/gds/aarom_core.gds: layout/core.py rom/program.py rom/contents.hex
	$(PYTHON) layout/core.py --out $@

stimulus: benches/stimulus.py rom/contents.hex
	$(PYTHON) benches/stimulus.py

# the main job: all 64 words of rom/contents.hex read back at typical on the extracted core, each
# against its stored value, with a progress line every 5 s (rom/read.py draws and extracts the core
# for the file in build/user/NAME/); CONTENTS=path reads a user's own words, CORNER=ss_cold another corner
CONTENTS ?= rom/contents.hex
read:
	$(PYTHON) rom/read.py --contents $(CONTENTS) --corner $(CORNER)

test: build pytest rules signoff coupling pending

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CORE_CONFIG)
	signoff run $(CONFIG)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

extract: build
	signoff extract $(CORE_CONFIG) aarom_core

# no data bitline or data line couples more than 0.2 fF to the replica bitline or data line, in the extraction
coupling: extract
	$(PYTHON) layout/coupling.py build/extracted/aarom_core.spice

# the kit's latch-up tie distance and wide-metal spacing, measured on the drawn core
rules: build
	$(PYTHON) layout/rules.py build/gds/aarom_core.gds

# each block's shortest bench and the macro's access bench at the crossings, recorded
crossings: extract
	$(PYTHON) benches/crossings.py --core extracted --jobs $(JOBS) --record docs/records/crossings.md

# 100 margin samples at each state's worst corner, and the review runs R4 and R5, recorded
mismatch: extract
	$(PYTHON) benches/mismatch.py --zero $(MISMATCH_ZERO) --one $(MISMATCH_ONE) --jobs $(JOBS) --record docs/records/mismatch.md

# the ripple bench at four phases and the powerup bench at every corner, recorded
phases: extract stimulus
	$(PYTHON) benches/phases.py --core extracted --jobs $(JOBS) --record docs/records/phases.md

# rom/read.py on the patterns of tests/cases/user/ and the sign-off pattern, recorded
user-patterns:
	$(PYTHON) rom/user_patterns.py record --jobs 2 --record docs/records/user-patterns.md

# the same words in the kit's standard cells beside aarom, on the same reads: the sign-off pattern, 64 random
# words on a core drawn and extracted for them, and a fetch of consecutive words, recorded
compare: extract stimulus
	$(PYTHON) benches/compare/compare.py --jobs 3 --record docs/records/compare.md

# the model against the macro at tt, and the model without junction capacitance beside it, recorded
agreement: extract stimulus
	-signoff sim $(CONFIG) agreement --corner tt
	$(PYTHON) benches/model/agreement.py --compare-only $(SIM).agreement/spec/agreement/tt --vdd 1.2 --record docs/records/agreement.md

# the datasheet's timing figures at tt, ss_cold and ff_hot, recorded
timing: extract stimulus
	$(PYTHON) benches/timing/timing.py --jobs 3 --record docs/records/timing.md

# energy, standby and access time at every corner, recorded
corners: extract stimulus
	$(PYTHON) benches/corners.py --jobs 4 --record docs/records/energy.md

# the datasheet's plots from the recorded runs and make mismatch's run folders (needs matplotlib)
plots:
	$(PYTHON) docs/plots/plot_datasheet.py
	$(PYTHON) docs/plots/plot_model.py build/signoff/aarom/spec docs/plots/model_ripple.png

# two reads on the extracted core at tt with its inner nets, plotted for the datasheet (needs matplotlib)
waves: extract stimulus
	$(PYTHON) benches/blocks/run.py benches/waves.sp tt --core extracted --out build/waves/tt
	$(PYTHON) docs/plots/plot_waves.py build/waves/tt docs/plots/read_waves.png "benches/waves.sp at tt (make waves): extracted core, other blocks schematic"

layout-plot: build/gds/aarom_core.gds
	$(PYTHON) layout/plot.py

# off current of each array device type at ff_hot, recorded in docs/records/leakage.md
leakage:
	mkdir -p build
	$(PYTHON) benches/blocks/run.py benches/blocks/leakage.sp ff_hot | tee build/leakage.log
	$(PYTHON) benches/blocks/leakage_record.py build/leakage.log docs/records/leakage.md

clean:
	rm -rf build
