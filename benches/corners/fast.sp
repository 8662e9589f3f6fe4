* fast corner header for hand runs of the development decks
.include /opt/pdk/asap7/models/ngspice/7nm_FF.pm
.option seed=1
.temp -40
.param vdd=0.735
.param rspread=0.85
.param cspread=0.85
