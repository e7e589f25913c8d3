# frost-balun

frost-balun is a 3.0 to 5.0 GHz single-ended-to-differential low-noise amplifier on SKY130 for the receiver of a low-band UWB localization radio. It takes a single 50 ohm antenna input and drives the RF pair of a Gilbert mixer differentially. Transformer shunt-shunt feedback sets the wideband input match, a cross-coupled common-gate balancer forces the two output currents equal, two cascaded common-source stages give the gain, and a constant-gm reference biases everything. A gain step of 0, -6 or -12 dB for the following VGA steers part of the balancer's current past the load, set by a two-bit code through a small logic block, `gain_ctrl`. There is no trim.

```
 50 ohm      L_g        +------------------------ lna_core -------------------------------+
 EMF ---/\/\--UUU-- rfin|--C_in--g1--M1--d1--C_B--g2--M2--d2                               |
                        |        |        \              \                                 |
                        |       R_F        M3 <-C_C x C_C-> M4    (balancer: fixed part     |
                   fb --|--------+          |                |     and 8 units a side,     |
                        |                   |  twins         |     each an output device   |
                        |            outn --+--R_D||C_D--tapn tapp--R_D||C_D--+-- outp     |
                        |                        (twins drain into the taps)              |
                        |  mirrors: iref -> vb1, vb2, vb3; follower: vb3 -> vb3buf         |
                        |  unit switches: vb3buf or vss to each gate feed                 |
                        +-----------------^--------------------------------------------+
                                          | en_out_n[7:0], en_tap_n[7:0]
   gain_ctrl (dvdd, dvss): clk, rst_n, code[1:0], load -> busy, and the enables through
   the kit's inverters (sky130_fd_sc_hd__inv_2)
   secondary L2: fb .. vb1        primary L1: tapn .. (center tap = vdd) .. tapp
   reference: beta multiplier + start-up -> iref      outp, outn -> mixer RF pair
```

L_g and the transformer are off the core, as lumped coils with Q = 10 at 4 GHz, fixed in `bench/fixture.sp`. The design notes (`doc/design_notes.md`) give the reasons for the sizes and every failure met on the way.

## Results

The core is drawn (`layout/lna_core.py`). Every row is judged on its capacitance extraction (c) by `signoff run signoff/frost-balun.toml`, and the RF rows and the gain step's rows on its resistance-and-capacitance extraction (rc) by `signoff run signoff/lna_rc.toml`, each with the reference from its schematic, the coils of `bench/fixture.sp` and the mixer load on both outputs. Every figure takes the antenna pad with no pad or ESD capacitance, and vdd (with the center tap of L1) and vss ideal at the core's pins. A pad of 300 fF takes S11 past its limit at ss_hot, and 0.5 nH in each of vdd and vss takes the phase imbalance past its limit there, so you must absorb the pad's capacitance into the input match and keep the supply and ground returns well below that. No bench simulates either case. The figures below are from the whole runs of those two configurations in `.ci/run` on a fresh clone of commit a66c9b5, the drawing as it now stands; each gives the worst of the five corners, or the corner named. A dash means that the row is not judged on that view.

