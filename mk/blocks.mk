NGSPICE ?= ngspice

HOLD_BUFFER_BENCH    := benches/hold_buffer.sp
HOLD_BUFFER_NETLISTS := build/netlists/urbisk_sample_hold.spice build/netlists/urbisk_buffer.spice
HOLD_BUFFER_LOG      := build/hold_buffer.log
HOLD_BUFFER_FIGURES  := hold_error_mv hold_error_spread_mv inl_mv out_span_mv gain buffer_ua standby_na

.PHONY: hold-buffer

# ngspice exits with 0 after errors and failed measures, so the log decides.
# Match error only as a whole word, since the figure names hold_error_* contain it.
hold-buffer: $(HOLD_BUFFER_NETLISTS)
	@mkdir -p $(dir $(HOLD_BUFFER_LOG))
	OMP_NUM_THREADS=1 $(NGSPICE) -b $(HOLD_BUFFER_BENCH) >$(HOLD_BUFFER_LOG) 2>&1
	! grep -Ei '(^|[^a-z_])(errors?|failed)([^a-z_]|$$)' $(HOLD_BUFFER_LOG)
	@for figure in $(HOLD_BUFFER_FIGURES); do \
	  grep -Eq "^$$figure = [-+]?[0-9]" $(HOLD_BUFFER_LOG) || \
	    { echo "$$figure missing from $(HOLD_BUFFER_LOG)"; exit 1; }; \
	done
	@for figure in $(HOLD_BUFFER_FIGURES); do grep -E "^$$figure = " $(HOLD_BUFFER_LOG); done
