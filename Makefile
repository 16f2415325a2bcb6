# Catrak: the user's targets. Each runs from the project's root; results land in build/.
CORNER ?= tt
PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)

.PHONY: lane model train logic layout-plot wireload wireload-plot datasheet test plots channel blocks dline sampler_mc framing signoff clean
# ngspice runs at once in a bench (default: the bench's own, the cores this machine gives it)
JOBS ?=
JOBS_FLAG = $(if $(JOBS),--jobs $(JOBS))

# PRBS7 through pads and channel in ngspice at CORNER (tt, ss or ff): bits compared, errors, the eye.
# The sign-off command runs the lane bench at that corner and judges each of its rows (met or not);
# while it runs, the bench's progress lines (stage, corner, elapsed) are shown from its run folder.
# --at wirescale=1 holds every row, the doubled-wire ones too, to the corner's own wire loads, so
# that one lane runs (make wireload runs both wire scales). `python3 -m catrak.lane --corner X` runs
# the same pipeline without signoff (build/lane/X).
LANE_RUN = build/signoff/catrak.sim.lane/spec/lane/$(CORNER)_wirescale_1.0
lane:
	@mkdir -p build; rm -f $(LANE_RUN)/progress.txt; \
	signoff sim signoff/catrak.toml lane --corner $(CORNER) --at wirescale=1 \
	  > build/lane-$(CORNER).log 2>&1 & pid=$$!; \
	tail -n +1 -F --pid=$$pid $(LANE_RUN)/progress.txt 2>/dev/null & \
	wait $$pid; st=$$?; sleep 1; cat build/lane-$(CORNER).log; exit $$st

# the channel model's loss, R over omega L and pulse check at CORNER
channel:
	SIGNOFF_CORNER=$(CORNER) $(PYTHON) -m catrak.channel

# one block bench (bench/tb_*.sp) at CORNER, failing on any ngspice error or failed meas:
#   make blocks BENCH=tb_rx_sa CORNER=ss
blocks:
	$(PYTHON) -m catrak.blockbench $(BENCH) --corner $(CORNER)

# the committed plots (channel loss; the eye needs a lane run at tt first: python3 -m catrak.lane)
plots:
	$(PYTHON) scripts/plot_channel.py
	$(PYTHON) scripts/plot_eye.py build/lane/tt

# the project's own tests (the README's test command)
test:
	$(PYTHON) -m pytest -q tests

# the whole sign-off (many minutes; only SIGNOFF PASS is signed off)
signoff:
	signoff run signoff/catrak.toml

# the model at tt, ss and ff: each corner's blocks measured (catrak.characterise), then the
# peak-distortion eye, the voltage and timing budgets, the BER estimate and the supply-ramp
# tracking; FIT=path runs the model alone on one fit
model:
ifdef FIT
	$(PYTHON) -m catrak.model_bench --fit $(FIT)
else
	st=0; for c in tt ss ff; do $(PYTHON) -m catrak.model_bench --corner $$c $(JOBS_FLAG) || st=1; done; exit $$st
endif

# the SystemVerilog training sequencer (Icarus, cocotb) against the model of CORNER's blocks:
# trained codes, each step's result and the training time; and the training trace plot
train:
	$(PYTHON) -m catrak.characterise --corner $(CORNER) --out build/char/$(CORNER) $(JOBS_FLAG)
	$(PYTHON) -m catrak.train --fit build/char/$(CORNER)/fit.json --out build/train/$(CORNER) --corner $(CORNER)
	$(PYTHON) scripts/plot_training.py build/train/$(CORNER)

# the logic's cocotb benches around the model and the Icarus reset test (the logic bench), then
# the kit's stock OpenROAD flow on catrak_top (the flow bench's command on eight threads, where
# sign-off gives it four beside the lanes: alone, eight route the same design in 2,079 s against
# 3,227 s on four, notes/flow-time-logic-size.md; its run folder build/flow): both print their
# figures, and the target fails if either fails
logic:
	@st=0; \
	echo "== logic bench: python3 -m catrak.logicbench"; \
	$(PYTHON) -m catrak.logicbench --out build/logic || st=1; \
	echo "== flow bench: python3 -m catrak.flow"; \
	$(PYTHON) -m catrak.flow --jobs 8 --out build/flow || st=1; \
	exit $$st

# the picture of the routed logic from the flow's run folder (after make logic or the flow bench)
layout-plot:
	$(PYTHON_EXE) scripts/plot_layout.py --run build/flow --out docs/logic_layout.png

# the delay line's sweep over all 128 codes, and the sampler's mismatch run, at CORNER
dline:
	$(PYTHON) -m catrak.dline --corner $(CORNER)
sampler_mc:
	$(PYTHON) -m catrak.sampler_mc --corner $(CORNER)
# the RX framing's start-state bench: both rx_dmx4 and rx_rstsync, four start states, reset
framing:
	$(PYTHON) -m catrak.framing --corner $(CORNER)

# every estimated wire load doubled (wirescale = 2) against wirescale = 1 at CORNER (default ss):
# the lane, model, sampler_mc and dline benches by signoff sim at both wire scales, then one table
# of their margins (build/wireload/CORNER.md and .json). A bench that failed at one wire scale is
# shown as failed and fails the target; WIRELOAD_FLAGS=--allow-failed prints it only.
ifeq ($(origin CORNER),file)
wireload: CORNER = ss
endif
WIRELOAD_FLAGS ?=
wireload:
	for b in lane model sampler_mc dline; do \
	  signoff sim signoff/catrak.toml $$b --corner $(CORNER) --at wirescale=1,2 || \
	    echo "make wireload: signoff sim $$b exited non-zero (a row unmet or a run failed; see above)"; \
	done
	$(PYTHON) -m catrak.wireload --corner $(CORNER) $(WIRELOAD_FLAGS)

# the margins at both wire scales over tt, ss and ff (after make wireload at each corner)
wireload-plot:
	$(PYTHON) scripts/plot_margins.py build/wireload/tt.json build/wireload/ss.json \
	  build/wireload/ff.json --out docs/margins_wirescale.png

# the datasheet from a sign-off run's own files (its spec/values.csv, spec/table.md and the
# benches' printed figures): RUN is the run's folder, DATASHEET the file written; RUN_COMMIT names
# the run's commit, which the run does not record. Fails, writing nothing, when the run's tables
# are missing or garbled.
RUN ?= build/signoff/catrak
DATASHEET ?= docs/datasheet.md
RUN_COMMIT ?=
datasheet:
	$(PYTHON) -m catrak.datasheet $(RUN) --out $(DATASHEET) $(if $(RUN_COMMIT),--commit $(RUN_COMMIT)) \
	  --command "make datasheet RUN=$(RUN)$(if $(RUN_COMMIT), RUN_COMMIT=$(RUN_COMMIT))$(if $(filter-out docs/datasheet.md,$(DATASHEET)), DATASHEET=$(DATASHEET))"

clean:
	rm -rf build
