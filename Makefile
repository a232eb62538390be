CORNER ?= tt
SEED ?= 1
CONFIG := signoff/dq_slice.toml

.PHONY: lane blocks test signoff wireload eye logic rtl flow datasheet

lane:
	HANDRAIL_SEED=$(SEED) signoff sim $(CONFIG) lane --corner $(CORNER)

BLOCK_BENCHES := strongarm ladder term_zeros driver tx_mux4to1 clock_path trim_sweep slicer_cal slicer_offset divider rx_dfe ladder_settle device_sweep tx_window pair_map

blocks:
	for bench in $(BLOCK_BENCHES); do signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; done

test:
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG)

RUN ?= build/signoff/dq_slice
WIRE2X_RUN := build/signoff/dq_slice.wire2x

# every row again with the wire load doubled, without the planted faults, which judge no margin; a failed row
# makes signoff exit 1 and goes into the table, so only a higher exit stops the target
wireload:
	status=0; signoff run $(CONFIG) -D wire=2x --only spec --out $(WIRE2X_RUN) || status=$$?; [ $$status -le 1 ] || exit $$status
	python3 -m handrail.wireload $(RUN) $(WIRE2X_RUN) doc/wireload.md --config $(CONFIG)

MODEL_RUN = build/signoff/dq_slice.sim.model/spec/model/$(CORNER)

eye:
	signoff sim $(CONFIG) model --corner $(CORNER)
	python3 -m handrail.plots $(MODEL_RUN) doc --corner $(CORNER) \
		--label "make eye CORNER=$(CORNER), model bench, commit of $$(git log -1 --format=%cs)"

RTL := $(sort $(wildcard logic/rtl/*.sv))
LOGIC_OUT := build/logic

rtl:
	verilator --lint-only -Wall --top-module dq_logic -GWIDTH=16 $(RTL)
	verilator --lint-only -Wall --top-module dq_logic -GWIDTH=8 $(RTL)
	mkdir -p build
	TMPDIR=/tmp yosys -q -l build/synth.log -s logic/synth.ys

logic:
	python3 logic/tb/run.py
	python3 logic/tb/reset_test.py
	python3 logic/tb/plot_training.py $(LOGIC_OUT)/width16/training_trace.csv doc/training_trace.png

FLOW_OUT := build/flow

flow:
	sh logic/flow/run.sh $(FLOW_OUT)
	python3 -m handrail.flow_report $(FLOW_OUT)
	$${PYTHON_EXE:-python3} logic/flow/draw_layout.py $(FLOW_OUT) doc/logic_layout.png

datasheet:
	python3 -m handrail.datasheet $(RUN) doc/datasheet.md --config $(CONFIG)
