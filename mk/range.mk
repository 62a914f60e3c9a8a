# OUTPUT RANGE RECORDS
# A range trim bench run at each corner leaves the header and cell netlist, and the corner's
# records run in its folder. HOME points at the run's spice folder so that ngspice finds the kit's
# compact models. Run with make -j3 to take the corners side by side.
RANGE_RECORDS_DIR := build/range_records
RANGE_CORNERS := tt:27 ss_cold:-20 ff_hot:105
RANGE_CORNER_FILES := $(foreach entry,$(RANGE_CORNERS),$(RANGE_RECORDS_DIR)/$(firstword $(subst :, ,$(entry))).csv)

.PHONY: range-records

range-records: $(RANGE_CORNER_FILES)
	$(PYTHON) benches/range_records.py --merge doc/range_records.csv $(RANGE_CORNER_FILES)
	cat doc/range_records.csv

$(RANGE_RECORDS_DIR)/%.csv: layout
	$(eval temp := $(lastword $(subst :, ,$(filter $*:%,$(RANGE_CORNERS)))))
	signoff sim signoff/baylof.toml range_trim --corner $* --at vout=0.4 --out $(RANGE_RECORDS_DIR)/$*
	HOME=$(abspath $(RANGE_RECORDS_DIR)/$*/spice) $(PYTHON) benches/range_records.py \
		$(RANGE_RECORDS_DIR)/$*/spec/range_trim/$*_vout_0.4 $@.tmp $* $(temp) \
		> $(RANGE_RECORDS_DIR)/$*.txt || { cat $(RANGE_RECORDS_DIR)/$*.txt; exit 1; }
	mv $@.tmp $@
