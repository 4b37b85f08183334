PDK_ROOT ?= /opt/pdk
CMP_KIT     := $(PDK_ROOT)/sky130A/libs.tech/combined
CMP_BENCHES := comparator_kick ladder_taps
CMP_CORNERS := tt ss_cold ff_hot
CMP_BLOCKS  := spice/comparator.spice spice/ladder.spice spice/sense_rc.spice

# process, temp, vdd, passive parameter set, passive legacy set
cmp_corner_tt      := tt 27 1.8 nom typical
cmp_corner_ss_cold := ss 0 1.62 high high
cmp_corner_ff_hot  := ff 70 1.98 low low

.PHONY: comparator-records

comparator-records: $(foreach bench,$(CMP_BENCHES),$(foreach corner,$(CMP_CORNERS),build/records/$(bench)_$(corner).txt))

# RECORD RULE
# The kit header is cut from the corner's section of the combined library, with the passive
# corner swapped in the same way as the sign-off command does it.
define cmp_record
build/records/$(1)_$(2).txt: benches/$(1).sp $(CMP_BLOCKS) mk/comparator.mk
	mkdir -p build/records/run/$(1)_$(2)
	printf 'set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nsetcs sourcepath = ( $$$$sourcepath %s )\n' '$(CURDIR)' \
	  > build/records/run/$(1)_$(2)/.spiceinit
	set -- $(cmp_corner_$(2)); [ $$$$# -eq 5 ] || exit 1; \
	  { head -n 1 benches/$(1).sp; \
	    sed -n "/^\.lib $$$$1$$$$/,/^\.endl/p" $(CMP_KIT)/sky130.lib.spice | sed -e '1d' -e '$$$$d' \
	      -e "s|^\.include |.include $(CMP_KIT)/|" -e "s/res_nom/res_$$$$4/" -e "s/cap_nom/cap_$$$$4/" \
	      -e "s/res_typical__cap_typical/res_$$$$5__cap_$$$$5/"; \
	    echo ".temp $$$$2"; echo ".param vdd=$$$$3"; \
	    tail -n +2 benches/$(1).sp; } > build/records/run/$(1)_$(2)/deck.sp
	cd build/records/run/$(1)_$(2) && ngspice -b deck.sp > log.txt 2>&1; status=$$$$?; \
	  grep -E '^[a-z][a-z0-9_]* = [-+0-9.]' log.txt > ../../$(1)_$(2).txt; \
	  cat ../../$(1)_$(2).txt; \
	  if [ $$$$status -ne 0 ] || grep -qiE '^error|error:|fatal|timestep too small|aborted' log.txt \
	     || [ ! -s ../../$(1)_$(2).txt ]; then rm -f ../../$(1)_$(2).txt; exit 1; fi
endef

$(foreach bench,$(CMP_BENCHES),$(foreach corner,$(CMP_CORNERS),$(eval $(call cmp_record,$(bench),$(corner)))))
