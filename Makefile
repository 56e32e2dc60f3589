# kilocoreclock build and tests
PYTHON ?= python3
SIGNOFF ?= signoff
BUILD := build

.PHONY: all test unit signoff clean

all:

unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py'

signoff: all
	$(SIGNOFF) run signoff/kilocoreclock.toml

test: unit signoff

clean:
	rm -rf $(BUILD)
