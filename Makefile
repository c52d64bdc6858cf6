PYTHON ?= python3

.PHONY: sim test unit layout extracted merge-check layout-picture stress-devices crossings diff-corners datasheet-runs datasheet-plots clean

# func bench at the typical corner, on the extracted core
sim: extracted
	signoff sim signoff/pa.toml func --corner tt

MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# pa_core drawn from the kit's device generators into build/layout, with its LEF abstract
layout:
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/pa_core.tcl < /dev/null > magic.log 2>&1 \
		|| { tail -n 20 magic.log; exit 1; }
	test -f build/layout/pa_core.mag
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/pa_core_lef.tcl < /dev/null > lef.log 2>&1 \
		|| { tail -n 20 lef.log; exit 1; }
	test -f build/layout/pa_core.lef

# signoff's extraction of the drawn core, with each device's identical fingers merged back
# into one instance of one finger's size with m = mult = N, because finger by finger a
# transient runs about ten times longer. An nf= instance is avoided because it puts the whole
# junction behind one finger's body resistance (doc/notes.rst).
extracted: layout
	signoff extract signoff/pa_core.toml pa_core
	mkdir -p build/merged
	$(PYTHON) layout/merge_fingers.py build/extracted/pa_core.spice build/merged/pa_core.spice

# M1 and M2 finger by finger against their merged instances at tt, DC and 2.44 GHz
merge-check: extracted
	rm -rf build/merge_check
	$(PYTHON) layout/merge_check.py run build/extracted/pa_core.spice build/merged/pa_core.spice build/merge_check

# picture of the drawn core for the documents, in the Python that has KLayout's module
layout-picture: extracted
	$(PYTHON_EXE) layout/plot_layout.py build/extracted/pa_core.gds doc/pa_core_layout.png

# measurement tests, then every sign-off configuration, then one closing count
test: extracted merge-check
	PYTHON=$(PYTHON) bash tests/run_all.sh

unit:
	$(PYTHON) -m pytest -q tests

# regenerate the device list that the stress bench scans
stress-devices:
	$(PYTHON) benches/stress_devices.py > benches/stress.devices
	$(PYTHON) benches/stress_devices.py --top pa_diff_top > benches/diff_stress.devices

# every bench of the crossing plan, three at once, then one table of the figures
CROSSINGS = build/crossings
CROSSINGS_SPEC = --config extra/crossings.toml --plan extra/crossings.plan

