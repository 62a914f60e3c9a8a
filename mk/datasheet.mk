# DATASHEET
# Neither target runs in CI. CI_RUN is the build folder of a sign-off run (build/signoff/NAME/ inside),
# by default this checkout's own, and CI_REVISION the commit that it ran.
CI_RUN ?= build
CI_REVISION ?= $(shell git -C $(CI_RUN)/.. rev-parse --short=7 HEAD)
DATASHEET_CORNERS := tt,ss_cold,ff_hot
DATASHEET_JOBS ?= 2
DATASHEET_NOISE := $(CI_RUN)/signoff/baylof/spec/noise/tt/density.txt

.PHONY: datasheet datasheet-curves datasheet-sweeps

datasheet:
	$(PYTHON) doc/electrical_table.py "$(CI_RUN)" "$(CI_REVISION)" doc/electrical_table.rst

# CURVES
# The sweeps run from this checkout, and their revision is recorded beside them. The noise density
# comes from the sign-off run where it holds one, else from one noise run at tt.
datasheet-sweeps: all
	rm -rf build/datasheet
	mkdir -p build/datasheet
	git describe --always --dirty --abbrev=7 > build/datasheet/revision
	signoff sim datasheet/curves.toml iv --corner $(DATASHEET_CORNERS) -j $(DATASHEET_JOBS) \
	  --out build/datasheet/iv > build/datasheet/iv.log 2>&1 || { cat build/datasheet/iv.log; exit 1; }
	signoff sim datasheet/curves.toml code_sweep --corner $(DATASHEET_CORNERS) --at code=$(shell seq -s, 0 15) \
	  -j $(DATASHEET_JOBS) --out build/datasheet/code_sweep > build/datasheet/code_sweep.log 2>&1 \
	  || { cat build/datasheet/code_sweep.log; exit 1; }
	signoff sim datasheet/curves.toml powerup --corner tt \
	  --out build/datasheet/powerup > build/datasheet/powerup.log 2>&1 || { cat build/datasheet/powerup.log; exit 1; }
	if [ ! -f $(DATASHEET_NOISE) ]; then \
	  signoff sim signoff/baylof.toml noise --corner tt \
	    --out build/datasheet/noise > build/datasheet/noise.log 2>&1 || { cat build/datasheet/noise.log; exit 1; }; \
	fi

datasheet-curves: datasheet-sweeps
	$(PYTHON) doc/curves.py --ci-run "$(CI_RUN)" --ci-revision "$(CI_REVISION)" --sweeps build/datasheet --output doc
