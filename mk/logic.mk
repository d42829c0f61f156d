# logic bench and reset test in Icarus, by hand from the root: make logic

.PHONY: logic

# the script exits with zero on any figure, so the summary decides
logic:
	@mkdir -p build/logic
	tb/run_logic.sh >build/logic/summary.log || { cat build/logic/summary.log; exit 1; }
	@cat build/logic/summary.log
	grep -qx 'failures = 0' build/logic/summary.log
	grep -qx 'unknown_outputs = 0' build/logic/summary.log
