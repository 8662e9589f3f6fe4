# kfc_core: watchdog flags with two asynchronous controls

The first kfc_top held the stopped-reference flags in two flip-flops with an asynchronous reset from the reference-domain reset and an asynchronous set from the watchdog alarm. Verilator and Icarus accepted them, and the reset test read no unknown output. Yosys stopped at elaboration with "multiple asynchronous loads unsupported" at that process (`read_slang rtl/*.sv --top kfc_top; synth -top kfc_top`).

The two flip-flops now keep only the alarm as an asynchronous set, so the flags still rise while REF is stopped. Their reset is synchronous, which is enough because the reference domain is held in reset for at least two REF edges, and their output is gated by the reference-domain reset so that it is known before the first edge. Yosys then synthesised kfc_top with no latch and no problem reported by `check`, and the reset test read 0 unknown outputs.
