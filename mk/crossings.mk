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
