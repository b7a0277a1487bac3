PYTHON ?= python3
CONFIG := signoff/rx.toml

.PHONY: lane test unit signoff behavioural crossed clean

# the transistor lane at the typical corner, with its eye plot
lane:
	$(PYTHON) bench/lane.py --corner typical --folder build/lane/typical
	cp build/lane/typical/eye.png build/eye_typical.png

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# the lane on the behavioural stand-ins, for closing the driver before transistors
behavioural:
	$(PYTHON) bench/lane.py --behavioural --folder build/lane_behavioural

# each block's shortest bench at the locked corners and the crossed cases, one run at a time
crossed:
	$(PYTHON) bench/crossed.py

clean:
	rm -rf build
