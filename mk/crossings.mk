# CORNER CROSSINGS
# Each block's shortest bench once at every crossing of crossings/corners.toml, and the spur bench
# at every crossing, outside CI. Each configuration and crossing is a target of its own, so
# make -j takes the crossings side by side. A run that fails is recorded as failed, so the runs go
# on past it.
CROSSINGS := $(shell sed -n 's/^name = "\(.*\)"/\1/p' crossings/corners.toml)
CROSSING_JOBS ?= 4
CROSSING_BENCHES_baylof := trim stability bias_ok spur
CROSSING_BENCHES_bias_filter := filter
CROSSING_LOGS := $(foreach config,baylof bias_filter,$(CROSSINGS:%=build/crossings/$(config)/%.log))

.PHONY: crossings crossing-runs

crossings: all
	rm -rf build/crossings
	$(MAKE) crossing-runs
	$(PYTHON) crossings/record.py build/crossings doc/crossings.csv

crossing-runs: $(CROSSING_LOGS)

build/crossings/%.log:
	mkdir -p $(@D)
	signoff sim crossings/$(firstword $(subst /, ,$*)).toml \
	  $(CROSSING_BENCHES_$(firstword $(subst /, ,$*))) --corner $(notdir $*) -j $(CROSSING_JOBS) \
	  --out build/crossings/$* > $@ 2>&1; echo "exit $$?" >> $@

# BIAS_OK AT EVERY TRIM CODE
# The sign-off row holds codes 0, 8 and 15 and the slowest code that this sweep finds, outside CI.
.PHONY: bias-ok-codes

bias-ok-codes: all
	mkdir -p build
	signoff sim signoff/baylof.toml bias_ok --corner tt,ss_cold,ff_hot --at code=$(shell seq -s, 0 15) \
	  -j $(CROSSING_JOBS) --out build/bias_ok_codes > build/bias_ok_codes.log 2>&1; \
	  status=$$?; cat build/bias_ok_codes.log; exit $$status
