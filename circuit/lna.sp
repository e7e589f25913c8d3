* lna
.subckt lna vdd vss rfin fb vb1 tapp tapn outp outn
xcore vdd vss rfin fb vb1 tapp tapn outp outn iref lna_core
xreference vdd vss iref reference
.ends lna
