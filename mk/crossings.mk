# CORNER CROSSINGS
# Each block's shortest bench once at every crossing of crossings/corners.toml, outside CI.
# A run that fails is recorded as failed, so the loop goes on past it.
CROSSINGS := $(shell sed -n 's/^name = "\(.*\)"/\1/p' crossings/corners.toml)
CROSSING_JOBS ?= 4

define crossing_runs
	rm -rf build/crossings/$(1)
	mkdir -p build/crossings/$(1)
	for corner in $(CROSSINGS); do \
	  signoff sim crossings/$(1).toml $(2) --corner $$corner -j $(CROSSING_JOBS) \
	    --out build/crossings/$(1)/$$corner > build/crossings/$(1)/$$corner.log 2>&1; \
	  echo "exit $$?" >> build/crossings/$(1)/$$corner.log; \
	done
endef

.PHONY: crossings crossings-baylof crossings-bias_filter

crossings: crossings-baylof crossings-bias_filter
	$(PYTHON) crossings/record.py build/crossings doc/crossings.csv

crossings-baylof: all
	$(call crossing_runs,baylof,trim stability bias_ok)

crossings-bias_filter: all
	$(call crossing_runs,bias_filter,filter)

# BIAS_OK AT EVERY TRIM CODE
# The sign-off row holds codes 0, 8 and 15 and the slowest code that this sweep finds, outside CI.
.PHONY: bias-ok-codes

bias-ok-codes: all
	mkdir -p build
	signoff sim signoff/baylof.toml bias_ok --corner tt,ss_cold,ff_hot --at code=$(shell seq -s, 0 15) \
	  -j $(CROSSING_JOBS) --out build/bias_ok_codes > build/bias_ok_codes.log 2>&1; \
	  status=$$?; cat build/bias_ok_codes.log; exit $$status
