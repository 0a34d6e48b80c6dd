SIGNOFF_CONFIG := signoff/saunter_tick.toml
CORNER ?= tt_1v20_25c
PYTHON ?= python3

.PHONY: all test unit signoff loop ring lane plots clean

all: test

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(SIGNOFF_CONFIG)

loop:
	signoff sim $(SIGNOFF_CONFIG) loop --corner $(CORNER)
	$(PYTHON) doc/plots/lock.py build/signoff/saunter_tick.sim.loop/spec/loop/$(CORNER) doc/plots/lock.png

ring lane:
	signoff sim $(SIGNOFF_CONFIG) $@ --corner $(CORNER)

clean:
	rm -rf build
