CONFIG := signoff/porlune.toml
CORNER ?= tt
PYTHON ?= python3

.PHONY: all check test signoff modulator bench crossings clean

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

# CROSSINGS OF THE RANGES, ONCE OUTSIDE CI
CROSSING_BENCHES := bias phases ota comparator sampling feedthrough
CROSSING_CORNERS := ff_hot_low ss_cold_high ss_cold_bcs ff_hot_wcs
crossings: all
	mkdir -p build/crossings
	for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
		signoff sim mk/crossings.toml $$bench --corner $$corner --samples 0 \
			--out build/crossings/$$bench.$$corner > build/crossings/$$bench.$$corner.log 2>&1; \
		tail -n 3 build/crossings/$$bench.$$corner.log; \
	done; done

clean:
	rm -rf build
