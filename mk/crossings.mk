# corner crossings, run outside CI and recorded in doc/crossings.md

CROSSING_CONFIG := build/crossings.toml
CROSSING_DIR := build/crossings
CROSSING_BENCHES := startup ldo_loop transfer ramp
CROSSINGS := ss_high_supply ff_low_supply ff_rc_high ff_rc_high_1v89 ss_rc_low ss_rc_low_1v89

.PHONY: crossings $(addprefix crossing_,$(CROSSINGS))

$(CROSSING_CONFIG): mk/crossing_corners.toml signoff/clotiq.toml
	@mkdir -p $(@D)
	{ echo '# written by mk/crossings.mk'; echo 'include = "signoff/clotiq.toml"'; echo; cat $<; } > $@
	$(SIGNOFF) validate $@

# Every bench of a crossing runs even after a miss, and the target fails at the
# end. Only the decks that use dvdd take it, since signoff refuses a parameter
# that a deck never reads. Arguments: crossing, configuration, corner, supply
# (empty for the corner's own).
define run_crossing
	status=0; \
	for bench in $(CROSSING_BENCHES); do \
		supply=""; \
		if [ -n "$(4)" ]; then \
			supply="--at vdd=$(4)"; \
			case $$bench in transfer|ramp) supply="$$supply --at dvdd=$(4)";; esac; \
		fi; \
		echo "crossing $(1): $$bench"; \
		$(SIGNOFF) sim $(2) $$bench --corner $(3) $$supply -j 2 \
			--out $(CROSSING_DIR)/$(1)/$$bench || status=1; \
	done; \
	exit $$status
endef

crossing_ss_high_supply: build
	$(call run_crossing,ss_high_supply,signoff/clotiq.toml,ss_cold,1.89)

crossing_ff_low_supply: build
	$(call run_crossing,ff_low_supply,signoff/clotiq.toml,ff_hot,1.71)

crossing_ff_rc_high: build $(CROSSING_CONFIG)
	$(call run_crossing,ff_rc_high,$(CROSSING_CONFIG),ff_low_supply_rc_high,)

crossing_ff_rc_high_1v89: build $(CROSSING_CONFIG)
	$(call run_crossing,ff_rc_high_1v89,$(CROSSING_CONFIG),ff_high_supply_rc_high,)

crossing_ss_rc_low: build $(CROSSING_CONFIG)
	$(call run_crossing,ss_rc_low,$(CROSSING_CONFIG),ss_cold_rc_low,)

crossing_ss_rc_low_1v89: build $(CROSSING_CONFIG)
	$(call run_crossing,ss_rc_low_1v89,$(CROSSING_CONFIG),ss_high_supply_rc_low,)

# one crossing at a time, so that at most two simulations run at once
crossings: build $(CROSSING_CONFIG)
	status=0; \
	for crossing in $(CROSSINGS); do \
		$(MAKE) --no-print-directory crossing_$$crossing || status=1; \
	done; \
	exit $$status
