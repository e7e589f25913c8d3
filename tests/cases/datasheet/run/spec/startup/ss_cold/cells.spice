* The cells of bench startup
* reference
.subckt reference vdd vss iref
.ends
