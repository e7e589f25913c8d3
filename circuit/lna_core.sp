* lna_core
.subckt lna_core vdd vss rfin fb vb1 tapp tapn outp outn iref
xstages rfin g1 d1 d2 vb2 vss cs_stages
xbalancer d1 d2 outn outp vb3 vdd vss balancer
xload outp outn tapp tapn fb g1 vss load
xmirrors iref vb1 vb2 vb3 vdd vss mirrors
.ends lna_core
