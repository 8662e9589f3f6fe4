# kfc_dco: dithered fine step off the sign-off bench

The fine step of kfc_dco under a dithered fine code is measured by `make dco-dither CORNER=tt|slow|fast` (WIRE=2 doubles the wire loads), which runs `benches/dco.py dither` on the corner's hand-run header in benches/corners and on analog/kfc_dco.sp. It times the coarse search at fine code 16, takes the coarse code nearest 4 GHz, and runs benches/dco_dither.sp there at a 2 ps step: fine codes 12 and 20 held, then each moved by one code either way at every 2 ns update as the MASH at 500 MHz can. It prints kfine_static_mhz and kfine_dither_mhz, the steps a code from the static and the dithered segments, and writes dither.txt in build/dco-dither-CORNER-wireWIRE. A failed simulation or measurement stops the target with a non-zero exit.

The run feeds no row, so it left the DCO bench, where it took 16% of the CPU time. The DCO bench no longer prints kfine_static_mhz or kfine_dither_mhz, and these figures come from this target only.

## 1. Results

Every run of the target is listed in the following table, failures included (schematic).

| command | commit | corner | wire | coarse | kfine_static_mhz | kfine_dither_mhz | CPU s | result |
|---------|--------|--------|------|--------|------------------|------------------|-------|--------|
| `make dco-dither CORNER=slow` | d8f9ced | slow | 1 | 9 | 6.946 | 6.965 | 378 | passed |

The dithered step lies 0.3% above the static one, as in the DCO bench of the CI run at f9c3455 (6.95 and 6.97 MHz at slow), so the bank tunes at its static step under dither. The tt and fast corners and wire 2 were not run with the target.