# A changed cell in the middle of the runs would mix two circuits in one table, so the
# cells are checked against their sums from the start.
crossings: extracted
	rm -rf $(CROSSINGS)
	mkdir -p $(CROSSINGS)
	md5sum cells/*.spice > $(CROSSINGS)/cells.md5
	$(PYTHON) extra/crossings_table.py $(CROSSINGS_SPEC) runs > $(CROSSINGS)/runs.txt
	status=0; \
	xargs -P3 -L1 sh -c 'mkdir -p $(CROSSINGS)/$$1 && signoff sim extra/crossings.toml $$0 --corner $$1 -j 1 --out $(CROSSINGS)/$$1/$$0 > $(CROSSINGS)/$$1/$$0.txt 2>&1 || { echo "$$0 at $$1 failed, see $(CROSSINGS)/$$1/$$0.txt"; exit 1; }' \
		< $(CROSSINGS)/runs.txt || status=1; \
	md5sum --check --quiet $(CROSSINGS)/cells.md5 || { echo "cells/ changed during the runs"; status=1; }; \
	$(PYTHON) extra/crossings_table.py $(CROSSINGS_SPEC) table --rows signoff/pa.toml --runs $(CROSSINGS) \
		> $(CROSSINGS)/table.md || status=1; \
	cat $(CROSSINGS)/table.md; \
	exit $$status

# DIFFERENTIAL IP AT EVERY CORNER
# pout and pdc at every corner and both supplies, the rugged phases at ff_hot and ff_cold,
# the drive returned at the board and the second balun geometry (extra/diff_corners.toml),
# outside CI. The table is printed whether or not every row held.
DIFF_CORNERS = build/diff_corners

diff-corners: extracted
	rm -rf $(DIFF_CORNERS)
	status=0; \
	signoff run extra/diff_corners.toml --out $(DIFF_CORNERS) > $(DIFF_CORNERS).log 2>&1 || status=1; \
	grep -E '^(PASS|FAIL|OPEN|N/A) |^ +(fail|open) |^SIGNOFF' $(DIFF_CORNERS).log; \
	test -f $(DIFF_CORNERS)/spec/table.md || { echo "no table in $(DIFF_CORNERS)"; exit 1; }; \
	cat $(DIFF_CORNERS)/spec/table.md; \
	exit $$status

# DATASHEET
# The datasheet benches at tt on the extracted core, two at once, then the waveform plot and
# the area estimate. Every figure is printed with the run folder that made it.
DATASHEET = build/work/datasheet
DATASHEET_BENCHES = budget s11
# the model at the low codes, at the corners where signoff/pa.toml does not run them
MODEL_CORNERS = ss_hot ss_cold ff_hot ff_cold
DATASHEET_WAVES = $(DATASHEET)/budget/spec/budget/tt/waveforms.dat
CORE_UM = 1167 382

datasheet-runs: extracted
	rm -rf $(DATASHEET)
	mkdir -p $(DATASHEET)
	printf '%s\n' $(DATASHEET_BENCHES) | xargs -P2 -I{} sh -c 'signoff sim extra/datasheet.toml {} --corner tt -j 1 --out $(DATASHEET)/{} > $(DATASHEET)/{}.txt 2>&1 || { cat $(DATASHEET)/{}.txt; echo "{} failed, see $(DATASHEET)/{}.txt"; exit 255; }'
	for bench in $(DATASHEET_BENCHES); do \
		grep -q '^Not a sign-off. Configured netlists' $(DATASHEET)/$$bench.txt \
			|| { echo "$$bench did not run on the configured (extracted) netlists"; exit 1; }; \
		echo "$$bench at tt, extracted pa_core, $(DATASHEET)/$$bench/spec/$$bench/tt:"; \
		grep -E '^[a-z0-9_]+ = ' $(DATASHEET)/$$bench/spec/$$bench/tt/post.log; \
	done
	$(PYTHON) extra/datasheet_area.py cells/pa_top.spice cells/pa_outnet.spice cells/pa_midnet.spice --core-um $(CORE_UM) \
		> $(DATASHEET)/area.txt
	echo "area, from the netlists and the drawn core:"; cat $(DATASHEET)/area.txt
	$(PYTHON) doc/datasheet_plots.py waveforms $(DATASHEET_WAVES) doc/datasheet_waveforms.png \
		--caption "signoff sim extra/datasheet.toml budget at tt, 2.44 GHz, extracted pa_core ($(DATASHEET)/budget)"
	printf '%s\n' tt tt_cold tt_hot | xargs -P3 -I{} sh -c 'signoff sim extra/datasheet.toml band --corner {} -j 1 --out $(DATASHEET)/band_{} > $(DATASHEET)/band_{}.txt 2>&1 || { cat $(DATASHEET)/band_{}.txt; exit 255; }'
	printf '%s\n' $(MODEL_CORNERS) | xargs -P4 -I{} sh -c 'signoff sim extra/datasheet.toml model_codes --corner {} -j 1 --out $(DATASHEET)/model_{} > $(DATASHEET)/model_{}.txt 2>&1 || { cat $(DATASHEET)/model_{}.txt; exit 255; }'

# The model's curves against the transistor points of a whole sign-off run of signoff/pa.toml
# (make test leaves it in build/signoff/pa) and of make datasheet-runs, and both variants over
# the band from that run and make diff-corners.
SIGNOFF_RUN = build/signoff/pa
datasheet-plots:
	test -d $(SIGNOFF_RUN)/spec/model || { echo "no sign-off run in $(SIGNOFF_RUN)"; exit 1; }
	$(PYTHON) doc/datasheet_plots.py band $(SIGNOFF_RUN) doc/datasheet_band.png \
		--caption "lines: model; points: extracted core, signoff run of signoff/pa.toml ($(SIGNOFF_RUN))"
	$(PYTHON) doc/datasheet_plots.py sweeps $(SIGNOFF_RUN) $(DATASHEET) doc/datasheet_sweeps.png \
		--caption "lines: model at tt, 2.44 GHz; points: extracted core ($(SIGNOFF_RUN), $(DATASHEET))"
	$(PYTHON) doc/datasheet_plots.py modes $(SIGNOFF_RUN)/spec/values.csv $(DATASHEET) doc/datasheet_modes.png \
		--caption "lines: model at each code ($(SIGNOFF_RUN) at tt, $(DATASHEET)/model_* elsewhere); points: extracted core, level bench ($(SIGNOFF_RUN))"
	test -d $(DIFF_CORNERS)/spec/diff_pout || { echo "no run of make diff-corners in $(DIFF_CORNERS)"; exit 1; }
	$(PYTHON) doc/datasheet_plots.py variants $(SIGNOFF_RUN) $(DIFF_CORNERS) doc/datasheet_variants.png \
		--caption "extracted core: single-ended pout bench ($(SIGNOFF_RUN)), differential diff_pout ($(DIFF_CORNERS))"

clean:
	rm -rf build
