# ocarina-lna

ocarina-lna is a 2.4 GHz low-noise amplifier for the receive path of a SKY130 ISM-band radio. It is hard IP: a two-stage single-ended cascode with lumped matching and its own constant-gm bias, designed at transistor level in ngspice on the sky130A PDK, with its core drawn by a gdstk script. Its input device is sized by noise-matched sizing from the project's own gm/ID and noise tables, and source degeneration then brings the input resistance to 50 ohm. The coils are lumped models with a Q of 10 at 2.44 GHz and sit outside the core, as do the matching and decoupling MIM capacitors. Each drain coil is fed from vdd through a bypassed supply node of its own, so the stages do not couple through vdd. A differential variant, lna_diff, is built from the same blocks (see below).

```
 rf_in ─ Lg ─ Cdc ─ Rg1 ─── g1 ┌──────────── lna_core ─────────────┐
                               │ input_cascode   M1 + M3 ── d1 ────┼─ interstage network ─ Rg2 ─┐
 vss_in ─ Ls ────────────── s1 │ gain_cascode    M2 + M4 ── d2 ────┼─ output network ─ rf_out   │
                               │ bias_ref   beta multiplier        │   g2 ◄─────────────────────┘
 enable ─────────────────────► │ power_down pull-up and buffer     │
                               │ bias_dist  replicas and feeds     │
 vdd, vss ──────────────────── │                                   │
                               └───────────────────────────────────┘
```

## Results

Every figure below is from the extracted core (capacitance only) with the off-core networks as schematic, or, where marked model, from the model of blocks simulated on it, printed by `make datasheet`, which runs `signoff sim signoff/lna.toml BENCH` for the named testbench at the corners of each row. The worst corner is the worst of tt, ss_cold, ss_hot, ff_cold, ff_hot and ss_hot_lowrc. The last is a crossing of the ranges that signoff/lna.toml holds to every row: slow transistors with low resistors and capacitors at 1.62 V and 85 C, where the low resistors raise both stage currents on the low supply.

| figure | tt | worst corner | specification |
|---|---|---|---|
| S21 at 2.44 GHz (rf) | 15.67 dB | 13.44 dB at ss_hot_lowrc, 16.42 dB at ff_cold | 12 to 18 dB |
| NF at 2.44 GHz, 290 K source (rf) | 2.75 dB | 3.37 dB at ss_hot | at most 4.5 dB |
| S11, 2.40 to 2.48 GHz (rf) | -11.27 dB | -10.59 dB at ss_cold | at most -7 dB |
| S12, 2.40 to 2.48 GHz (rf) | -43.23 dB | -42.79 dB at ff_cold | at most -30 dB |
| S22, 2.40 to 2.48 GHz (rf) | -19.84 dB | -10.95 dB at ss_hot | at most -10 dB (stretch) |
| Rollett K, 0.1 to 10 GHz, lowest (rf) | 7.03 | 6.76 at ss_cold | above 1 |
| Rollett K, 0.1 to 20 GHz, lowest (rf) | 2.35 | 2.16 at ss_hot | at least 1 (project row) |
| Rollett K to 20 GHz with 0.15 nH in each return (package) | 1.82 | 1.68 at ss_hot | above 1 (project row) |
| \|Delta\|, 0.1 to 10 GHz, highest (rf) | 0.998 | 0.998 | below 1 |
| transducer gain of a -30 dBm tone (tone) | 15.64 dB | 13.36 dB at ss_hot_lowrc | 12 to 18 dB |
| supply current (startup) | 8.42 mA | | at most 11 mA, at tt |
| start-up current, lower of two ramps (startup) | 8.42 mA | 5.68 mA at ss_cold | at least 2.75 mA |
| drain load at d2 (output) | 208 ohm | 193 ohm at ss_cold | at least 160 ohm (project row) |
| supply current with enable at 0 V (powerdown) | 0.55 uA | 1.10 uA at ff_hot | at most 1 uA at tt, 10 uA at every corner (project rows) |
| supply current with enable at 0.35 vdd (powerdown) | 0.66 uA | 1.57 uA at ff_hot | at most 1 uA at tt, 10 uA at every corner (project rows) |
| enable threshold above 0.35 vdd, rising or falling (threshold) | 126 mV | 44 mV at ss_cold | at least 20 mV (project row) |
| enable threshold below 0.5 vdd, rising or falling (threshold) | 140 mV | 61 mV at ff_hot | at least 20 mV (project row) |
| stage currents 5 us after enable rises (powerdown) | within 0.04% | within 0.46% at ss_hot | within 10% (project row) |
| enable held at vdd/2, supply above operating point (powerdown) | -0.001 mA | 0.001 mA at ff_hot | at most 0.5 mA (project row) |
| input P1dB at 2.44 GHz (model) | -15.8 dBm | -18.2 dBm at ss_cold | at least -22 dBm |
| model S21 against the transistors (model) | 0.14 dB | 0.27 dB at ff_hot | at most 1 dB |
| model S11 and S22 against the transistors, largest vector difference in band (model) | 0.010, 0.011 | 0.016, 0.013 at ff_hot | at most 0.03 (project rows) |

