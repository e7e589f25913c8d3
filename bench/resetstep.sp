frost-balun reset asserted in the -12 dB step
.include bench/fixture.sp
.include circuit/lna_core.sp
.include circuit/lna.sp

* solver
.options klu

* source at rest
vemf emf 0 dc 0
rsource emf pad 50

* supply and LNA
vdd vdd 0 {vdd}
xcoils pad rfin fb vb1 tapn tapp vdd coils
xlna vdd 0 rfin fb vb1 tapp tapn outp outn
+ en_out_n0 en_out_n1 en_out_n2 en_out_n3 en_out_n4 en_out_n5 en_out_n6 en_out_n7 en_tap_n0 en_tap_n1 en_tap_n2 en_tap_n3 en_tap_n4 en_tap_n5 en_tap_n6 en_tap_n7 lna
xmixer outp outn 0 mixer_load

* gain_ctrl on its own supply
* Its RTL runs in Icarus through d_cosim; the registers behind its output inverters drive the
* kit's inverters here as transistors, so the switches see real edges. An output device's
* register is carried as out_off and brought to the inverter's input as its level (high: on).
vdvdd dvdd 0 {vdd}
* 125 MHz clock, reset released at 21 ns; code 10 loaded on the edge at 42 ns, a walk to
* -12 dB on the edges 50 to 170 ns; reset asserted at 330 ns, which steps back to high gain at
* once, and released at 350 ns; by 800 ns the outputs are back at their level before the walk
vclk clk_a 0 pulse(0 {vdd} 2n 0.1n 0.1n 3.9n 8n)
vrst rst_a 0 pwl(0 0 21n 0 21.1n {vdd} 330n {vdd} 330.1n 0 350n 0 350.1n {vdd})
vload load_a 0 pwl(0 0 35n 0 35.1n {vdd} 43n {vdd} 43.1n 0)
vcode1 code1_a 0 {vdd}
vcode0 code0_a 0 0
ain [clk_a rst_a load_a code1_a code0_a] [clk rst_n load code1 code0] to_logic
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2})
alogic [clk rst_n load code1 code0] [busy out_off7 out_off6 out_off5 out_off4 out_off3 out_off2 out_off1 out_off0 tap_on7 tap_on6 tap_on5 tap_on4 tap_on3 tap_on2 tap_on1 tap_on0] gain_ctrl
.model gain_ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/gain_ctrl_cosim.vvp"]
aout [busy tap_on0 tap_on1 tap_on2 tap_on3 tap_on4 tap_on5 tap_on6 tap_on7] [busy_a tap_on0_a tap_on1_a tap_on2_a tap_on3_a tap_on4_a tap_on5_a tap_on6_a tap_on7_a] to_cells
aoff [out_off0 out_off1 out_off2 out_off3 out_off4 out_off5 out_off6 out_off7] [out_on0_a out_on1_a out_on2_a out_on3_a out_on4_a out_on5_a out_on6_a out_on7_a] to_cells_inverted
.model to_cells dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)
.model to_cells_inverted dac_bridge(out_low={vdd} out_high=0 t_rise=100p t_fall=100p)
rbusy busy_a 0 100k
xinvout0 out_on0_a 0 0 dvdd dvdd en_out_n0 sky130_fd_sc_hd__inv_2
xinvout1 out_on1_a 0 0 dvdd dvdd en_out_n1 sky130_fd_sc_hd__inv_2
xinvout2 out_on2_a 0 0 dvdd dvdd en_out_n2 sky130_fd_sc_hd__inv_2
xinvout3 out_on3_a 0 0 dvdd dvdd en_out_n3 sky130_fd_sc_hd__inv_2
xinvout4 out_on4_a 0 0 dvdd dvdd en_out_n4 sky130_fd_sc_hd__inv_2
xinvout5 out_on5_a 0 0 dvdd dvdd en_out_n5 sky130_fd_sc_hd__inv_2
xinvout6 out_on6_a 0 0 dvdd dvdd en_out_n6 sky130_fd_sc_hd__inv_2
xinvout7 out_on7_a 0 0 dvdd dvdd en_out_n7 sky130_fd_sc_hd__inv_2
xinvtap0 tap_on0_a 0 0 dvdd dvdd en_tap_n0 sky130_fd_sc_hd__inv_2
xinvtap1 tap_on1_a 0 0 dvdd dvdd en_tap_n1 sky130_fd_sc_hd__inv_2
xinvtap2 tap_on2_a 0 0 dvdd dvdd en_tap_n2 sky130_fd_sc_hd__inv_2
xinvtap3 tap_on3_a 0 0 dvdd dvdd en_tap_n3 sky130_fd_sc_hd__inv_2
xinvtap4 tap_on4_a 0 0 dvdd dvdd en_tap_n4 sky130_fd_sc_hd__inv_2
xinvtap5 tap_on5_a 0 0 dvdd dvdd en_tap_n5 sky130_fd_sc_hd__inv_2
xinvtap6 tap_on6_a 0 0 dvdd dvdd en_tap_n6 sky130_fd_sc_hd__inv_2
xinvtap7 tap_on7_a 0 0 dvdd dvdd en_tap_n7 sky130_fd_sc_hd__inv_2

