CONFIG := signoff/porlune.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: all check test signoff modulator bench clean

all: sequencer-views

include mk/sequencer.mk

test:
	$(PYTHON) -m unittest discover -s tests

signoff: all
	signoff run $(CONFIG)

check: test signoff

# MAIN JOB
modulator: all
	signoff sim $(CONFIG) modulator --corner $(CORNER)

# ONE BENCH AT ONE CORNER (make bench BENCH=ota CORNER=ss_cold)
bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

clean:
	rm -rf build
