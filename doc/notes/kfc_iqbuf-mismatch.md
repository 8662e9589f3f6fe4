# kfc_iqbuf: slow skew node made the I/Q spacing sensitive to mismatch

The second version (480 kOhm unit legs, 8 kOhm base, 6-fin skew devices) had a linear trim, but its skew node never settled within half a period. At the slow corner and 4.5 GHz it swung between 0.05 V and 0.59 V with 66 ps to 77 ps from 20% to 80%. With a delvtrand of sigma 15 mV on every device of the buffer, benches/iqbuf_dev.sp at the slow corner gave spacing errors of 1.5 ps to 3.9 ps over seeds 1 to 4 at 3.5 and 4.5 GHz, against 3 ps. A single 15 mV shift on the output driver's NMOS moved an edge by 1.9 ps, because that inverter sliced the slow skew edge.

The legs were made about ten times stronger (50 kOhm unit), the base went to 5.5 kOhm and the skew devices to 12 fins. The skew node now settles within each half period (21 ps to 27 ps from 20% to 80% at the slow corner and 4.5 GHz), and the same four seeds give 0.27 ps to 2.66 ps. The cost is a trim that is no longer linear: steps are under 0.25% of duty near code 32 and reach about 1% at the end codes.

After a successive-approximation trim of each chain to 50% duty, the same seeds give spacing errors of 0.67 ps or less, because most of the mismatch moves the two edges of a chain in opposite directions.
