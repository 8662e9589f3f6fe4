# kfc_dco: range too short at the fast corner

Version v1 reached 3.51 GHz at the fast corner with every capacitor on, above the 3.5 GHz limit. At the bottom of the range the bank capacitors dominate, and they shrink with cspread (0.85) while the devices get faster, so the fast to tt ratio there was 1.7 against 1.3 with every capacitor off.

The coarse unit capacitor was raised from 2.2 fF to 2.6 fF (v2), which gave 3.16 GHz at fast and 1.85 GHz at tt with every capacitor on. The runs are /work/runs/dco/dev/v1_fast and v2_fast (development script table.py, wire=1).
