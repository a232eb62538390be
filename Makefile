CORNER ?= tt
CONFIG := signoff/dq_slice.toml

.PHONY: lane blocks test signoff wireload eye logic datasheet

lane:
	signoff sim $(CONFIG) lane --corner $(CORNER)

BLOCK_BENCHES := strongarm ladder term_zeros driver tx_mux4to1 clock_path trim_sweep slicer_cal rx_dfe ladder_settle device_sweep

blocks:
	for bench in $(BLOCK_BENCHES); do signoff sim $(CONFIG) $$bench --corner $(CORNER) || exit 1; done

test:
	python3 -m pytest -q tests

signoff:
	signoff run $(CONFIG)

wireload:
	signoff run $(CONFIG) -D wire=2x

eye:
	@echo "make eye: the statistical eye model is not built yet (signoff/pending: dq_slice:spec:eye_height, model)" >&2; exit 1

logic:
	@echo "make logic: the logic and its cocotb bench are not built yet (signoff/pending: dq_slice:spec:logic_bench, logic)" >&2; exit 1

datasheet:
	@echo "make datasheet: the datasheet generator is not built yet (signoff/pending: datasheet)" >&2; exit 1
