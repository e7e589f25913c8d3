* load
.subckt load outp outn tapp tapn fb g1 vss

* R_D, outn side
* four parallel 5.73 um legs, 95 ohm in 125 um2, large enough for the phase-imbalance mismatch budget
xrdn1 outn tapn vss sky130_fd_pr__res_high_po_5p73 l=5.45
xrdn2 outn tapn vss sky130_fd_pr__res_high_po_5p73 l=5.45
xrdn3 outn tapn vss sky130_fd_pr__res_high_po_5p73 l=5.45
xrdn4 outn tapn vss sky130_fd_pr__res_high_po_5p73 l=5.45

* R_D, outp side
xrdp1 outp tapp vss sky130_fd_pr__res_high_po_5p73 l=5.45
xrdp2 outp tapp vss sky130_fd_pr__res_high_po_5p73 l=5.45
xrdp3 outp tapp vss sky130_fd_pr__res_high_po_5p73 l=5.45
xrdp4 outp tapp vss sky130_fd_pr__res_high_po_5p73 l=5.45

* R_F
* 18.5 ohm in five legs, small against the secondary's reactance, so the secondary
* returns a current close to M/L2 times the primary current
xrf1 fb g1 vss sky130_fd_pr__res_high_po_5p73 l=0.35
xrf2 fb g1 vss sky130_fd_pr__res_high_po_5p73 l=0.35
xrf3 fb g1 vss sky130_fd_pr__res_high_po_5p73 l=0.35
xrf4 fb g1 vss sky130_fd_pr__res_high_po_5p73 l=0.35
xrf5 fb g1 vss sky130_fd_pr__res_high_po_5p73 l=0.35

* estimated wiring
cwire_fb fb vss 15f
.ends load
