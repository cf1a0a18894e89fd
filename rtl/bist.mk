# Self-test controller: its benches and its flow, each in a build folder of its own

.PHONY: bist bist-reset bist-flow

bist:
	tclsh bench/bist.tcl build/bist

bist-reset:
	tclsh bench/bist_reset.tcl build/bist_reset

bist-flow:
	tclsh flow/bist_flow.tcl build/bist_flow
