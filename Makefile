# frost-balun
CONFIG := signoff/frost-balun.toml
BENCHES := operating sparam noise tran kick startup biasstart mismatch iip3 resnoise
CROSSING_BENCHES := operating sparam noise tran kick startup biasstart
PYTHON ?= python3

.PHONY: typ corners crossings test

# whole LNA at 1.8 V, 27 C
typ:
	signoff sim $(CONFIG) sparam --corner tt --samples 0
	signoff sim $(CONFIG) noise --corner tt --samples 0
	$(PYTHON) -m frost_balun.typ

# every bench at the five corners, with the fixed-seed samples of the sampled rows
corners:
	for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench || exit 1; done

# each block's shortest bench at the corner crossings, outside CI
crossings:
	signoff sim bench/crossings.toml $(CROSSING_BENCHES) --samples 0

test:
	$(PYTHON) -m pytest -q tests