The [datasheet](doc/datasheet.rst) gives every row at the typical and the worst corner, the curves, the model and an integration table for your pad and package. The crossings of the ranges, the corner spread and the comparison of the model with the transistors are in doc/design_notes.rst, and the open items in signoff/pending. The model's input P1dB is 0.2 to 0.3 dB above the transistor-level power sweep (`make sweep`, extracted core), which gives -16.1 dBm at tt and -18.5 dBm at ss_cold.

## Layout

![The drawn core](doc/lna_core.png)

The core (both cascodes, the bias and its power-down) is 288.6 by 125.1 um. `make layout` builds it into build/layout/lna_core.gds with its LEF abstract, build/layout/lna_core.lef, and `make picture` redraws the picture above from it. signoff/lna_core.toml signs the core off alone: zero DRC errors in Magic and KLayout, an LVS match, a LEF abstract true of its layout, and the start-up of the core on its extracted netlist (5.70 mA at ss_cold, from `signoff run signoff/lna_core.toml`). In signoff/lna.toml the core is simulated from its extracted layout.

| core port | layer | edge |
|---|---|---|
| g1, s1 | met3, met2 | left |
| d1, g2 | met3 | bottom |
| d2 | met2 | right |
| vdd | met3 | top |
| enable | met3 | left |
| vss | met1 | bottom, and the guard ring around the core |

Each LEF abstract has a PIN for every port, a stub 1 um deep on its metal at the edge where the net leaves the core, and one obstruction over the whole outline on li1, met1, met2, met3, met4 and met5, the stubs aside. Your router can therefore reach every pin but cross no part of the core, where a net over g1 or s1 would couple straight into the input. Place the core's ports on the edges named above and route to the stubs.

![The drawn core of the differential variant](doc/lna_diff_core.png)

The differential variant's core is 293.6 by 150.2 um. Its two halves are mirror images about the vertical axis, each with the single-ended input and gain cascodes, and the shared bias sits above both, centred on the axis, with its mirror array, replicas and gate feeds in common-centroid or mirror-image placement. `make layout` builds it into build/layout/lna_diff_core.gds with its LEF abstract, build/layout/lna_diff_core.lef. signoff/lna_diff_core.toml signs it off alone as the single-ended core's configuration does (6.78 mA of start-up current at ss_cold, from `signoff run signoff/lna_diff_core.toml`), and in signoff/lna_diff.toml it is simulated from its extracted layout.

| core port | layer | edge |
|---|---|---|
| g1p, s1p | met3, met2 | left |
| g1n, s1n | met3, met2 | right |
| d1p, g2p, d2p, d2n, g2n, d1n | met3, met3, met4, met4, met3, met3 | bottom, in this order from the left |
| vdd | met3 | top |
| enable | met3 | left |
| vss | met1 | bottom, and the guard ring around the core |

## Ports

| port | direction | description |
|---|---|---|
| rf_in | input | 50 ohm RF input, DC-blocked inside |
| rf_out | output | 50 ohm RF output, DC-blocked inside |
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | substrate, bias, gain stage and decoupling return, at most 0.1 nH to the RF ground of the board |
| vss_in | ground | return of Ls alone, at most 0.1 nH to the RF ground of the board beside the input connector |
| enable | input | 1.8 V CMOS, static. High or unconnected: amplifier on. Low: power-down |

