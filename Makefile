SIGNOFF_CONFIG := signoff/saunter_tick.toml
CORNER ?= tt_1v20_25c
PYTHON ?= python3
PACKAGES := build/packages.stamp

.PHONY: all test unit signoff loop model ring lane clean

all: test

test: unit signoff

$(PACKAGES): requirements.txt
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	mkdir -p build && touch $@

unit: $(PACKAGES)
	$(PYTHON) -m pytest -q tests

signoff: $(PACKAGES)
	signoff run $(SIGNOFF_CONFIG)

loop: $(PACKAGES)
	signoff sim $(SIGNOFF_CONFIG) loop --corner $(CORNER)
	$(PYTHON) doc/plots/lock.py build/signoff/saunter_tick.sim.loop/spec/loop/$(CORNER) doc/plots/lock.png

ring lane model: $(PACKAGES)
	signoff sim $(SIGNOFF_CONFIG) $@ --corner $(CORNER)

clean:
	rm -rf build
