# kfc_dco: first ring sized too small

The first ring had forward inverters of 8 fins and cross-coupled inverters of 4 fins at l=20n. With every bank switch off it ran at 5.3 GHz at tt, 9.3 GHz at fast and only 2.5 GHz at slow with wire=2, and it drew 0.2 mW. The fixed tap and wire loads were most of each node's capacitance, so the corner and wire spread was large and the power far below the 4 mW that the noise budget assumes.

The ring was resized for about 4 mW with l=70n, 220 forward fins, 110 cross-coupled fins and a 900-fin header. At tt it draws 3.7 mW, and the all-off frequency spans 5.4 GHz (slow, wire=2) to 9.8 GHz (fast). The runs are in /work/runs/dco/dev (tt, slow and fast, development script try.py).
