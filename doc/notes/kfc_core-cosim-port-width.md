# kfc_core: a 39-bit output vector gives no d_cosim events

The first co-simulation wrapper had one output vector, dout[38:0], holding coarse in bits 6 to 0 and fine in bits 38 to 7. Built with `ngspice vlnggen` (ngspice 45, Verilator 5.046) and driven by a pulse on one input, it produced no output events at all in a digital-only ngspice deck, while the same test with a 32-bit output vector followed the input correctly (probe decks in /work/runs/rtl/probe).

The cause is in the shim that vlnggen compiles into every library (verilator_shim.cpp as installed with ngspice). It tests each output bit with `1 << i` on an int, so bits 32 and above of a 64-bit Verilator port are undefined, and the compiled loop emitted nothing.

The wrapper now has two output vectors, coarse[6:0] and fine[31:0]. Verilator declares them by width, the 7-bit one first, so the d_cosim output list is c6 to c0 followed by f31 to f0 in one bracket. The proof deck (/work/runs/rtl/cosim/kfc_cosim_proof.cir) shows coarse 0x40 and a fine thermometer of 16 on the dac bridges.

Two further points were found in the same runs. The shim maps the first node of a port list to the most significant bit, so lists are written from the MSB down. vlnggen names the library after the first argument ending in ".v", so a build from .sv files writes a hidden file named ".so", which must be renamed.
