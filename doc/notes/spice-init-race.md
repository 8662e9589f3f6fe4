# Benches: an ngspice run started without the device models

A run of the DCO bench at fast, wire 2 (signoff sim of the bench dco) failed in its startup_low deck with "Unknown model type bsimcmg_va" and "Unable to find definition of model nmos_lvt", and the bench stopped with no figure. The same deck had run at every corner before.

Cause: the DCO bench runs its search, band and start-up decks in up to four threads in one folder, and benches/spice.py wrote that folder's .spiceinit afresh before every run. An ngspice that started while another thread was rewriting the file read it empty, so it never loaded the BSIM-CMG model library. The bench's error check caught the run.

Fix: the file is written under a name of its own for each process and thread and then renamed onto .spiceinit, so a reader finds either the old or the new file whole. tests/test_spice.py writes and reads it from eight threads 64 times.