| figure | limit | c | rc | corner | bench |
|---|---|---|---|---|---|
| differential gain, least in 3.0 to 5.0 GHz | at least 8 dB | 20.16 dB | 19.16 dB | ss_hot | sparam |
| S11, largest in band | at most -7 dB | -7.90 dB | -8.36 dB | ss_hot | sparam |
| S11, worst of 30 mismatch samples | at most -7 dB | -7.60 dB | -8.13 dB | ss_hot | sparam |
| noise figure, largest in band | at most 5.5 dB | 4.78 dB | 5.37 dB | ss_hot | noise |
| noise figure with 0.13 dB per ohm of drawn gate resistance (c only; the rc netlist carries the gate) | at most 5.5 dB | 5.01 dB | - | ss_hot | noise |
| noise figure, worst of 30 mismatch samples (c with the gate's cost) | at most 5.5 dB | 5.18 dB | 5.53 dB, not met (pending) | ss_hot | noise |
| noise figure at tt (stretch) | at most 4 dB | 3.72 dB | 4.19 dB | tt | noise |
| M1's whole gate resistance, from the drawn geometry | at most 1 ohm | 0.936 ohm (M2 0.837 ohm), drawn | - | all | noise |
| amplitude imbalance, largest in band | at most 0.5 dB | 0.45 dB (ff_cold) | 0.39 dB (ss_hot) | | sparam |
| phase imbalance, largest in band | at most 5 deg | 2.24 deg (ff_hot) | 0.44 deg (ss_hot) | | sparam |
| phase imbalance at 4 GHz, mean plus and minus 3 sigma, 100 samples | within 6 deg | -1.86 to -1.09 deg | - | tt | mismatch |
| stability factor mu, 0.1 to 20 GHz | above 1 | 1.38 | 1.77 | ss_cold | sparam |
| supply current | 7.44 to 7.74 mA on rc | 7.59 mA | 7.71 mA | tt | operating, sparam |
| total power | at most 14 mW | 13.66 mW (13.75 mW in the -6 dB step) | - | tt | tran |
| supply current, sigma over mean of 100 samples | at most 2% | 2.58%, not met (out of reach, three records) | - | tt | operating |
| transient gain of a 4 GHz tone | at least 8 dB | 20.82 dB at tt, 20.55 dB worst (ss_hot) | - | | tran |
| kick decay ratio (600 to 700 ns over 0 to 100 ns after the kick) | at most 0.1 | 0.072 | - | ss_hot | kick |
| reference current after a 1 ms ramp over a 1 ns step | 0.95 to 1.05 | 0.988 to 1.002 (schematic, reference only) | - | all | startup |
| supply current after a 1 ms ramp of the whole LNA over its operating point | 0.98 to 1.02 | 1.0001 to 1.0003 | - | all | biasstart |
| vb3 200 us after a start from the dead cascode-bias loop, over its operating point | 0.98 to 1.02 | 1.000 | - | all | biasstart |
| headroom across the vb3 source PMOS | at least 0.2 V | 0.347 V nominal, 0.331 V worst of 30 samples | - | ss_hot | operating |
| IIP3 (stretch) | at least -10 dBm | -4.95 dBm (-4.19 dBm in the -12 dB step, a record) | - | tt | iip3 |
| model gain at 4 GHz less the transistors' gain | at most 1 dB | 0.32 dB (model against c; 0.30 dB in the steps) | - | ss_hot | model |
| gain_ctrl's bench against its reference model, and unknown outputs after reset | 0 and 0 | 0 failures in 124,717 checks, 0 unknowns (RTL and synthesised netlist) | - | - | gain_ctrl |
| the -6 dB and -12 dB steps at 4 GHz | each within 1 dB | - | -6.28 to -6.52 dB; -11.86 to -12.61 dB | all | sparam |
| amplitude imbalance in the steps | at most 0.5 dB | - | 1.07 dB, not met (pending, four records) | ff_cold, -12 dB | sparam |
| vb3's dip, d1 over M1's Vdsat, and the mixer's common mode through a walk to -12 dB and back | at most 10 mV; above 0; within 100 mV | 0.41 mV; 104.1 mV (ss_cold); 84.2 mV (ss_hot) | - | all | stepchange |
| area of the drawn core (stretch, not bound) | none | 104,270 um2, drawn | | | |

On rc every specification row holds in high gain at the five corners, and in each step the step rows, S11, phase imbalance, mu, the supply current and the noise figure hold; three rows are missed and stand in `signoff/pending` with their attempts in `doc/attempts/`: the steps' amplitude imbalance (1.07 dB at ff_cold at -12 dB), three of the 30 noise samples at ss_hot (worst 5.53 dB, from a nominal 5.37 dB), and the project's nf_margin row (0.3 dB inside the noise limit), which its records show out of reach. The step costs high gain 0.11 dB of noise figure at ss_hot against 0.1 dB allowed (a project item in `signoff/pending`). The design notes ("The gain step") give the analysis. `signoff/lna_gatefix.toml` (`make gatefix`) simulates the rc netlist with each of M1's and M2's fingers a twelfth of its resistance, where Magic takes a quarter, and gives 5.31 dB at ss_hot. The core's own configuration, `signoff/core.toml`, passes DRC (the KLayout deck and Magic's full rules), LVS and its gain row on rc.

