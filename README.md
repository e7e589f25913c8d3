# frost-balun

frost-balun is a 3.0 to 5.0 GHz single-ended-to-differential low-noise amplifier on SKY130 for the receiver of a low-band UWB localization radio. It takes a single 50 ohm antenna input and drives the RF pair of a Gilbert mixer differentially. Transformer shunt-shunt feedback sets the wideband input match, a cross-coupled common-gate balancer forces the two output currents equal, two cascaded common-source stages give the gain, and a constant-gm reference biases everything. There is no trim.

```
 50 ohm      L_g        +------------------------ lna_core ---------------------------+
 EMF ---/\/\--UUU-- rfin|--C_in--g1--M1--d1--C_B--g2--M2--d2                           |
                        |        |        \              \                             |
                        |       R_F        M3 <-C_C x C_C-> M4    (balancer)            |
                   fb --|--------+          |                |                          |
                        |            outn --+--R_D-- tapn  tapp --R_D--+-- outp         |
                        |  mirrors: iref -> vb1, vb2, vb3 (decoupled)                  |
                        +---------------------------------------------------------------+
   secondary L2: fb .. vb1        primary L1: tapn .. (center tap = vdd) .. tapp
   reference: beta multiplier + start-up -> iref      outp, outn -> mixer RF pair
```

L_g and the transformer are off the core, as lumped coils with Q = 10 at 4 GHz, fixed in `bench/fixture.sp`. The design notes (`doc/design_notes.md`) give the reasons for the sizes and every failure met on the way.

## Results

Every figure below is from the schematic (no layout is drawn yet), with estimated wiring capacitance, gate resistance and well junctions, the coils of `bench/fixture.sp` and the mixer load on both outputs. The worst corner of the five is given. Each comes from `signoff sim signoff/frost-balun.toml BENCH`, which runs the bench at every corner of the specification.

| figure | limit | result | corner | bench |
|---|---|---|---|---|
| differential gain, least in 3.0 to 5.0 GHz | at least 8 dB | 18.5 dB | ff_cold | sparam |
| S11, largest in band | at most -7 dB | -7.85 dB | ss_hot | sparam |
| noise figure, largest in band | at most 5.5 dB | 5.23 dB | ss_hot | noise |
| noise figure at tt (stretch) | at most 4 dB | 4.13 dB, missed | tt | noise |
| amplitude imbalance, largest in band | at most 0.5 dB | 0.22 dB | ff_cold | sparam |
| phase imbalance, largest in band | at most 5 deg | 2.89 deg | ss_hot | sparam |
| phase imbalance at 4 GHz, mean plus and minus 3 sigma, 100 samples | within 6 deg | -2.71 to -1.60 deg | tt | mismatch |
| total power | at most 14 mW | 13.24 mW | tt | tran |
| transient gain of a 4 GHz tone | at least 8 dB | 19.48 dB at tt, 18.84 dB worst | tt, ff_cold | tran |
| stability factor mu, 0.1 to 20 GHz | above 1 | 1.66 | ss_hot | sparam |
| kick decay ratio | at most 0.1 | 0.0089 | ss_cold | kick |
| reference current after a 1 ms ramp over a 1 ns step | 0.95 to 1.05 | 0.99996 to 1.0002 | all | startup |
| IIP3 (stretch) | at least -10 dBm | -3.39 dBm | tt | iip3 |

The model agreement row is not met yet, because the model bench is not written. The core is not drawn yet. `signoff/pending` lists what is still open.

## Getting started

You need ngspice 45, the sky130A PDK under `$PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and the sign-off command `signoff`, which runs the benches at the corners and judges every row. Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

    python3 -m pip install -r requirements.txt
    make typ        # S-parameters, .noise and imbalance of the whole LNA at 1.8 V, 27 C, as a table
    make test       # the measurement code's tests

`make corners` runs every bench at the five corners and the 100-sample mismatch run at tt. `make layout`, `make post`, `make model` and `make datasheet` are not written yet. `.ci/run` is what CI runs: it installs the packages, runs `make test`, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending`.

## Ports

| port | direction | function |
|---|---|---|
| rfin | in | RF input, from the pad through L_g |
| outp, outn | out | differential output, to the mixer RF pair through 1 pF each |
| fb | in | top of the transformer secondary |
| vb1 | out | bias and AC ground of the secondary's other end (10 pF to vss inside) |
| tapp, tapn | out | ends of the transformer primary, whose center tap is vdd |
| vdd, vss | supply | 1.62 to 1.98 V |

## Layout of the repository

| folder | contents |
|---|---|
| circuit | one SPICE subcircuit a block: cs_stages, balancer, load, mirrors, reference, and lna_core and lna above them |
| bench | the ngspice decks that signoff runs, and `fixture.sp` with the coils and the mixer load |
| frost_balun | measurement code (`measure.py`), the input-network equations (`model.py`) and the `make typ` table |
| signoff | the locked limits, the project's configuration and `pending` |
| tests | pytest cases of the measurement code, their inputs in `tests/cases`, planted faults in `tests/faults` |
| doc | design notes and the design review table |
