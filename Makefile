PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all test signoff clean

all: rtl cells layout

include mk/logic.mk
include mk/layout.mk
include mk/crossings.mk
include mk/model.mk
include mk/datasheet.mk
include mk/range.mk

test: all
	$(PYTHON) -m pytest -q tests

signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

clean:
	rm -rf build