### Gain step

Each step on rc against high gain at the five corners (`signoff run signoff/lna_rc.toml` in the same CI run; the datasheet lists every corner). The receiver ranges by time of arrival, so the table gives the differential group delay in band and its change against high gain (1 ps is 0.3 mm of path).

| step | gain at 4 GHz, least | step at 4 GHz | tilt across 3.0 to 5.0 GHz | NF, largest | S11, largest | amplitude / phase imbalance, worst corner | group delay, mean in band | group delay change |
|---|---|---|---|---|---|---|---|---|
| high gain | 19.96 dB (ss_hot) | - | - | 5.37 dB (ss_hot) | -8.36 dB (ss_hot) | 0.39 dB (ss_hot) / 0.44 deg (ss_hot) | 81.9 to 112.6 ps | - |
| -6 dB | 13.55 dB (ss_cold) | -6.28 to -6.52 dB | 0.28 dB | 6.84 dB (ss_hot) | -10.47 dB (ss_hot) | 0.60 dB (ff_cold) / 1.01 deg (ff_hot) | 71.0 to 99.2 ps | 20.5 ps (6.2 mm), tt |
| -12 dB | 7.45 dB (ss_cold) | -11.86 to -12.61 dB | 0.39 dB | 9.46 dB (ss_hot) | -11.41 dB (ss_hot) | 1.07 dB (ff_cold) / 2.66 deg (ff_hot) | 60.3 to 86.9 ps | 36.4 ps (10.9 mm), tt |

A walk takes 10 clocks (80 ns) to -6 dB and 16 clocks (128 ns) to -12 dB at 125 MHz, and the output is within 0.01 dB of its final amplitude 150 ns after the walk's last clock (`make records`, tt, c). The supply current moves at most 1.1% in a step.

The datasheet, `doc/datasheet.md` (`make datasheet`), gives every row at each corner with its run, on both views, the gain step and gain_ctrl's pins and timing, the noise breakdown, the model's agreement and the plots. The supply-current spread is missed on c: the extraction gives each drawn finger of the M1 replica its own mismatch, and a large enough replica would need more power than the 14 mW limit leaves; three attempts are recorded in `doc/attempts/`. `signoff/pending` lists what is still open. The design notes give the figures at the 28 corners and crossings (`make crossings`).

