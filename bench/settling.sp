frost-balun gain-step settling with a 4 GHz tone
.include bench/fixture.sp
.include circuit/lna_core.sp
.include circuit/lna.sp

* solver
.options klu

* -40 dBm available at 4 GHz
vemf emf 0 dc 0 sin(0 6.32m 4e9)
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
* -12 dB on the edges 50 to 170 ns
vclk clk_a 0 pulse(0 {vdd} 2n 0.1n 0.1n 3.9n 8n)
vrst rst_a 0 pwl(0 0 21n 0 21.1n {vdd})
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

* time grid
* Breakpoints every 10 ps hold the step to about 5 ps where the tone's amplitude is measured,
* from 10 ns before each window (the input network rings down in about 1 ns); between the
* windows the solver's error control sets the step, under 50 ps.
vgridhigh gridhigh 0 pulse(0 1 20n 10p 10p 10p 40p 360)
rgridhigh gridhigh 0 1k
vgridsettle gridsettle 0 pulse(0 1 310n 10p 10p 10p 40p 360)
rgridsettle gridsettle 0 1k
vgridfinal gridfinal 0 pulse(0 1 590n 10p 10p 10p 40p 380)
rgridfinal gridfinal 0 1k

.control
* no operating point of its own: the Icarus run behind d_cosim can't be started twice
save emf outp outn busy_a
tran 5p 605n 0 50p
meas tran walk_end when v(busy_a)=0.9 fall=1
let walk_end_ns = 1e9*walk_end
echo "walk_end_ns = $&walk_end_ns"

* the tone's amplitude at the output over 16 periods: before the walk, from 150 ns after its
* last clock (edge 170 ns), and from 600 ns, about 430 ns after it
let out_sin = v(outp,outn)*sin(2*pi*4e9*time)
let out_cos = v(outp,outn)*cos(2*pi*4e9*time)
meas tran high_sin integ out_sin from=30n to=34n
meas tran high_cos integ out_cos from=30n to=34n
meas tran settle_sin integ out_sin from=320.05n to=324.05n
meas tran settle_cos integ out_cos from=320.05n to=324.05n
meas tran final_sin integ out_sin from=600.05n to=604.05n
meas tran final_cos integ out_cos from=600.05n to=604.05n
let amp_high = sqrt(high_sin^2 + high_cos^2)/2n
let amp_settle = sqrt(settle_sin^2 + settle_cos^2)/2n
let amp_final = sqrt(final_sin^2 + final_cos^2)/2n
let settle_db = 20*log10(amp_settle/amp_final)
let step_db = 20*log10(amp_final/amp_high)
let amp_high_mv = 1000*amp_high
let amp_final_mv = 1000*amp_final
echo "amp_high_mv = $&amp_high_mv"
echo "amp_final_mv = $&amp_final_mv"
echo "settle_db = $&settle_db"
echo "step_db = $&step_db"
.endc
.end
