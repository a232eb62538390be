CORNER ?= tt
CONFIG := signoff/dq_slice.toml

.PHONY: lane test signoff wireload eye logic datasheet

lane:
	signoff sim $(CONFIG) lane --corner $(CORNER)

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