* M1's saturation voltage, from one of its fingers held at M1's gate and drain voltages
bd1 probe_d 0 v=v(xlna.xcore.d1)
xprobe probe_d vb1 0 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=1.8 nf=1 ad=0.522 as=0.522 pd=4.18 ps=4.18

.control
save outp outn vb1 xlna.xcore.d1 xlna.xcore.vb3 xlna.xcore.vb3buf xmixer.gatep xmixer.gaten vdd#branch
save @m.xprobe.msky130_fd_pr__nfet_01v8_lvt[vdsat]
tran 50p 800n 0 200p

* the walk reached -12 dB before the reset, and the reset brought high gain back: the outputs'
* DC rises as R_D's current falls, and returns
meas tran out_high find v(outp) at=30n
meas tran out_low_gain find v(outp) at=325n
meas tran out_back find v(outp) at=800n
let reset_out_rise_mv = 1000*(out_low_gain - out_high)
let reset_out_return_mv = 1000*abs(out_back - out_high)
echo "reset_out_rise_mv = $&reset_out_rise_mv"
echo "reset_out_return_mv = $&reset_out_return_mv"

* from just before the reset: the common mode at the mixer's gates, either way
let cm = (v(xmixer.gatep) + v(xmixer.gaten))/2
meas tran cm_before find cm at=325n
meas tran cm_most max cm from=325n to=800n
meas tran cm_least min cm from=325n to=800n
let reset_cm_mv = 1000*max(abs(cm_most - cm_before), abs(cm_before - cm_least))
echo "reset_cm_mv = $&reset_cm_mv"

* d1 over M1's saturation voltage
let headroom = v(xlna.xcore.d1) - @m.xprobe.msky130_fd_pr__nfet_01v8_lvt[vdsat]
meas tran d1_before find headroom at=325n
meas tran d1_headroom min headroom from=325n to=800n
let reset_d1_before_mv = 1000*d1_before
let reset_d1_headroom_mv = 1000*d1_headroom
echo "reset_d1_before_mv = $&reset_d1_before_mv"
echo "reset_d1_headroom_mv = $&reset_d1_headroom_mv"

* vb3buf's and vb3's dips below their levels before the reset
meas tran vb3buf_before find v(xlna.xcore.vb3buf) at=325n
meas tran vb3buf_least min v(xlna.xcore.vb3buf) from=325n to=800n
let reset_vb3buf_dip_mv = 1000*(vb3buf_before - vb3buf_least)
echo "reset_vb3buf_dip_mv = $&reset_vb3buf_dip_mv"
meas tran vb3_before find v(xlna.xcore.vb3) at=325n
meas tran vb3_least min v(xlna.xcore.vb3) from=325n to=800n
let reset_vb3_dip_mv = 1000*(vb3_before - vb3_least)
echo "reset_vb3_dip_mv = $&reset_vb3_dip_mv"
.endc
.end
