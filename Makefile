PYTHON ?= python3

.PHONY: sim test unit layout stress-devices clean

# func bench at the typical corner
sim:
	signoff sim signoff/pa.toml func --corner tt

MAGICRC = $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# pa_core drawn from the kit's device generators into build/layout
layout:
	rm -rf build/layout
	mkdir -p build/layout
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/pa_core.tcl < /dev/null > magic.log 2>&1 \
		|| { tail -n 20 magic.log; exit 1; }
	test -f build/layout/pa_core.mag

# measurement tests, then every sign-off configuration, then one closing count
test: layout
	PYTHON=$(PYTHON) bash tests/run_all.sh

unit:
	$(PYTHON) -m pytest -q tests

# regenerate the device list that the stress bench scans
stress-devices:
	$(PYTHON) benches/stress_devices.py > benches/stress.devices

clean:
	rm -rf build
