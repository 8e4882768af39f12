# LAGRIM build and checks
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: setup run test pytest signoff extract tune-corners mismatch-long startup-seeds crossings reverse-record blocks sweep-split clean layout node-caps plots

# install the Python packages that the measurements and tests import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check scipy matplotlib pytest

# the main job: the whole circuit from enable at typical, on the extracted core
run: setup extract
	signoff sim signoff/lagrim.toml run --corner tt

# what CI runs: unit tests, then the sign-off of every configuration
test: setup layout extract pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# tuning at every corner, for the README's spread table
tune-corners: setup extract
	@for corner in tt ss_cold ss_hot ff_cold; do \
	  signoff sim signoff/lagrim.toml tune --corner $$corner; \
	done

# records too long for CI, appended to doc/records.md, failures too; each simulates the
# extracted core, so each builds it first
CROSSINGS := x_ss_cold_rc_low,x_ss_hot_rc_low,x_ff_hot_1v71,x_ff_cold_rc_high

mismatch-long: setup extract
	$(PYTHON) records/record.py mismatch-long \
	  "signoff sim signoff/lagrim.toml mismatch --corner tt --samples 300 -j 4"

crossings: setup extract
	$(PYTHON) records/record.py crossings \
	  "signoff sim records/crossings.toml tune --corner $(CROSSINGS) -j 4" \
	  "signoff sim records/crossings.toml split --corner $(CROSSINGS) -j 4" \
	  "signoff sim records/crossings.toml buf --corner $(CROSSINGS) -j 4" \
	  "signoff sim records/crossings.toml start --corner $(CROSSINGS) -j 4"

# start-up from tank noise, twenty seeds at each corner; signoff draws each seed as a
# sample, so that each run also has its own mismatch
startup-seeds: setup extract
	$(PYTHON) records/record.py startup-seeds \
	  "signoff sim records/blocks.toml startup_seeds --corner tt,ss_cold,ss_hot,ff_cold --samples 20 -j 4"

# whether a full opposite rotation turns by itself, at every corner
reverse-record: setup extract
	$(PYTHON) records/record.py reverse-record \
	  "signoff sim records/blocks.toml reverse --corner tt,ss_cold,ss_hot,ff_cold -j 4"

# the block benches at every corner: buffer, bias, kick timing, split shares
blocks: setup extract
	$(PYTHON) records/record.py blocks \
	  "signoff sim records/blocks.toml buf bias start split --corner tt,ss_cold,ss_hot,ff_cold -j 4"

# the datasheet's plots from the last sign-off run of signoff/lagrim.toml
plots: setup
	$(PYTHON) records/plots.py

# spacing under 50 fF and phase noise at every split setting, with the ring and with Cc to
# ground in its place, transistors and model side by side; both on the schematic core
SWEEP := model pnoise --corner tt --schematic --at split=0,1,2,3 -j 2

sweep-split: setup extract
	$(PYTHON) records/record.py sweep-split \
	  "signoff sim records/blocks.toml $(SWEEP) --out build/sweep_ring" \
	  "signoff sim records/blocks.toml $(SWEEP) --at ring=0 --out build/sweep_ground" \
	  "$(PYTHON) records/sweep_split.py build/sweep_ring build/sweep_ground doc/sweep_split.png"

clean:
	rm -rf build

# the drawn core: GDS from the Magic script, and a picture for the documents
layout:
	rm -rf build/layout
	mkdir -p build doc
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/core.tcl > build/layout.log 2>&1 || (tail -20 build/layout.log; exit 1)
	grep "lagrim_core:" build/layout.log
	$(PYTHON_EXE) layout/picture.py build/layout/lagrim_core.gds doc/lagrim_core.png

# the netlist that the sign-off simulates: Magic's extraction with parallel fingers merged
extract: layout
	rm -f build/extracted/lagrim_core.spice build/extracted/lagrim_core_merged.spice
	signoff extract layout/extract.toml lagrim_core
	$(PYTHON) layout/merge_fingers.py build/extracted/lagrim_core.spice build/extracted/lagrim_core_merged.spice

# tank node capacitances of the extracted core
node-caps: extract
	$(PYTHON) layout/node_caps.py build/extracted/lagrim_core_merged.spice
