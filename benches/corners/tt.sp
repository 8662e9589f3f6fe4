* tt corner header for hand runs of the development decks
.include /opt/pdk/asap7/models/ngspice/7nm_TT.pm
.option seed=1
.temp 25
.param vdd=0.7
.param rspread=1.0
.param cspread=1.0
