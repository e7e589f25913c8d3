* lna_core
.subckt lna_core vdd vss rfin fb vb1 tapp tapn outp outn iref
+ en_out_n0 en_out_n1 en_out_n2 en_out_n3 en_out_n4 en_out_n5 en_out_n6 en_out_n7 en_tap_n0 en_tap_n1 en_tap_n2 en_tap_n3 en_tap_n4 en_tap_n5 en_tap_n6 en_tap_n7
xstages rfin g1 d1 d2 vb2 vss cs_stages
xbalancer d1 d2 outn outp tapn tapp vb3buf vdd vss
+ en_out_n0 en_out_n1 en_out_n2 en_out_n3 en_out_n4 en_out_n5 en_out_n6 en_out_n7 en_tap_n0 en_tap_n1 en_tap_n2 en_tap_n3 en_tap_n4 en_tap_n5 en_tap_n6 en_tap_n7 balancer
xload outp outn tapp tapn fb g1 vss load
xmirrors iref vb1 vb2 vb3 vdd vss mirrors
xfollower vb3 vb3buf iref vdd vss follower
.ends lna_core
