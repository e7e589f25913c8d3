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

Every figure below is from the schematic (no layout is drawn yet), with estimated wiring capacitance, gate resistance, MIM bottom plates and well junctions, the coils of `bench/fixture.sp` and the mixer load on both outputs. The worst corner of the five is given. Each comes from `signoff sim signoff/frost-balun.toml BENCH`, which runs the bench at every corner of the specification, and the sampled rows from the same command with the fixed-seed samples that the configuration gives (100 at tt, 30 at ss_hot).

| figure | limit | result | corner | bench |
|---|---|---|---|---|
| differential gain, least in 3.0 to 5.0 GHz | at least 8 dB | 19.98 dB | ff_cold | sparam |
| S11, largest in band | at most -7 dB | -7.77 dB | ss_hot | sparam |
| S11, worst of 30 mismatch samples | at most -7 dB | -7.62 dB | ss_hot | sparam |
| noise figure, largest in band | at most 5.5 dB | 4.87 dB | ss_hot | noise |
| noise figure, worst of 30 mismatch samples | at most 5.5 dB | 4.96 dB | ss_hot | noise |
| noise figure at tt (stretch) | at most 4 dB | 3.85 dB | tt | noise |
| amplitude imbalance, largest in band | at most 0.5 dB | 0.25 dB | ss_hot | sparam |
| phase imbalance, largest in band | at most 5 deg | 2.32 deg | ff_cold | sparam |
| phase imbalance at 4 GHz, mean plus and minus 3 sigma, 100 samples | within 6 deg | -1.90 to -1.49 deg | tt | mismatch |
| total power | at most 14 mW | 13.70 mW | tt | tran |
| supply current, sigma over mean of 100 samples | at most 2% | 1.86% | tt | operating |
| transient gain of a 4 GHz tone | at least 8 dB | 21.31 dB at tt, 20.60 dB worst | tt, ff_cold | tran |
| stability factor mu, 0.1 to 20 GHz | above 1 | 1.46 | ss_hot | sparam |
| kick decay ratio (600 to 700 ns over 0 to 100 ns after the kick) | at most 0.1 | 0.016 | ss_hot | kick |
| reference current after a 1 ms ramp over a 1 ns step | 0.95 to 1.05 | 0.988 to 1.002 | all | startup |
| supply current after a 1 ms ramp of the whole LNA over its operating point | 0.98 to 1.02 | 1.0001 to 1.0002 | all | biasstart |
| vb3 200 us after a start from the dead cascode-bias loop, over its operating point | 0.98 to 1.02 | 1.000 | all | biasstart |
| headroom across the vb3 source PMOS | at least 0.2 V | 0.276 V nominal, 0.264 V worst of 30 samples | ss_hot | operating |
| IIP3 (stretch) | at least -10 dBm | -3.74 dBm | tt | iip3 |

The same benches were run at 16 corner crossings outside CI (`make crossings`), where every row holds; the design notes give the figures. The model agreement row is not met yet, because the model bench is not written. The core is not drawn yet. `signoff/pending` lists what is still open.

## Getting started

You need ngspice 45, the sky130A PDK under `$PDK_ROOT`, Python 3 with the packages in `requirements.txt`, and the sign-off command `signoff`, which runs the benches at the corners and judges every row. Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

    python3 -m pip install -r requirements.txt
    make typ        # S-parameters, .noise and imbalance of the whole LNA at 1.8 V, 27 C, as a table
    make test       # the measurement code's tests

`make corners` runs every bench at the five corners, with the fixed-seed mismatch samples of the sampled rows. `make crossings` runs the benches of each block at the corner crossings of `bench/crossings.toml`, which CI does not run, since CI holds to the specification's five corners. `make layout`, `make post`, `make model` and `make datasheet` are not written yet. `.ci/run` is what CI runs: it installs the packages, runs `make test`, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending`.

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
| bench | the ngspice decks that signoff runs, `fixture.sp` with the coils and the mixer load, and `crossings.toml`, the corner crossings of `make crossings` |
| frost_balun | measurement code (`measure.py`), the input-network equations (`model.py`) and the `make typ` table |
| signoff | the locked limits, the project's configuration and `pending` |
| tests | pytest cases of the measurement code, their inputs in `tests/cases`, planted faults in `tests/faults` |
| doc | design notes and the design review table |
