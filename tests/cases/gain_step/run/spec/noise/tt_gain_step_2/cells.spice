* The cells of bench sparam
* lna_core, extracted by Magic
.subckt lna_core vdd vss rfin fb vb1 tapp tapn outp outn iref
.ends
* reference
.subckt reference vdd vss iref
.ends
