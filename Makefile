# Catrak: the user's targets. Each runs from the project's root; results land in build/.
CORNER ?= tt
PYTHON ?= python3

.PHONY: lane model train logic wireload datasheet test plots channel blocks signoff clean

# PRBS7 through pads and channel in ngspice at CORNER (tt, ss or ff): bits compared, errors, the eye
lane:
	$(PYTHON) -m catrak.lane --corner $(CORNER)

# the channel model's loss, R over omega L and pulse check at CORNER
channel:
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) -m catrak.channel

# one block bench (bench/tb_*.sp) at CORNER, failing on any ngspice error or failed meas:
#   make blocks BENCH=tb_rx_sa CORNER=ss
blocks:
	$(PYTHON) -m catrak.blockbench $(BENCH) --corner $(CORNER)

# the committed plots (channel loss; the eye needs a lane run at tt first: make lane)
plots:
	$(PYTHON) scripts/plot_channel.py
	$(PYTHON) scripts/plot_eye.py build/lane/tt

# the project's own tests (the README's test command)
test:
	$(PYTHON) -m pytest -q tests

# the whole sign-off (many minutes; only SIGNOFF PASS is signed off)
signoff:
	signoff run signoff/catrak.toml

# targets of the specification that are not built yet: they say so and fail
model train logic wireload datasheet:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1

clean:
	rm -rf build
