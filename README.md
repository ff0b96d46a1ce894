# ocarina-lna

ocarina-lna is a 2.4 GHz low-noise amplifier for the receive path of a SKY130 ISM-band radio. It is hard IP: a two-stage single-ended cascode with lumped matching and its own constant-gm bias, designed at transistor level in ngspice on the sky130A PDK. Its input device is sized by noise-matched sizing from the project's own gm/ID and noise tables, and source degeneration then brings the input resistance to 50 ohm. The coils are lumped models with a Q of 10 at 2.44 GHz and sit outside the core, as do the matching and decoupling MIM capacitors.

```
 rf_in ─ Cdc ─ Lg ─ Rg1 ─┬─ g1 ┌──────────── lna_core ─────────────┐
                         │     │ input_cascode   M1 + M3 ── d1 ─────┼─ interstage network ─ Rg2 ─┐
                        s1 ─ Ls│ gain_cascode    M2 + M4 ── d2 ─────┼─ output network ─ rf_out   │
                         │     │ bias_ref   beta multiplier         │   g2 ◄────────────────────┘
                        vss    │ bias_dist  replicas and feeds      │
                               └────────────────────────────────────┘
```

## Results at the typical corner

Every figure below is from the schematic (not yet extracted) at tt, 1.8 V and 27 C, printed by `make` (the testbenches rf, tone, startup and output through `signoff sim signoff/lna.toml BENCH --corner tt`).

| figure | value | specification |
|---|---|---|
| S21 at 2.44 GHz | 15.2 dB | 12 to 18 dB |
| NF at 2.44 GHz, 290 K source | 3.05 dB | at most 4.5 dB |
| S11, 2.40 to 2.48 GHz | -15.0 dB | at most -7 dB |
| S12, 2.40 to 2.48 GHz | -32.2 dB | at most -30 dB |
| S22, 2.40 to 2.48 GHz | -4.35 dB | at most -10 dB (stretch, not met) |
| Rollett K, 0.1 to 10 GHz, lowest | 2.30 | above 1 |
| \|Delta\|, 0.1 to 10 GHz, highest | 0.998 | below 1 |
| transducer gain of a -30 dBm tone | 15.2 dB | 12 to 18 dB |
| supply current | 8.4 mA | at most 11 mA |
| drain load at d2 | 215 ohm | at least 160 ohm (project row) |

The figures at every corner, the corner spread and the open items are in doc/design_notes.rst and signoff/pending. The input 1 dB compression point is a row of the model, which is not built yet. The power sweep (`make sweep`, schematic) gives -14.5 dBm at tt.

## Ports

| port | direction | description |
|---|---|---|
| rf_in | input | 50 ohm RF input, DC-blocked inside |
| rf_out | output | 50 ohm RF output, DC-blocked inside |
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | substrate and return, at most 0.1 nH to the RF ground of the board |

Note that vss is the return of both RF ports. Its inductance to the board's RF ground adds to the source degeneration and couples the output back to the input, so the IP is specified with at most 0.1 nH there (for example an exposed pad with several down bonds). Every testbench places 0.1 nH and 0.05 ohm in that return and 0.5 ohm and 1 nH in the supply.

## Using it

You need the machine's ngspice, Magic, netgen, KLayout and the sky130A PDK under `PDK_ROOT`, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off tool. The design is signed off only where the last line of `signoff run` reads SIGNOFF PASS. Until then it ends in SIGNOFF OPEN, with every open item on signoff/pending.

```
make        # the typical-corner testbenches and their table
make test   # the unit tests, then signoff run on every configuration in signoff/
```

Other targets: `make tables` writes the gm/ID, fT and noise-parameter tables of nfet_01v8 to build/tables, and `make sweep` runs the transistor-level power sweeps of the LNA and of the gain stage at tt, ss_cold and ff_cold. The block testbenches are in benches/blocks.toml, for `signoff sim benches/blocks.toml BENCH --corner CORNER`, and benches/crossings.toml adds three crossings of the ranges to the same testbenches.

## Files

| folder | contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and the top level lna.spice |
| benches/ | ngspice testbenches and the scripts that reduce their output |
| ocarina/ | the RF measurement code (S-parameters, K, Delta, NF, tone amplitude) |
| scripts/ | sizing tables, power sweep and the results table |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, their cases, and the planted faults |
| doc/ | design notes and the design review |
