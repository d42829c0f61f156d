NGSPICE ?= ngspice

# Run a block bench, with its log under build. ngspice exits with 0 after
# errors and failed measures, so the log decides. Match error only as a
# whole word, since the figure names hold_error_* contain it.
# $(1) bench, $(2) log, $(3) figures that the bench must print
define run-block-bench
	@mkdir -p $(dir $(2))
	OMP_NUM_THREADS=1 $(NGSPICE) -b $(1) >$(2) 2>&1
	! grep -Ei '(^|[^a-z_])(errors?|failed)([^a-z_]|$$)' $(2)
	@for figure in $(3); do \
	  grep -Eq "^$$figure = [-+]?[0-9]" $(2) || \
	    { echo "$$figure missing from $(2)"; exit 1; }; \
	done
	@for figure in $(3); do grep -E "^$$figure = " $(2); done
endef

.PHONY: hold-buffer bias-filter

hold-buffer: build/netlists/urbisk_sample_hold.spice build/netlists/urbisk_buffer.spice
	$(call run-block-bench,benches/hold_buffer.sp,build/hold_buffer.log,hold_error_mv hold_error_spread_mv inl_mv out_span_mv gain buffer_ua standby_na)

bias-filter: build/netlists/urbisk_bias.spice
	$(call run-block-bench,benches/bias_filter.sp,build/bias_filter.log,resistor_noise_nv line_noise_uv)