Ls returns through vss_in, so the input loop closes on the board without crossing vss, which carries the output current. Keep each return at or below 0.1 nH (for example a down bond of its own for vss_in and an exposed pad with several down bonds for vss). Every testbench places 0.1 nH and 0.05 ohm in each return and 0.5 ohm and 1 nH in the supply. With 0.15 nH in each return the amplifier stays stable to 20 GHz at every corner (the row k_package).

A weak pull-up (about 0.5 uA) holds an unconnected enable pin high, so you can leave the pin open if you do not need power-down. Drive it low from a 1.8 V CMOS output to power the amplifier down. At the six corners of the results above the pin reads every level up to 0.35 vdd as low and every level from 0.5 vdd as high. Its threshold lies between 0.377 and 0.470 vdd there, rising and falling, at least 43 mV inside that window (threshold testbench, extracted core), so enable held at vdd/2 reads as on. At slow NMOS with fast PMOS, 1.62 V and -40 C this fails, and a pin held at 0.35 vdd can leave the amplifier on, so drive enable to 0 V to power it down.

## Differential variant

lna_diff is the same amplifier as two halves driven in antiphase, for better immunity to coupling through the package. Only common-mode current flows in vss, so it tolerates 0.5 nH in each return. Each half reuses the single-ended stages and input network, and the halves share the bias reference, the enable buffer and the replicas. Both Ls meet at a common node that returns through a 2 nH common-mode coil (Lcm) to a pin of its own, vss_in, which the differential current never crosses. The feed coils at d1 and the output coils at d2 are coupled pairs (k = 0.5), wound so that the differential mode sees 12 and 8.4 nH and resonates in band, while the common mode sees a third of that and is not amplified. The halves run at a low-power point (2.6 mA in each input stage and 1.9 mA in each gain stage at tt) so that the variant meets the same 11 mA over mismatch. Its core is drawn (see the layout above).

```
 rf_inp ─ Lg ─ Cdc ─ Rg1 ─ g1p ┌──────── lna_diff_core ────────┐ d1p ─┐ coupled ─ Rg2 ─ g2p   d2p ─┐ coupled ─ rf_outp
 rf_inn ─ Lg ─ Cdc ─ Rg1 ─ g1n │ input_cascode x2              │ d1n ─┘ pair L1 ─ Rg2 ─ g2n   d2n ─┘ pair L2 ─ rf_outn
               s1p ─ Ls ─┐     │ gain_cascode x2               │
               s1n ─ Ls ─┴─ Lcm ─ vss_in                       │ ◄── enable
                               │ bias_ref, power_down          │
                               │ bias_dist_diff                │ ── vss
                               └───────────────────────────────┘
```

| port | direction | description |
|---|---|---|
| rf_inp, rf_inn | input | 100 ohm differential RF input, DC-blocked inside |
| rf_outp, rf_outn | output | 100 ohm differential RF output, DC-blocked inside |
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | substrate, bias, both halves' gain stages and the decoupling, at most 0.5 nH to the RF ground of the board |
| vss_in | ground | return of Lcm alone, at most 0.5 nH to the RF ground of the board |
| enable | input | as in the single-ended IP (drive it to 0 V to power down, see Ports above) |

Every figure below is from the extracted core (capacitance only) with the off-core networks as schematic, or, where marked model, from the variant's model of blocks simulated on it, printed by `signoff run signoff/lna_diff.toml`, which runs every testbench of the variant at the five corners and the rows over 20 mismatch seeds at tt. signoff's own table calls these rows "met on the schematic", because the coils and networks around the core stay schematic. Every testbench of the variant places 0.5 nH and 0.05 ohm in the vss and vss_in returns, except the package testbench, which places 1 nH in each. The S-parameters are mixed-mode, referred to 100 ohm differential and 25 ohm common mode, and NF is referred to a 100 ohm differential source at 290 K. The coils are lumped models with a Q of 10, and each coupled pair is modelled twice. The differential-mode rows and the immunity take the differential inductance at a Q of 10, and the common-mode, conversion and balance rows take each winding at a Q of 10, which damps the common mode less.

