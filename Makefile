# Polaris-ldo

PYTHON ?= python3
CONFIG = signoff/polaris_ldo.toml

.PHONY: setup vout test unit signoff crossings lock clean

# install the Python test runner
setup:
	$(PYTHON) -m pip install --quiet pytest
	@command -v ngspice >/dev/null || { echo "ngspice not found"; exit 1; }
	@command -v signoff >/dev/null || { echo "signoff not found"; exit 1; }

# regulator at typical, printing VOUT
vout: setup
	signoff sim $(CONFIG) regulation --corner tt

# unit tests, then the whole sign-off run
test: unit signoff

unit: setup
	$(PYTHON) -m pytest -v

signoff: setup
	signoff run $(CONFIG)

# block benches at the corner crossings, outside CI
crossings: setup
	signoff run crossings/polaris_ldo_crossings.toml

# refresh the copy of the locked limits
lock:
	rsync -rl --exclude pending ../shared/lock/ .

clean:
	rm -rf build
