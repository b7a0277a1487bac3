PYTHON ?= python3
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
CONFIG := signoff/rx.toml

.PHONY: lane test unit signoff behavioural crossed model logic reset synth flow patterns clean

# the transistor lane at the typical corner, with its eye plot
lane:
	$(PYTHON) bench/lane.py --corner typical --folder build/lane/typical
	cp build/lane/typical/eye.png build/eye_typical.png

test: unit signoff

unit:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run $(CONFIG)

# training and lock from every start code on the model, at the typical corner
model:
	$(PYTHON) bench/model.py --corner typical --folder build/model/typical

# the logic's self-checking cases around the model, and its reset test
logic:
	$(PYTHON) bench/logic.py --folder build/logic

# the lane on the behavioural stand-ins, for closing the driver before transistors
behavioural:
	$(PYTHON) bench/lane.py --behavioural --folder build/lane_behavioural

# each block's shortest bench at the locked corners and the crossed cases, one run at a time
crossed:
	$(PYTHON) bench/crossed.py

# the logic from reset with unknown and random inputs, failing on any unknown output bit
reset:
	mkdir -p build
	iverilog -g2012 -o build/reset_test.vvp -s reset_test tb/reset_test.sv rtl/*.sv
	vvp -n build/reset_test.vvp | tee build/reset_test.log
	grep -qx 'unknown_outputs = 0' build/reset_test.log

# generic synthesis of the logic, failing on an error, a logic loop or a latch
synth:
	mkdir -p build
	yosys -q -l build/synth.log -p 'read_slang rtl/*.sv; synth -top rx_digital; check -assert; select -assert-none t:*latch* t:*LATCH*; tee -o build/synth_stat.txt stat'

# the logic through the stock OpenROAD flow at slow and fast, and a picture of its layout
flow:
	rm -rf build/flow
	$(PYTHON) flow/flow.py --folder build/flow
	$(KLAYOUT_PYTHON) flow/layout_plot.py build/flow/orfs/results/asap7/rx_digital/base/6_final.gds build/layout_logic.png

# the transistor lane on the PRBS31 segment at typical, slow and fast, on trained codes, recorded with
# its misses in doc/patterns.rst (about 40 CPU minutes a corner, three corners at once)
patterns:
	$(PYTHON) bench/patterns.py --folder build/patterns

clean:
	rm -rf build
