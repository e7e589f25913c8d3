Design review
=============

The plan of frost-balun was reviewed before design work, and a second set of cases came from reading the plan and the specification later. A second review worked cases through the first landing's schematic (D1 to D5), and a third the drawn core on its capacitance extraction and on a resistance-and-capacitance extraction of the same drawing (E1 to E8). A fourth (G1 to G5) and a fifth (H1 to H5) worked the plan of the gain step, the fifth against the drawn core with short runs on copies of the rc netlist. Each case below held for the plan unless its fix says otherwise. The last column names the row, test or run that covers it now, or says that nothing covers it yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - R1
     - The reference's input network (L_g 4.31 nH, C_in 1.8 pF) gives S11 of -2 to -6 dB at the band edges with SKY130 devices; the project's equations give -2.7, -5.6 and -2.3 dB at 3, 4 and 5 GHz.
     - high
     - Coils, C_in and R_F chosen once from equations (7) to (11) with gm1 and cgs1 of M1, then refined on transistors for noise, and fixed in the bench fixture (design notes, input network).
     - s11 row at every corner; ``make typ``
   * - R2
     - gm1, current and power budgets contradict each other.
     - high
     - M1 of 420 um at 3.5 mA gives gm1 of 49.7 mS at tt; 13.70 mW at tt with the larger bias replicas.
     - the model bench's block runs give gm and the currents of M1's fingers at all five corners, on the extracted core; power row
   * - R3
     - The noise budget left out R_D and R_F at the band edge.
     - high
     - Noise bench lists each element's share at 5 GHz; a lone res_high_po is checked against an ideal resistor first.
     - nf row at ss_hot on the capacitance extraction and on the resistance extraction (``signoff/lna_rc.toml``); resistor_noise row; the noise bench's listing at 5 GHz, which keeps whole names (E8)
   * - R4
     - The S-parameter ports would pull the outputs to 0.55 V at DC.
     - high
     - Ports 2 and 3 reach the outputs through 10 nF bench capacitors, which the post step removes.
     - sparam and tran decks print outp and M4's Vds; equal at tt (design notes)
   * - R5
     - The 3-sigma phase row runs on the extracted core and had no margin.
     - high
     - R_D of four res_high_po legs, 125 um2 a side; 100 samples.
     - phase_imbalance_3sigma row on the extracted core (-2.71 to -2.04 deg at tt); the model's spread of the 100-sample statistic in ``make model`` (sigma 0.028 deg at each end)
   * - R6
     - The model's gain is not the specification's and misses parasitics.
     - medium
     - ``model.py`` computes 2 A_RO,CL / (50 ohm + Z_in) by nodal analysis of the whole network, with C_B, cgd, cdb, the coil losses, the mixer load and the extracted wiring from block runs and the extracted netlist.
     - model_agreement row at every corner on the extracted core (0.44 dB at worst, ss_hot); ``tests/test_model.py`` with Z_in far from 50 ohm
   * - R7
     - vb3 leaves its PMOS source too little headroom at ss_cold.
     - medium
     - M3 and M4 became narrow low-threshold devices with their bodies on their sources (see C3), which keeps vb3 at 1.21 V at ss_cold; a long, wide low-threshold PMOS source. The plan's "as wide as M1" was dropped, because it unbalances the outputs (design notes).
     - vb3_headroom row at every corner and vb3_headroom_mismatch over 30 samples at ss_hot; function row
   * - R8
     - The startup and kick rows can pass with a broken reference.
     - medium
     - Startup denominator is a second reference stepped in 1 ns; startup_off row holds the start-up current at 1% of iref; kick prints its figure only while the supply current shows the core biased.
     - planted faults startup_stuck_on (fails startup_off) and startup_missing (fails startup_alive); the kick part is a listed miss
   * - R9
     - A supply ramp in every bench would break the CI time.
     - medium
     - Only the startup bench ramps; the rest start from the operating point and print iref.
     - whole ``signoff run`` of the configuration
   * - C1
     - Both references can sit in the zero-current state with equal leakage, so iref_ratio reads 1.00 and an open start-up branch reads 0% for startup_ratio.
     - high
     - The startup bench prints the two ratios only when both currents exceed 40 uA, and the startup_alive row holds the smaller current at 40 uA or more.
     - startup_alive row; planted fault startup_missing
   * - C2
     - The kit's models have no gate resistance; 27 ohm at M1's gate (10 um fingers contacted at one end) takes the noise figure to 6.71 dB at tt and 8.04 dB at ss_hot on a copy of the schematic.
     - high
     - M1 and M2 in 2 um fingers contacted at both ends. The drawn core's whole gate resistance is computed from its geometry (D3).
     - gate_resistance and nf_gate_resistance rows on the capacitance extraction; on the resistance extraction the netlist carries the gate
   * - C3
     - With the bodies of M3 and M4 at vss, the body term unbalances the balancer: 0.34 dB and 4.79 deg at tt on a copy of the schematic, against 0.11 dB and 2.71 deg.
     - high
     - Each of M3 and M4 in its own p-well in deep n-well, body on its source; the balancer has a vdd port for the deep n-well; drawn as mirror images, and the extraction carries each well junction as a capacitor.
     - amplitude_imbalance and phase_imbalance rows
   * - C4
     - Computing mu from the mixed-mode two-port with common mode dropped terminates common mode in 25 ohm, which turns a potentially unstable case (mu below 1) into mu above 1.
     - high
     - ``measure.py`` takes mu from the input and differential two-port with no external common-mode current and the mixer load kept.
     - stability row; pytest case with the worked example (mu -3.61 against +3.61 with 25 ohm)
   * - D1
     - Mismatch of the small bias replicas breaks noise figure, S11 and power: 30 samples at ss_hot give a noise figure up to 5.88 dB and S11 up to -6.88 dB, and the supply current has a sigma of 10.98% at tt over 100 samples.
     - high
     - Reference in weak inversion with L 8 um devices, mirror pairs at L 8 um, and an M1 replica of 31 of M1's 210 fingers at about 517 uA; the vb3 branch is merged into the replica branch to pay for it. Sigma over mean 1.86%, 13.70 mW at tt.
     - supply_current_spread (100 samples at tt; 2.62% on the capacitance extraction of the present drawing, out of reach with three recorded attempts), nf_mismatch and s11_mismatch (30 samples at ss_hot, on both extractions); power row
   * - D2
     - The vb3 source PMOS leaves saturation at ss, 1.62 V, 85 C with low resistors: 0.155 V against 0.2 V.
     - medium
     - vb3 is vb1 plus the drop of a current set by R_S in a resistor, so the shift no longer follows the resistor corner; its PMOS runs in weak inversion. 0.242 V at that crossing, 0.241 V at the worst of 16 crossings.
     - vb3_headroom at the five corners; vb3_headroom_mismatch (30 samples at ss_hot); the crossing in ``make crossings``, outside CI, since CI runs the five corners only
   * - D3
     - The drawn gate route can spend the whole noise margin, which a capacitance-only extraction cannot see; 5.23 dB at ss_hot left 0.27 dB.
     - medium
     - C_in 6 pF, C_B 1.6 pF, M1 and M2 of 210 fingers, R_D 110 ohm: 4.87 dB at ss_hot on the nominal schematic. Drawn: the script computes M1's whole gate resistance (0.936 ohm in 1.8 um fingers with grouped bus contacts) and M2's (0.837 ohm) from the drawn geometry with the kit's sheet and contact resistances, and the cost of 0.13 dB per ohm is added to the capacitance extraction's noise figure: 5.22 dB at ss_hot.
     - project rows nf_gate_resistance and gate_resistance on the extracted core; nf row
   * - D4
     - The kick bench's window (5 to 10 ns) sees the bias settling, not a slow common-mode tail, which grew after it at ss_cold.
     - medium
     - Four LNA copies (at rest, kicked at outp, at vb1 and by a supply dip), each response taken from the copy at rest, the window 600 to 700 ns over 0 to 100 ns after the kick.
     - kick row at every corner on the capacitance extraction; kick at the crossings in ``make crossings``
   * - D5
     - The start-up of the whole bias was not shown: a 1 ms ramp stopped on 'timestep too small' at ss_hot and three hot crossings.
     - medium
     - The well junctions of M3 and M4 are fixed capacitors in place of the kit's diode, which stalled the ramp. The biasstart bench ramps the whole LNA and also releases a copy from the dead state of the mirrors' cascode-bias loop.
     - bias_startup, bias_startup_alive and bias_restart rows at every corner; planted fault mirrors_startup_missing fails bias_restart
   * - E1
     - The vss return dropped 17 mV under M1 and M2 and not under the replica, so on the resistance extraction the branch current fell 16% (6.40 against 7.61 mA at tt).
     - high
     - The replica's source is tied on its own track to the middle of a met5 vss sheet where the returns of M1 and M2 meet, and M1 and M2 return through 9.6 um met3 to met5 columns onto that sheet; the sources sit about 1.5 mV above the pin. 7.75 mA on rc against 7.60 mA on c at tt; most of the difference is the replica net's own drop between where its gate joins and where vb1 and vb2 are taken (design notes, "Sensitivities of the rc noise figure").
     - supply_current row on the resistance extraction at tt (``signoff/lna_rc.toml``), within 2% of the capacitance figure; planted fault replica_tie_at_pin, a listed miss, because the return now leaves the tie's place about 1% of the current
   * - E2
     - Resistance in the drawn signal path cost about 3 dB of gain, 3 dB of noise figure and 3 deg of phase on the resistance extraction, which the capacitance extraction cannot see.
     - high
     - The RF rows are judged on the resistance extraction too. Each net's cost was measured by shorting its extracted resistance in a copy (design notes); the vss return (E1), a 6 um rfin route and R_F's legs with their own heads took the noise figure at ss_hot from 8.26 to 7.06 dB. M1's and M2's gate-bus contacts drawn in groups, so that Magic no longer lumps each bus at one node, took it to 6.03 dB and brought both imbalances inside their limits; three wiring attempts (M3's and M4's source strips, rfin's via4 and route, wider vss columns) and the 1.8 um fingers of E4 to 5.57 dB, against 5.5 (design notes, "The drawing after the noise, phase and wiring changes"). M1, M2 and the replica in low-Vt devices took it to 5.26 dB, and 5.16 to 5.38 dB over 30 samples (design notes, "Low-Vt M1 and M2").
     - gain, s11, nf, nf_margin, amplitude_imbalance, phase_imbalance and stability rows in ``signoff/lna_rc.toml`` at the five corners; nf and nf_mismatch are met; nf_margin is pending there (5.26 dB against 5.2), with seven recorded attempts (``doc/attempts/nf_rc_wiring_*.md``)
   * - E3
     - Phase imbalance reached 5.23 deg at ff, 1.62 V, -40 C with resistors high and MIMs low.
     - high
     - Crossings with resistors and MIMs apart are in the list. C_O, 15 fF across the outn side's R_D, delays outn, and a smaller C_C4 holds the amplitude: 4.45 deg on rc at that crossing (was 6.17), 3.58 deg on c. The amplitude on c there rose to 0.46 dB at 3 GHz, with some samples above 0.5 dB. With the low-Vt M1 and M2, C_O is 1.8 um (about 8 fF): 3.39 deg on rc and 2.73 deg on c at that crossing, and 0.29 dB of amplitude on c.
     - ``make crossings`` (sparam on the resistance extraction) and the 30 samples at ff_cold_1v62_rhigh_clow, outside CI (design notes, crossing table)
   * - E4
     - The noise margin was spent once the rows judged apart were combined: the worst of 30 samples at ss_hot plus the drawn gate's cost gave 5.49 dB.
     - medium
     - The sampled row at ss_hot judges the noise figure with the drawn gate's cost on the capacitance extraction, and the resistance extraction's own netlist, which carries the gate, on every sample. On rc nothing is added: Magic's netlist carries the buses, their contacts and the fingers' poly (each finger at a quarter of its resistance, more than the twelfth it has, so nothing is missing). M1 and M2 in 1.8 um fingers regained 0.23 dB at ss_hot: 5.38 dB at worst of 30 samples on c with the gate's cost; in low-Vt devices 5.22 dB on c and 5.38 dB on rc.
     - nf_mismatch rows of both configurations, met on both
   * - E5
     - A quarter of the typical samples draw more than 14 mW.
     - medium
     - The datasheet states how many of the 100 samples at tt draw more than 14 mW as operating-point power.
     - ``make datasheet`` from a whole run
   * - E6
     - vb3 headroom fell to 0.191 V at fs, 1.62 V, 85 C with low resistors.
     - low
     - xrshift went from 25 to 23 kohm: 0.225 V there, 0.282 V at worst of 30 samples at ss_hot. With the low-Vt M1 and M2, 0.288 V there and 0.325 V at worst of 30 samples at ss_hot.
     - vb3_headroom at fs_hot_1v62_low and sf_hot_1v62_low in ``make crossings``; vb3_headroom and vb3_headroom_mismatch rows
   * - E7
     - The out-of-reach records of the supply-current spread were not files, so the row was not measured.
     - medium
     - Each attempt is a committed record in ``doc/attempts/``, which the row names.
     - supply_current_spread row, measured and printed in every ``signoff run``
   * - E8
     - The noise listing dropped any element whose name extends another's (rw1 swallowed rw10).
     - low
     - Whole names are matched; an element's parts are its name and one more field.
     - ``tests/test_measure.py`` with rw1, rw10 and rw100
   * - G1
     - Every change of step drains vb3 and pulls d1 and d2 under M1 and M2: about 2.2 pC of switched gates and C_C against vb3's 4 pF, a dip of 0.3 V at ss_cold (hand).
     - high
     - The switched feeds take their bias from vb3buf, a follower of vb3 (19.5 uA at tt) with 14.5 pF of MIM on its output (``circuit/follower.sp``), which also feeds the fixed parts; vb3 itself biases only the replica cascode and the follower's input. gain_ctrl walks half a unit a clock.
     - step_vb3_dip and step_d1_headroom rows: the step-change bench on the capacitance extraction at the five corners, both directions between high gain and -12 dB, gain_ctrl's RTL through d_cosim driving the kit's inverters
   * - G2
     - The step moves the outputs' DC level by up to 0.3 V, which reaches the mixer gate through its 1 pF and 21 ns feed: 0.24 V of common mode for a 5 ns change (hand).
     - high
     - The change is walked: eight units, half a unit a clock at 125 MHz (16 clocks to -12 dB), the twin taking over a clock before its partner lets go; a unit a clock gave 127 mV at ss_hot (design notes, "The gain-step walk").
     - step_mixer_cm and step_walked rows of the step-change bench; the settling record of ``make records`` at tt (design notes)
   * - G3
     - A quarter of the current at the output gives about -10 dB, not -12, and each ohm in a tap route moves the step 0.24 dB.
     - medium
     - The units were sized on the rc extraction (15 um fixed part and 45 um of units a side), and tapn and tapp are drawn as mirror images on met5.
     - step_6db, step_12db and step_flatness rows on rc at the five corners (``signoff/lna_rc.toml``)
   * - G4
     - The NF budgets of the steps left out R_D's noise and the split current's, which the step does not divide.
     - medium
     - Limits of 7.5 dB at -6 dB and 11.5 dB at -12 dB; the noise bench lists each unit's and R_D's share at 5 GHz in every step (the datasheet's breakdown).
     - nf_step_6db and nf_step_12db rows on rc at the five corners
   * - G5
     - The feedback current moves with the step, which could take a band edge of S11 to -6 dB.
     - medium
     - S11 is judged in every step; the steps improve it (about -10.5 dB worst at -6 dB against -8.4 dB in high gain, both at ss_hot on rc).
     - s11_step row on rc at the five corners
   * - H1
     - The low step loses the centring of the imbalance: C_O and C_C4 centre high gain through R_D's voltage, which falls with the step.
     - high
     - The twins' C_C4 is 12% larger than their C_C3 and the larger C_B centres the phase: 0.37 to 2.66 deg in the steps on rc. The fixed part, the only output device at -12 dB, has its own C_C4, 75% smaller than C_C3, which centres that step's amplitude as far as the corners allow, and the units' output devices' 20% smaller C_C4 gives high gain back: 1.07 dB at worst at -12 dB and 0.60 dB at -6 dB (1.74 and 0.84 dB before), both at ff_cold. The rest is not centred: the common-mode current at the taps meets half the primary's reactance in the uncoupled halves of "frost-balun architecture" ("What every bench shares"), and its rise across the band is the same whatever the core's elements; four attempts are recorded.
     - amplitude_imbalance_step (pending), phase_imbalance_step, s11_step and stability_step rows on rc at the five corners; 30 samples in the -12 dB step at ff_cold_1v62_rhigh_clow in ``make records`` (design notes)
   * - H2
     - The planned unit sizes put the low step outside its window (-13.6 dB at a = 0.2 on rc).
     - high
     - a = 0.25 at -12 dB and 0.5 at -6 dB, sized on rc: -11.86 to -12.61 dB and -6.28 to -6.52 dB at the five corners; the twins' L of 0.16 holds the supply current within 1.1% in the steps.
     - step_6db, step_12db, supply_current_step rows on rc; planted fault fixed_part_small (the fixed part at 6 fingers) fails step_12db
   * - H3
     - A reset in a low step switches every unit at once: about 0.3 V at the mixer gate and d1 under M1's Vdsat.
     - high
     - The reset is for power-up only and selects high gain at once; a return to high gain in use is code 00 with a load, which walks. The datasheet's pin table says so.
     - the reset record of ``make records`` at ss_cold and ss_hot (design notes, "Reset in a step"); logic_reset row
   * - H4
     - The 125 MHz clock has harmonics in band, and no bench sees them.
     - medium
     - gain_ctrl has its own supply pins (dvdd, dvss) and a clock gate of the kit's cells that stops its registers between walks.
     - logic_bench row (the bench checks that the gated clock is idle between walks); the recorded transient of the routed logic waits for its drawing, which is pending
   * - H5
     - A step-change transient on rc does not fit the CI time.
     - medium
     - The step-change bench runs on the capacitance extraction with no tone and a coarse step; settling with a tone is a record of ``make records`` at tt.
     - the timed whole ``.ci/run`` (design notes, "Time of a CI run")