![The drawn core: the mirrors with their filter capacitors below, the follower left of them, the RF block above with its pins on the top edge and the gain step's switches left of it](doc/lna_core.png)

The picture is the drawn core from `make png`: the mirrors and their nine filter MIMs at the bottom, the vb3 follower and its decoupling MIMs left of them, and above them the RF block, a mirror image about its vertical axis, with C_in at its foot, M1, C_B and M2 above it, the balancer's output rows over M1 and M2 with the twin rows above them, the C_C columns of both rows beside them, C_D, the R_D row and the pins on the top edge. The 16 switches of the gain step sit in a row left of the RF block, their enables on met2 lines from pins above the follower (named a bank at a time in the picture, since they are 0.7 um apart), and the feed bus's nested met2 lines run from them round the RF block to each unit's gate feed. The return of M1 and M2 drops down two columns beside C_in onto a met5 sheet over the right of the mirrors, which ends at the vss pin on the bottom edge.

## Getting started

You need ngspice 45 with d_cosim, Magic 8.3 (signoff runs it for DRC, LVS and the extractions, with the kit's technology), Icarus Verilog and yosys (for gain_ctrl), the sky130A PDK under `$PDK_ROOT`, Python 3.11 or later, and the sign-off command `signoff`, which runs the benches at the corners and judges every row. Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

1. Install the Python packages: `python3 -m pip install -r requirements.txt`.
2. Draw the core: `make gds`. It writes `build/layout/lna_core.gds` and, beside it, `lna_core.figures` with M1's and M2's whole gate resistance from the drawn geometry (`m1_gate_ohm` and `m2_gate_ohm`, which the noise bench's post step reads), and prints the two. Every run that simulates the LNA needs it.
3. Run the typical corner: `make typ`. It prints gain, S11, noise figure and imbalance of the whole LNA at 1.8 V and 27 C as a table, on the capacitance extraction, and leaves the three-port S-parameters as Touchstone in `build/signoff/frost-balun.sim.sparam/spec/sparam/tt/lna.s3p` (port 1 the pad, ports 2 and 3 outp and outn through the bench's 10 nF blocking capacitors, each output also loaded by the mixer, 50 ohm).
4. Run the measurement code's tests: `make test`.
5. Run one bench at one corner while you work: `signoff sim signoff/frost-balun.toml sparam --corner tt` on the capacitance extraction, or `signoff sim signoff/lna_rc.toml noise --corner ss_hot` on the resistance extraction. Add `--samples 0` to leave out the mismatch samples of the sampled rows. Without it the rc example runs 31 simulations, the nominal one and the 30 mismatch samples of its sampled noise row: one run, `signoff sim signoff/lna_rc.toml noise --corner ss_hot --samples 0 -j 2`, took 36 s of wall time on a shared machine (13 s of extraction, 21 s of ngspice and 1 s of post step), so the 31 take about 6 minutes on 2 cores (`-j 2`), an estimate from that one run. The benches are listed in each configuration. When signoff says that a row is "met on the schematic" (in its output and its `spec/table.md`, with "schematic" in the netlist column of its `spec/values.csv`), it means the extraction of lna_core that the configuration names, capacitance or resistance, with the reference from its schematic: only the reference is a schematic. `--schematic` simulates lna_core's schematic instead.
6. Sign off: `signoff run signoff/frost-balun.toml` (every row of the specification on the capacitance extraction), `signoff run signoff/lna_rc.toml` (the RF rows on the resistance extraction), `signoff run signoff/lna_gatefix.toml` (the noise rows on the resistance extraction with M1's and M2's gate fingers as drawn, after `make gatefix`) and `signoff run signoff/core.toml` (DRC, LVS and the core's own gain row). Each takes minutes, so start it in the background.

The other targets:

| target | what it does |
|---|---|
| `make layout` | draws the core and runs signoff's DRC, LVS and resistance extraction on it (`signoff/core.toml`), leaving the extracted netlist in `build/extracted/lna_core.spice` |
| `make gatefix` | extracts the core on rc and writes `build/extracted/lna_core_gatefix.spice`, Magic's netlist with M1's and M2's gate buses on met1 and each finger a twelfth (`frost_balun/gatefix.py`), which `signoff/lna_gatefix.toml` simulates for the noise rows; run it before that configuration |
| `make post` | every bench at the five corners on the capacitance extraction |
| `make corners` | the same on the schematic |
| `make crossings` | the RF benches at the corner crossings of `bench/crossings.corners.toml` on the resistance extraction, and the rest on the capacitance extraction; CI does not run it, since CI holds to the specification's five corners |
| `make png` | draws `doc/lna_core.png` |
| `make model` | the model bench at tt, the mismatch bench's 100 samples there, and the model's long mismatch spread of the output imbalance at 4 GHz (10,000 samples, seed 1), which writes `build/model/phase_spread.txt`; not part of CI |
| `make logic` | gain_ctrl's self-checking bench and reset test in Icarus, on the RTL and on the netlist that yosys synthesises to the kit's sky130_fd_sc_hd cells (`logic/synth.tcl`); the `gain_ctrl` bench of `signoff/frost-balun.toml` runs it |
| `make logic-cosim` | gain_ctrl's RTL for ngspice's d_cosim (`build/logic/gain_ctrl_cosim.vvp`), which the step-change bench needs |
| `make records` | the records outside CI: a walk to -12 dB with a 4 GHz tone at tt (settling), a reset in the -12 dB step at ss_cold and ss_hot, IIP3 in the -12 dB step at tt, and 30 mismatch samples of the -12 dB step at ff_cold_1v62_rhigh_clow on rc; its last command ends in a failure, because that crossing's run judges every row there (design notes) |
| `make datasheet` | writes `doc/datasheet.md` and its plots from the last `signoff run` of both configurations (`build/signoff/frost-balun/` and `build/signoff/lna_rc/`), and stops with a message when an input of those runs is missing or garbled |

`.ci/run` is what CI runs. It installs the packages, runs `make test` and `make gds`, runs `signoff run` on each configuration in `signoff/` side by side, and prints `signoff/pending`.

## Ports

| port | direction | function |
|---|---|---|
| rfin | in | RF input, from the pad through L_g |
| outp, outn | out | differential output, to the mixer RF pair through 1 pF each |
| fb | in | top of the transformer secondary |
| vb1 | out | bias and AC ground of the secondary's other end (10 pF to vss inside) |
| tapp, tapn | out | ends of the transformer primary, whose center tap is vdd |
| en_out_n[7:0], en_tap_n[7:0] | in | each unit's output device (en_out_n low: on) and twin (en_tap_n low: on), from gain_ctrl's output inverters; both low for a unit only for the clock of its hand-over |
| iref | inside | 66 uA at tt from the reference into the mirrors' input diode; it joins the core to the reference inside `lna` and is not a pin of `lna` |
| vdd, vss | supply | 1.62 to 1.98 V; vss is the only ground of the RF core and taps the substrate |

gain_ctrl (`logic/gain_ctrl.sv`) takes clk (125 MHz), rst_n (asynchronous, active low, for power-up only: it selects high gain at once), code[1:0] (00 high gain, 01 -6 dB, 10 and 11 -12 dB) and load (code is taken on a rising clock edge while load is high), and drives busy (high during a walk) and the units' enables on its own supply and ground, dvdd and dvss. A change walks half a unit a clock: 10 clocks (80 ns) from high gain to -6 dB and 16 clocks (128 ns) to -12 dB; a return to high gain in use is code 00 with a load, which walks. The datasheet gives its pins and timing.

The drawn core has rfin, fb, vb1, tapn, outn, outp and tapp on met5 at its top edge, iref and vdd on met4 and vss on met5 at its bottom edge, each labelled on its metal. The vss pin sits below the RF block, at the foot of the met5 sheet that returns M1 and M2.

## Layout of the repository

| folder | contents |
|---|---|
| circuit | one SPICE subcircuit a block: cs_stages, balancer, load, mirrors, follower, reference, and lna_core and lna above them |
| logic | gain_ctrl in SystemVerilog, its self-checking bench and reset test, and the yosys script that synthesises it to the kit's cells |
| bench | the ngspice decks that signoff runs, `fixture.sp` with the coils, the mixer load and the step drivers of the decks without logic, the step-change deck with gain_ctrl's RTL through d_cosim (`stepchange.sp`, `gain_ctrl_cosim.sv`), the records of `make records` (`records.toml`, `settling.sp`, `resetstep.sp`), and the corner crossings of `make crossings` (`crossings.corners.toml`, run through `crossings.toml` on the capacitance extraction and `crossings_rc.toml` on the resistance extraction) |
| layout | `lna_core.py`, the klayout.db script that draws the core, and `lna_core.cell.toml`, the drawn core's views that both signoff configurations include, each with its own extraction |
| frost_balun | measurement code (`measure.py`), the nodal gain and noise model with Section II's closed forms (`model.py`), its bench (`modelbench.py`) and long mismatch spread (`spread.py`), the `make typ` table, the datasheet generator (`datasheet.py`) and the writer of a transistor-level copy of gain_ctrl's synthesised netlist (`logic_spice.py`, `make logic-spice`) |
| signoff | the locked limits, the project's configuration of the whole LNA on the capacitance extraction (`frost-balun.toml`), `lna_rc.toml` for the RF rows on the resistance extraction, `lna_gatefix.toml` for the noise rows with the gate buses as drawn, `core.toml` for the drawn core's DRC and LVS, and `pending` |
| tests | pytest cases of the measurement code, the model and the datasheet generator, their inputs in `tests/cases`, planted faults in `tests/faults` |
| doc | design notes, the design review table, the datasheet with its plots, and in `attempts/` the records of the attempts at a row that stays out of reach |
