PYTHON ?= python3

.PHONY: sim test unit stress-devices clean

# func bench at the typical corner
sim:
	signoff sim signoff/pa.toml func --corner tt

# measurement tests, then every sign-off configuration, then one closing count
test:
	PYTHON=$(PYTHON) bash tests/run_all.sh

unit:
	$(PYTHON) -m pytest -q tests

# regenerate the device list that the stress bench scans
stress-devices:
	$(PYTHON) benches/stress_devices.py > benches/stress.devices

clean:
	rm -rf build
