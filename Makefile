PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: sim test unit signoff stress-devices clean

# func bench at the typical corner
sim:
	signoff sim signoff/pa.toml func --corner tt

# measurement tests, then every sign-off configuration, then one closing count
test:
	PYTHON=$(PYTHON) bash tests/run_all.sh

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# regenerate the device list that the stress bench scans
stress-devices:
	$(PYTHON) benches/stress_devices.py > benches/stress.devices

clean:
	rm -rf build
