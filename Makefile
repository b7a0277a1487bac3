PYTHON ?= python3
CONFIG := signoff/rx.toml

.PHONY: lane test unit signoff behavioural clean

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

clean:
	rm -rf build