| figure | tt | worst corner | specification |
|---|---|---|---|
| Sdd21 at 2.44 GHz (rf) | 14.37 dB | 13.43 dB at ss_cold, 15.26 dB at ff_cold | 12 to 18 dB |
| NF at 2.44 GHz (rf) | 2.90 dB | 3.53 dB at ss_hot | at most 4.5 dB |
| Sdd11, 2.40 to 2.48 GHz (rf) | -10.37 dB | -10.04 dB at ss_cold | at most -7 dB |
| Sdd12, 2.40 to 2.48 GHz (rf) | -98.1 dB | -95.1 dB at ff_hot | at most -30 dB |
| Sdd22, 2.40 to 2.48 GHz (rf) | -19.03 dB | -11.14 dB at ff_cold | at most -10 dB (stretch) |
| K of the differential mode, 0.1 to 20 GHz (rf) | 5274 | 3421 at ff_hot | above 1 |
| Scc21 at 2.44 GHz (rf) | -23.2 dB | -22.1 dB at ff_cold | at most 0 dB, goal -6 dB (project rows) |
| K of the common mode, 0.1 to 20 GHz (rf) | 1.020 | 1.015 at ss_hot | above 1 (project row) |
| K of the common mode with 1 nH in each return (package) | 1.011 | 1.009 at ss_hot | above 1 (project row) |
| transducer gain of a -30 dBm tone (tone) | 14.31 dB | 13.31 dB at ss_cold | 12 to 18 dB |
| supply current (startup) | 9.94 mA | | at most 11 mA, at tt |
| start-up current, lower of two ramps (startup) | 9.94 mA | 6.75 mA at ss_cold | at least 2.75 mA |
| input P1dB at 2.44 GHz (model) | -17.6 dBm | -19.8 dBm at ss_cold | at least -22 dBm |
| model Sdd21 against the transistors (model) | 0.05 dB | 0.13 dB at ff_hot | at most 1 dB, goal 0.2 dB |
| model Sdd11 and Sdd22 against the transistors, largest vector difference in band (model) | 0.002, 0.003 | 0.007 at ff_hot, 0.003 at ss_hot | at most 0.03 (project rows) |

| figure, worst of 20 mismatch seeds at tt | variant | project row |
|---|---|---|
| supply current (startup) | 10.51 mA | at most 11 mA |
| Sdd21 over Scd21 at 2.44 GHz, the output balance (rf) | 50.3 dB | at least 30 dB |
| Sdd21 over Sdc21 at 2.44 GHz, the mode conversion (rf) | 51.2 dB | at least 30 dB |
| bounce rejection (immunity) | 52.2 dB | at least 30 dB, goal 40 dB |
| supply rejection (immunity) | 57.7 dB | at least 30 dB, goal 40 dB |

Over 100 mismatch seeds at tt the supply current has a mean of 9.98 mA and a sigma of 0.31 mA, so the mean plus 3 sigma is 10.90 mA, and the highest seed draws 10.66 mA (`make seeds_diff`, extracted core).

The immunity testbench runs three AC sweeps from 2.40 to 2.48 GHz with one mismatch seed. The first drives the input EMF alone, the second a source in series with the vss return at the board, and the third a source at the board supply, ahead of the chip's 0.5 ohm and 1 nH. A rejection is the gain from the input EMF to the output over the gain from the disturbance, the lowest in band, with the differential output for the variant. The single-ended IP carries no row on it, and its figures (`signoff sim benches/blocks.toml immunity --corner CORNER`, extracted core, without mismatch) show what the variant is for:

| rejection, lowest in band | single-ended, tt | single-ended, worst corner | variant, worst of 20 seeds at tt |
|---|---|---|---|
| bounce on the vss return | 3.67 dB | 3.27 dB at ff_cold | 52.2 dB |
| ripple on the board supply | 23.41 dB | 22.89 dB at ff_cold | 57.7 dB |

