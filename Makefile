# LAGRIM build and checks
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: setup run test pytest signoff tune-corners reverse-record clean

# install the Python packages that the measurements and tests import
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check scipy matplotlib pytest

# the main job: the whole circuit from enable at typical
run: setup
	signoff sim signoff/lagrim.toml run --corner tt

# what CI runs: unit tests, then the sign-off of every configuration
test: setup pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

# tuning at every corner, for the README's spread table
tune-corners:
	@for corner in tt ss_cold ss_hot ff_cold; do \
	  signoff sim signoff/lagrim.toml tune --corner $$corner; \
	done

# whether a full opposite rotation turns by itself, at every corner
reverse-record:
	@for corner in tt ss_cold ss_hot ff_cold; do \
	  signoff sim signoff/lagrim.toml reverse --corner $$corner; \
	done

clean:
	rm -rf build
