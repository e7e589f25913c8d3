* hand-written: without M2, a small extracted lna_core in Magic's form, two fingers of each RF
* transistor (one drawn source first), one finger of each unit's output device and twin (two of
* M3's output device of unit 0, one drawn source first), one leg of each resistor, each MIM, wiring
.subckt lna_core vdd vss rfin fb vb1 tapp tapn outp outn iref
X0 d1 g1 vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.15
X1 vss g1 d1 vss sky130_fd_pr__nfet_01v8_lvt ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.15
X4 outn xbalancer_g3 d1 d1 sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.15
X5 outp xbalancer_g4 d2 d2 sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.435 ps=3.29 w=3 l=0.15
X6 xmirrors_tail xmirrors_replica vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.29 as=0.29 ps=2.29 w=2 l=0.15
X7 g1 rfin sky130_fd_pr__cap_mim_m3_1 l=54.62 w=54.62
X8 xstages_g2 d1 sky130_fd_pr__cap_mim_m3_1 l=28.13 w=28.13
X9 xbalancer_g3 d2 sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X10 xbalancer_g4 d1 sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2
X11 fb g1 vss sky130_fd_pr__res_high_po_5p73 l=0.51
X12 g1 fb vss sky130_fd_pr__res_high_po_5p73 l=0.51
X13 tapn outn vss sky130_fd_pr__res_high_po_5p73 l=6.5
X14 tapp outp vss sky130_fd_pr__res_high_po_5p73 l=6.5
X15 xstages_g2 vb2 vss sky130_fd_pr__res_high_po_0p35 l=9.1
X16 vb3buf xbalancer_g3 vss sky130_fd_pr__res_high_po_0p35 l=4.06
X17 vb3buf xbalancer_g4 vss sky130_fd_pr__res_high_po_0p35 l=4.06
C0 d1 g1 1.25e-14
C1 g1 vss 5e-14
C2 vss g1 5e-15
C3 outn outp 2.5f
C4 xmirrors_stack vdd 1e-14
X18 outn xbalancer_g3o0 d1 d1 sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=0.15
X19 d1 xbalancer_g3o0 outn d1 sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.58 as=0.435 ps=3.29 w=3 l=0.15
X20 tapn xbalancer_g3t0 d1 d1 sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=0.15
X21 outp xbalancer_g4o0 d2 d2 sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=0.15
X22 tapp xbalancer_g4t0 d2 d2 sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=0.15
X23 outn xbalancer_g3o1 d1 d1 sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=0.15
X24 tapn xbalancer_g3t1 d1 d1 sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=0.15
X25 outp xbalancer_g4o1 d2 d2 sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=0.15
X26 tapp xbalancer_g4t1 d2 d2 sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=0.15
X27 outn xbalancer_g3o2 d1 d1 sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=0.15
X28 tapn xbalancer_g3t2 d1 d1 sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=0.15
X29 outp xbalancer_g4o2 d2 d2 sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=0.15
X30 tapp xbalancer_g4t2 d2 d2 sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=0.15
X31 outn xbalancer_g3o3 d1 d1 sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=0.15
X32 tapn xbalancer_g3t3 d1 d1 sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=0.15
X33 outp xbalancer_g4o3 d2 d2 sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=0.15
X34 tapp xbalancer_g4t3 d2 d2 sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=0.15
X35 outn xbalancer_g3o4 d1 d1 sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=0.15
X36 tapn xbalancer_g3t4 d1 d1 sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=0.15
X37 outp xbalancer_g4o4 d2 d2 sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=0.15
X38 tapp xbalancer_g4t4 d2 d2 sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=0.15
X39 outn xbalancer_g3o5 d1 d1 sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=0.15
X40 tapn xbalancer_g3t5 d1 d1 sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=0.15
X41 outp xbalancer_g4o5 d2 d2 sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=0.15
X42 tapp xbalancer_g4t5 d2 d2 sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=0.15
X43 outn xbalancer_g3o6 d1 d1 sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=0.15
X44 tapn xbalancer_g3t6 d1 d1 sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=0.15
X45 outp xbalancer_g4o6 d2 d2 sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=0.15
X46 tapp xbalancer_g4t6 d2 d2 sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=0.15
X47 outn xbalancer_g3o7 d1 d1 sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=0.15
X48 tapn xbalancer_g3t7 d1 d1 sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=0.15
X49 outp xbalancer_g4o7 d2 d2 sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=0.15
X50 tapp xbalancer_g4t7 d2 d2 sky130_fd_pr__nfet_01v8_lvt ad=0.435 pd=3.29 as=0.87 ps=6.58 w=3 l=0.15
X51 xbalancer_g3o0 d2 sky130_fd_pr__cap_mim_m3_1 l=32 w=1.54
X52 xbalancer_g3t0 d2 sky130_fd_pr__cap_mim_m3_1 l=13.4 w=1.84
X53 xbalancer_g4o0 d1 sky130_fd_pr__cap_mim_m3_1 l=22.95 w=1.54
X54 xbalancer_g4t0 d1 sky130_fd_pr__cap_mim_m3_1 l=9.61 w=1.84
X55 xbalancer_g3o1 d2 sky130_fd_pr__cap_mim_m3_1 l=32 w=1.54
X56 xbalancer_g3t1 d2 sky130_fd_pr__cap_mim_m3_1 l=13.4 w=1.84
X57 xbalancer_g4o1 d1 sky130_fd_pr__cap_mim_m3_1 l=22.95 w=1.54
X58 xbalancer_g4t1 d1 sky130_fd_pr__cap_mim_m3_1 l=9.61 w=1.84
X59 xbalancer_g3o2 d2 sky130_fd_pr__cap_mim_m3_1 l=32 w=1.54
X60 xbalancer_g3t2 d2 sky130_fd_pr__cap_mim_m3_1 l=13.4 w=1.84
X61 xbalancer_g4o2 d1 sky130_fd_pr__cap_mim_m3_1 l=22.95 w=1.54
X62 xbalancer_g4t2 d1 sky130_fd_pr__cap_mim_m3_1 l=9.61 w=1.84
X63 xbalancer_g3o3 d2 sky130_fd_pr__cap_mim_m3_1 l=32 w=1.54
X64 xbalancer_g3t3 d2 sky130_fd_pr__cap_mim_m3_1 l=13.4 w=1.84
X65 xbalancer_g4o3 d1 sky130_fd_pr__cap_mim_m3_1 l=22.95 w=1.54
X66 xbalancer_g4t3 d1 sky130_fd_pr__cap_mim_m3_1 l=9.61 w=1.84
X67 xbalancer_g3o4 d2 sky130_fd_pr__cap_mim_m3_1 l=32 w=1.54
X68 xbalancer_g3t4 d2 sky130_fd_pr__cap_mim_m3_1 l=13.4 w=1.84
X69 xbalancer_g4o4 d1 sky130_fd_pr__cap_mim_m3_1 l=22.95 w=1.54
X70 xbalancer_g4t4 d1 sky130_fd_pr__cap_mim_m3_1 l=9.61 w=1.84
X71 xbalancer_g3o5 d2 sky130_fd_pr__cap_mim_m3_1 l=32 w=1.54
X72 xbalancer_g3t5 d2 sky130_fd_pr__cap_mim_m3_1 l=13.4 w=1.84
X73 xbalancer_g4o5 d1 sky130_fd_pr__cap_mim_m3_1 l=22.95 w=1.54
X74 xbalancer_g4t5 d1 sky130_fd_pr__cap_mim_m3_1 l=9.61 w=1.84
X75 xbalancer_g3o6 d2 sky130_fd_pr__cap_mim_m3_1 l=32 w=1.54
X76 xbalancer_g3t6 d2 sky130_fd_pr__cap_mim_m3_1 l=13.4 w=1.84
X77 xbalancer_g4o6 d1 sky130_fd_pr__cap_mim_m3_1 l=22.95 w=1.54
X78 xbalancer_g4t6 d1 sky130_fd_pr__cap_mim_m3_1 l=9.61 w=1.84
X79 xbalancer_g3o7 d2 sky130_fd_pr__cap_mim_m3_1 l=32 w=1.54
X80 xbalancer_g3t7 d2 sky130_fd_pr__cap_mim_m3_1 l=13.4 w=1.84
X81 xbalancer_g4o7 d1 sky130_fd_pr__cap_mim_m3_1 l=22.95 w=1.54
X82 xbalancer_g4t7 d1 sky130_fd_pr__cap_mim_m3_1 l=9.61 w=1.84
X83 xbalancer_g3o0 xbalancer_so0 vss sky130_fd_pr__res_high_po_0p35 l=19.13
X84 xbalancer_g3t0 xbalancer_st0 vss sky130_fd_pr__res_high_po_0p35 l=19.13
X85 xbalancer_g4o0 xbalancer_so0 vss sky130_fd_pr__res_high_po_0p35 l=19.13
X86 xbalancer_g4t0 xbalancer_st0 vss sky130_fd_pr__res_high_po_0p35 l=19.13
X87 xbalancer_so1 xbalancer_g3o1 vss sky130_fd_pr__res_high_po_0p35 l=19.13
X88 xbalancer_st1 xbalancer_g3t1 vss sky130_fd_pr__res_high_po_0p35 l=19.13
X89 xbalancer_so1 xbalancer_g4o1 vss sky130_fd_pr__res_high_po_0p35 l=19.13
X90 xbalancer_st1 xbalancer_g4t1 vss sky130_fd_pr__res_high_po_0p35 l=19.13
X91 xbalancer_g3o2 xbalancer_so2 vss sky130_fd_pr__res_high_po_0p35 l=19.13
X92 xbalancer_g3t2 xbalancer_st2 vss sky130_fd_pr__res_high_po_0p35 l=19.13
X93 xbalancer_g4o2 xbalancer_so2 vss sky130_fd_pr__res_high_po_0p35 l=19.13
X94 xbalancer_g4t2 xbalancer_st2 vss sky130_fd_pr__res_high_po_0p35 l=19.13
X95 xbalancer_so3 xbalancer_g3o3 vss sky130_fd_pr__res_high_po_0p35 l=19.13
X96 xbalancer_st3 xbalancer_g3t3 vss sky130_fd_pr__res_high_po_0p35 l=19.13
X97 xbalancer_so3 xbalancer_g4o3 vss sky130_fd_pr__res_high_po_0p35 l=19.13
X98 xbalancer_st3 xbalancer_g4t3 vss sky130_fd_pr__res_high_po_0p35 l=19.13
X99 xbalancer_g3o4 xbalancer_so4 vss sky130_fd_pr__res_high_po_0p35 l=19.13
X100 xbalancer_g3t4 xbalancer_st4 vss sky130_fd_pr__res_high_po_0p35 l=19.13
X101 xbalancer_g4o4 xbalancer_so4 vss sky130_fd_pr__res_high_po_0p35 l=19.13
X102 xbalancer_g4t4 xbalancer_st4 vss sky130_fd_pr__res_high_po_0p35 l=19.13
X103 xbalancer_so5 xbalancer_g3o5 vss sky130_fd_pr__res_high_po_0p35 l=19.13
X104 xbalancer_st5 xbalancer_g3t5 vss sky130_fd_pr__res_high_po_0p35 l=19.13
X105 xbalancer_so5 xbalancer_g4o5 vss sky130_fd_pr__res_high_po_0p35 l=19.13
X106 xbalancer_st5 xbalancer_g4t5 vss sky130_fd_pr__res_high_po_0p35 l=19.13
X107 xbalancer_g3o6 xbalancer_so6 vss sky130_fd_pr__res_high_po_0p35 l=19.13
X108 xbalancer_g3t6 xbalancer_st6 vss sky130_fd_pr__res_high_po_0p35 l=19.13
X109 xbalancer_g4o6 xbalancer_so6 vss sky130_fd_pr__res_high_po_0p35 l=19.13
X110 xbalancer_g4t6 xbalancer_st6 vss sky130_fd_pr__res_high_po_0p35 l=19.13
X111 xbalancer_so7 xbalancer_g3o7 vss sky130_fd_pr__res_high_po_0p35 l=19.13
X112 xbalancer_st7 xbalancer_g3t7 vss sky130_fd_pr__res_high_po_0p35 l=19.13
X113 xbalancer_so7 xbalancer_g4o7 vss sky130_fd_pr__res_high_po_0p35 l=19.13
X114 xbalancer_st7 xbalancer_g4t7 vss sky130_fd_pr__res_high_po_0p35 l=19.13
C5 xbalancer_g3t0 d2 1e-15
C6 xbalancer_so0 vss 2e-15
C7 xbalancer_g4o1 xbalancer_so1 3e-15
C8 tapn xbalancer_g3t0 0.5f
.ends lna_core
