# Duty deck: later seeds of a run read a deck edited during it

Seeds 7 and 8 of the run at a native duty of 53% on the present blocks (`OMP_NUM_THREADS=1 make duty-dev CORNER=slow SEEDS=8 NATIVE=53`, schematic, at 22eed34) stopped with ".ic syntax error", and the script failed them. While seed 6 was running, the deck's preset had been given the latch_minus nodes of the new kfc_dcd, which the netlist of that run did not have. The script read the netlist once at its start but read the deck again for every seed, so the last two seeds mixed the two versions.

The script now reads the corner header, the deck and the block netlists once before the first seed. Seeds 1 to 6 of that run used the unchanged deck and stand. Seeds 7 and 8 were not run again at 53%, because the two cores were needed for the run on the merged blocks.

ngspice does not always stop on a preset that names a missing node. Here it stopped with the syntax error, but in a short check on the merged netlist a made-up node name in the same .ic line only gave "IC on non-existent node ... ignored", and the run went on without that preset. The script fails a seed on either line.
