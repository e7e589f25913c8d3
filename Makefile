# frost-balun
CONFIG := signoff/frost-balun.toml
BENCHES := operating sparam noise tran kick startup biasstart iip3 resnoise
CROSSING_BENCHES := operating sparam noise tran startup biasstart
PYTHON ?= python3

.PHONY: typ corners crossings test

# whole LNA at 1.8 V, 27 C
typ:
	signoff sim $(CONFIG) sparam --corner tt
	signoff sim $(CONFIG) noise --corner tt
	$(PYTHON) -m frost_balun.typ

# every bench at the five corners, then the fixed-seed mismatch run at tt
corners:
	for bench in $(BENCHES); do signoff sim $(CONFIG) $$bench || exit 1; done
	signoff sim $(CONFIG) mismatch --corner tt --samples 100

# each block's shortest bench at the corner crossings, outside CI
crossings:
	signoff sim bench/crossings.toml $(CROSSING_BENCHES)

test:
	$(PYTHON) -m pytest -q tests