A bounce on the single-ended IP's vss is almost as strong at its output as a signal at rf_in. The variant turns the same bounce into a common-mode disturbance, which reaches the differential output only through the mismatch of the halves.

The variant's model (benches/diff/model.py) simulates its four block pairs alone at the corner, each as a four-port, reduces each to its differential-mode two-port at 100 ohm and cascades them with their noise in ocarina/model.py. Its compression comes from stepped-tone transients of each stage pair in place, with Lcm and both returns, because the pairs' second-order currents are common mode and flow there. The transistor power sweep (`make sweep_diff`, extracted core) reads -17.71 dBm at tt and -20.02 dBm at ss_cold, within 0.3 dB of the model, and -20.06 dBm at ss_cold with 1 nH in each return, 0.30 dB below the model.

The datasheet gives the variant's power-down and threshold figures, its model and its integration with a balun, and the design notes its bias, its common mode, its crossings and its seeds. signoff/lna_diff.toml includes the same locked limits as signoff/lna.toml, so every row of the specification judges the variant under the same name. It ends in SIGNOFF OPEN on one planted fault that no row catches any more (signoff/pending).

## Using it

You need the machine's ngspice, Magic, netgen, KLayout and the sky130A PDK under `PDK_ROOT`, Python 3 with pip, and `signoff`, the project's sign-off tool. `make` and `make test` install the Python packages that the project imports (NumPy, scikit-rf, gdstk, pytest and matplotlib) from requirements.txt, at the pinned versions listed there. `make picture` also needs the klayout Python module ($PYTHON_EXE has it). The design is signed off only where the last line of `signoff run` reads SIGNOFF PASS. Until then it ends in SIGNOFF OPEN, with every open item on signoff/pending.

```
make        # the typical-corner testbenches of both variants and their tables
make layout # both drawn cores and their LEF abstracts, into build/layout
make test   # the layout, the unit tests, then signoff run on every configuration in signoff/
```

Other targets: `make views` writes a Touchstone file of each model with its noise parameters at each corner to build/views, ten in all: ocarina_lna.CORNER.s2p at 50 ohm and ocarina_lna_diff.CORNER.s2p, the variant's differential mode, at 100 ohm. `make datasheet` runs every testbench of both variants at the corners of its rows and the integration cases, then redraws the datasheet's tables and plots in doc/ (run `make sweep` and `make sweep_diff` first, because the compression plots read them). `make tables` writes the gm/ID, fT and noise-parameter tables of nfet_01v8 to build/tables, and `make sweep` runs the transistor-level power sweeps of the LNA, of the input stage and of the gain stage at tt, ss_cold, ss_hot and ff_cold. `make sweep_diff` runs the power sweep of the differential variant at the same corners and again at ss_cold with 1 nH in each return, `make seeds_diff` its startup testbench over 100 mismatch seeds at tt, printing the mean, the sigma, the mean plus 3 sigma and the highest seed of its supply current (about 30 minutes on 5 cores), and benches/diff/crossings.toml holds the variant's crossings. The block testbenches are in benches/blocks.toml, for `signoff sim benches/blocks.toml BENCH --corner CORNER`, and benches/crossings.toml adds three crossings of the ranges to the same testbenches.

## Files

| folder | contents |
|---|---|
| ip/ | one SPICE subcircuit a block, and the top levels lna.spice and lna_diff.spice |
| layout/ | the gdstk scripts of both cores and their cells, and the PDK's devices they use |
| benches/ | ngspice testbenches and the scripts that reduce their output; benches/model holds the model's block decks and benches/diff the differential variant's testbenches, with its model's decks in benches/diff/model |
| ocarina/ | the RF measurement code (S-parameters, mixed-mode conversion, K, Delta, NF, tone amplitude) and the scikit-rf model |
| scripts/ | sizing tables, power sweep, the results table, the layout pictures, the LEF abstracts, the integration cases and the datasheet's tables and plots |
| signoff/ | the sign-off configurations of the LNA, of its core, of the differential variant and of its core, the locked limits and the pending list |
| tests/ | unit tests, their cases, and the planted faults |
| doc/ | the datasheet with its generated tables and plots, design notes, the design review and the pictures of both cores |
