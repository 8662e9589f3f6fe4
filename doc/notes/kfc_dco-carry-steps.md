# kfc_dco: coarse bank carries

In v2 the coarse bits were plain binary multiples of one capacitor. At tt the carry from code 31 to 32 moved the frequency by 16 fine codes while a normal coarse step was 12.3 codes, because the fixed wire load on the switch nodes takes a larger share of the small bits.

The first correction (v5) scaled each bit from its frequency change against code 0. The period is not quite linear in the added capacitance, so the bits measured high in frequency looked weak and were made too large. The v5 bench at tt showed a step of only 1.7 codes from 31 to 32, and the carry from 63 to 64 was negative (the frequency rose by 0.48 of a coarse step).

The bits are now scaled from the local carry steps, measured at codes 2^k-2 to 2^k+1 at fine code 16 (calib.py in /work/runs/dco). In v6 every carry at tt with wire=1 is 0.96 to 1.00 of a normal step. With wire=2 the small bits lose more than the large ones, and the carries grow to 1.05 to 1.33 steps (run v6_tt_calib_w2).

In v8 the least significant bit was made 2.4% larger, which puts the carries at tt slightly below a normal step with wire=1 and less far above it with wire=2. The largest coarse step over 3.5 to 4.5 GHz at tt is then 12.9 fine codes with wire=1 and 15.7 codes with wire=2, against 16.1 codes for v6 with wire=2 (benches/dco.py, runs bench_v8_tt_w1, bench_v8_tt_w2 and bench_v6_tt_w2).
