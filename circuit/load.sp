* load
.subckt load outp outn tapp tapn fb g1 vss

* R_D, outn side
* four parallel 5.73 um legs, 110 ohm in 149 um2; the higher value cuts their noise share, the area serves the mismatch budget
xrdn1 outn tapn vss sky130_fd_pr__res_high_po_5p73 l=6.5
xrdn2 outn tapn vss sky130_fd_pr__res_high_po_5p73 l=6.5
xrdn3 outn tapn vss sky130_fd_pr__res_high_po_5p73 l=6.5
xrdn4 outn tapn vss sky130_fd_pr__res_high_po_5p73 l=6.5

* R_D, outp side
xrdp1 outp tapp vss sky130_fd_pr__res_high_po_5p73 l=6.5
xrdp2 outp tapp vss sky130_fd_pr__res_high_po_5p73 l=6.5
xrdp3 outp tapp vss sky130_fd_pr__res_high_po_5p73 l=6.5
xrdp4 outp tapp vss sky130_fd_pr__res_high_po_5p73 l=6.5

* R_F
* 20.3 ohm in five legs, small against the secondary's reactance, so the secondary
* returns a current close to M/L2 times the primary current; 0.51 um is the shortest body Magic's rules pass.
* The fifth leg took 0.02 dB of noise figure at ss_hot on the rc extraction for about 0.5 dB of S11
* there (design notes, "What high gain pays for the step")
xrf1 fb g1 vss sky130_fd_pr__res_high_po_5p73 l=0.51
xrf2 fb g1 vss sky130_fd_pr__res_high_po_5p73 l=0.51
xrf3 fb g1 vss sky130_fd_pr__res_high_po_5p73 l=0.51
xrf4 fb g1 vss sky130_fd_pr__res_high_po_5p73 l=0.51
xrf5 fb g1 vss sky130_fd_pr__res_high_po_5p73 l=0.51

* C_D, about 70 fF across each side's R_D: R_D with the output node's capacitance to vss takes
* part of the output current away from the primary above the band, and C_D returns it, which
* lifts the loop gain at 5 GHz; in copies of the extracted netlist 70 fF took S11 at ss_hot from
* -6.8 to -7.9 dB and the noise figure down by 0.02 dB, for about 1.2 dB of gain at 4 GHz
* (design notes, "The gain step"). The outn side's also holds C_O, about 6 fF more: it delays
* outn by the degree or two that outp lags at every corner.
xcdn outn tapn sky130_fd_pr__cap_mim_m3_1 w=7.24 l=7.24
xcdp outp tapp sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07

.ends load
