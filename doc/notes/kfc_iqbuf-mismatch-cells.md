# kfc_iqbuf: no mismatch draw possible for the buffer's own level

benches/mismatch.py refuses a subcircuit that holds no device of its own. kfc_iqbuf only instantiates its two chains, so `with_mismatch(netlist, ["kfc_iqbuf", "kfc_iqbuf_chain"])` stops with "no device in kfc_iqbuf" on the present block and on the offset-binary candidate. Their seed runs therefore name kfc_iqbuf_chain alone (`--cells kfc_iqbuf_chain`), which holds every device of the buffer, so every device still gets its own draw. The one-sided candidate has its decoders in kfc_iqbuf and runs with both names.
