# Block models: every fit key read as missing

The first build of kfc_dco_model, kfc_div8_model and kfc_tdc_model stopped at time 0 with "has no key dco_t0_ps" on a fit file that held the key (kfc_twin_tb, Verilator 5.046, tests/cases/fit_tt.txt).

Each line was read with `$sscanf(line, "%s %g %s", name, value, rest)`, so that a third word could be caught as a garbled line. Verilator returns -1 from `$sscanf` when the input ends before the format does, instead of the count of items matched, so every valid two-word line was skipped as a comment. A probe also showed that `%f` accepts "12x" as 12.

The reader now splits each line into words itself, skips a line whose first word starts with `#`, and requires exactly two words, the second made only of digits, signs, points and exponents, before it converts the number. A comment that began with the word Verilator was taken as a tool pragma and failed the build, and was reworded.
