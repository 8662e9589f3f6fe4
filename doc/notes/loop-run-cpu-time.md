# Loop bench: no CPU time for a single run

The loop bench must print the CPU time of its transistor run on its own (loop.transistor_cpu_s), but the first version of the two runs printed none. The CPU time of all children, taken before and after a run, also counted the threshold sweep and the settling run, which overlap with it in a second thread. The `rusage cputime` line added to the deck printed nothing, because ngspice 45 has no resource of that name, and `rusage time` gives only the analysis time.

Fix: the bench starts each timed ngspice run itself and reaps it with os.wait4, which returns the resources of that one process (loop.run_timed). It applies the same log checks as benches/spice.py. loop.cpu_s stays the total of every child of the bench.
