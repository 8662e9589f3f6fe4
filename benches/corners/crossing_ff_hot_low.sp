* fast-process, hot, low-supply crossing header for hand runs of the development decks
.include /opt/pdk/asap7/models/ngspice/7nm_FF.pm
.option seed=1
.temp 110
.param vdd=0.665
.param rspread=1.0
.param cspread=1.0
