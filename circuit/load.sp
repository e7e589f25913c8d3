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
* 25.4 ohm in four legs, small against the secondary's reactance, so the secondary
* returns a current close to M/L2 times the primary current; 0.51 um is the shortest body Magic's rules pass
xrf1 fb g1 vss sky130_fd_pr__res_high_po_5p73 l=0.51
xrf2 fb g1 vss sky130_fd_pr__res_high_po_5p73 l=0.51
xrf3 fb g1 vss sky130_fd_pr__res_high_po_5p73 l=0.51
xrf4 fb g1 vss sky130_fd_pr__res_high_po_5p73 l=0.51

* C_O, about 8 fF across the outn side's R_D: it delays outn by the few degrees that outp lags at
* every corner, most at fast, cold, low supply with resistors high; across R_D rather than to vss,
* which costs S11. It tilts the amplitude imbalance up with frequency, so it is no larger than the
* low-Vt M1 and M2 leave the phase needing (design notes, "Low-Vt M1 and M2")
xco outn tapn sky130_fd_pr__cap_mim_m3_1 w=1.8 l=1.8

.ends load
