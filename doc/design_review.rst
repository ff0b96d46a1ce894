Design review
=============

The plan was reviewed twice against the requirements alone, by reading and hand calculation, before any circuit was simulated, and the landed circuit was reviewed once more before the core was drawn. The plan of the second release (a return pin for Ls, power-down and the differential variant) was reviewed a fourth time against the requirements and the landed figures, the plan of the third release (the enable input at CMOS levels, the model's reflections and S22) a fifth time, the plan of the fourth release (the differential variant's immunity, common mode, balance and current over mismatch) a sixth time, and its parts B and C (the variant's drawn core with the LEF abstracts, and its model, views and datasheet) a seventh time. Each fault below was shown with a failing case, and the plan was fixed without easing a limit. The last column names the test or run that covers the fault and whether it has been run.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The noise reference was set with the source resistor's own ``temp``. In ngspice-45 that resistor is noisy at its temp plus 27 C, so the source made 317 K of noise at every corner and a true 4.75 dB would print 4.50 dB.
     - high
     - Both port resistors are noiseless and the RF code adds a 290 K source, F = 1 + Sin / (4 k T0 Rs).
     - The RF code tests run a matched 6 dB pad in ngspice at -40, 27 and 85 C and expect F = 1 + 3T/290 within 0.02 dB. The rf testbench takes ``nf_db`` the same way. Both run in CI.
   * - 2
     - Compression. Stage 1 near -20 dBm with the gain stage at -5 dBm output gives a cascade of -22.5 dBm at tt and -23.5 dBm at a 17 dB corner, below the -22 dBm limit.
     - high
     - The cascade is budgeted at its worst corners. The gain stage is sized for at least 0 dBm output P1dB into at least 186 ohm, and S21 is centred at 14.5 dB. A transistor-level power sweep comes with the first circuit.
     - The power sweep (``make sweep``, outside CI) with its results in the design notes, and the ip1db and model_s21 rows of the model testbench at every corner in CI. The model drives stage 2 with stage 1's compressed output.
   * - 3
     - A constant-gm reference gives 0.65 to 0.8 of the typical currents at ss_cold and 1.3 to 1.5 at ff_hot, so a gain-stage window of 2.0 to 3.0 mA cannot hold.
     - medium
     - Every current budget is set at its worst corner (gain stage at least 3 mA at ss_cold), and the supply limit is checked at tt.
     - The idd row at tt, and ``i1_ma`` and ``i2_ma`` printed by the startup testbench at every corner in CI.
   * - 4
     - An output network designed for exactly 160 ohm at tt gives 138 ohm when cap_mim_m3_1 runs 12% high at the ss corners.
     - medium
     - The output network is designed for at least 186 ohm at tt.
     - The project's own row load (``output.load_ohm`` at least 160 ohm) at every corner in CI.
   * - 5
     - The gate feed's noise current sees the source branch, so a 10 kohm feed adds 0.06 to 0.08 to F, three to four times its share.
     - medium
     - The g1 feed is at least 40 kohm of res_high_po.
     - The rf testbench's ``nf_db`` at every corner in CI, with the feed in the netlist.
   * - 6
     - The kit's nfet_01v8 has no gate resistance and the extraction is C only, so M1's 2 to 9 ohm of gate resistance would appear in no NF figure.
     - medium
     - A lumped gate resistance from the finger layout stands at g1 and g2 in the top netlist and stays after extraction. Fingers are at most 5 um and contacted at both ends.
     - The rf testbench's ``nf_db`` at every corner in CI.
   * - 7
     - With 0.5 mA of bias the reference devices are small, and 20 mismatch samples spread S21 by 1 to 2 dB.
     - medium
     - The beta multiplier has K = 8 and at least 3 um2 of gate per NMOS, the bias may take 1 mA, and S21 is centred in its window.
     - The s21_mismatch and nf_mismatch rows, 20 fixed seeds at tt, in CI.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 8
     - The testbenches grounded vss ideally. The package return is in series with Ls, so 1 nH there would add about 130 ohm to Re(Zin), and every row would still pass.
     - high
     - Every testbench returns the IP's vss to the ports' ground through 0.1 nH and 0.05 ohm, and Ls is sized with that return included. The port table gives the return that the design assumes.
     - Every testbench of the whole LNA in CI.
   * - 9
     - The start-up row asks for 2.75 mA, so a reference hung at a third of its current would pass, and no testbench compared the currents after a ramp with the operating point.
     - high
     - The startup testbench compares both stage currents, 5 us after a fast and a slow ramp, with its own operating point.
     - The project's own row settle (at most 10%) at every corner in CI.
   * - 10
     - A replica of M2 with 2.5 um2 of gate at M2's density draws about 2.4 mA, which breaks the 1 mA bias budget and the 11 mA supply limit.
     - medium
     - The replica of M2 is one finger of 2.5 um, 1 to 20 of M2, below the plan's area floor, and sits over a replica of M2's degeneration. Its mismatch is shown by the 20-seed rows, where S21 spans 14.8 to 15.7 dB.
     - The idd row at tt and the s21_mismatch row in CI.
   * - 11
     - A symmetric pad is unchanged by a port swap, so the port-swap test could not catch swapped S11 and S22.
     - medium
     - A two-port with four different S-parameters (unequal resistors and a transconductor) is checked in both port orders against its nodal solution.
     - The RF code tests in CI.

Third review
------------

The third review read the landed circuit's netlists and the S-parameters of every corner, cross-checked with scikit-rf, which gave the same S-parameters, K and Delta to the printed digits.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - S21 spanned 12.85 dB (ss_hot) to 16.97 dB (ff_cold), 4.1 dB against the plan's 2 dB, with 0.85 dB to spare at ss_hot before extraction lowered it. The gain peak sat at 2.30 GHz at both ss corners.
     - medium
     - The spread was split by corner parameter and by stage. The output network is tuned above the band, so the high MIM capacitance of the slow corners pulls it back toward 2.44 GHz, and the interstage load trims the gain. After extraction S21 spans 13.69 to 16.36 dB.
     - The s21 row at every corner in CI, on the extracted core. The parameter split and the crossings are recorded in the design notes.
   * - 13
     - K was lowest at the top of the sweep, 1.59 at 10 GHz at ff_cold and still falling. Above 10 GHz it fell to 0.48, and the extracted core then gave K below 0 from 8 GHz up.
     - high
     - The rf testbench sweeps to 20 GHz and the RF code gives mu beside K. Cdc moved behind Lg, so that its bottom plate no longer ties rf_in to vss. The drawn strips keep drain and source metal apart, and d2 is damped above the band by 54 fF and 102 ohm.
     - The project's row k_wide (K at least 1 from 0.1 to 20 GHz) at every corner in CI, and the RF code's known-answer test of mu in CI.
   * - 14
     - S12 was -31.75 dB at ff_cold, 1.75 dB inside its limit and set by the shared 0.1 nH return, and coupling in the layout between the output and g1 would add to it.
     - medium
     - d2 and g1 leave the core from opposite edges, 180 um apart, and d1 and g2 from the bottom edge. The damping of the decoupling was raised to 4 ohm. After extraction S12 is at most -32.96 dB, so no separate return was needed.
     - The s12 row at every corner in CI, on the extracted core.
   * - 15
     - Start-up was shown only from 0 V, so a reference that falls into its zero-current state during a supply dip would pass.
     - medium
     - The startup testbench dips the supply to 0.6 V for 2 us after the fast ramp has settled and compares both stage currents with the operating point 5 us after the supply returns.
     - The project's row settle at every corner in CI, which now includes the dip.
   * - 16
     - Mismatch was run at tt only, while gain and NF are worst at ss_hot and gain and stability at ff_cold.
     - low
     - The 20-sample rf testbench was run once at ss_hot and at ff_cold on the extracted core. Every sample holds every row there.
     - A run outside CI, recorded in the design notes. The locked mismatch rows stay at tt in CI.

Fourth review
-------------

The fourth review read the second-release plan against the specification and the figures of the landed design, for faults in ordinary operation, at the limits, at changes of mode and against the budgets. Its first draft gave the single-ended IP a low-power pin and the differential variant a nominal mode of 22 mA. Cases 18, 19 and 21 belong to the differential variant, and are covered by its configuration, signoff/lna_diff.toml, whose core is still schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - The package return. With 0.2 nH in the one vss return the rf testbench gave K of 0.47 at ff_cold, and with Ls split off onto a return of its own, 0.15 nH in each return still left K at 1.41. The amplifier oscillates with an ordinary package error.
     - high
     - Ls returns through a pin of its own (vss_in), and a row holds K above 1 to 20 GHz with 0.15 nH in each return. The differential variant takes the signal current out of the return.
     - The project's row k_package (package testbench, K from 0.1 to 20 GHz with 0.15 nH in each return) at every corner in CI, and the integration table of the datasheet (vss return of 0, 0.1, 0.15 and 0.2 nH at tt and ff_cold, run by ``make datasheet``).
   * - 18
     - Common-mode stability of the differential variant. With both halves on one vss the common-mode half sees twice the pin's inductance, 1 nH for a 0.5 nH pin, with the full single-ended gain in the loop, so the common-mode two-port oscillates at ff_cold.
     - high
     - The two Ls meet at a node that returns to vss through Rcm or a tail device, which the differential current does not cross. Rcm is sized for common-mode K above 1 with 0.5 nH at ff_cold, and its DC drop is checked for headroom at ss_cold and 1.62 V.
     - The variant's rows cm_k and cm_delta (rf testbench, common-mode two-port from 0.1 to 20 GHz with 0.5 nH in the vss return, and in vss_in too since the fourth release) at every corner in CI. Run first at ff_cold, the plain split gave a common-mode K of -0.98. A resistor needed about 60 ohm, whose drop left M1 in triode, so the common mode returns through a 2 nH coil, and K is at least 1.023. The planted fault common_coil, which enters that coil as 2 pH, failed cm_k until the fourth release, whose coupled pairs and return pin keep the common mode stable without the coil, and it now stands on signoff/pending as a listed miss.
   * - 19
     - Supply current of the differential variant. Two halves at the single-ended currents draw 2 x (3.4 + 4.2) + 0.8 = 16 mA at tt, and a 22 mA row would double the specification's 11 mA.
     - high
     - The variant is held to 11 mA at tt. Its halves run at a low-power bias point (gain stage near 1.5 to 2 mA, interstage load near 100 ohm), which the 3 dB of input P1dB gained by splitting the input power allows.
     - The locked idd row of the variant at tt in CI (10.43 mA, and 10.02 mA since the fourth release), and its power sweep (``make sweep_diff``, outside CI, recorded in the design notes). The halves ran stage 1 at 3.0 mA (2.75 mA since the fourth release) and the gain stage at 1.9 mA at tt, with an interstage load of 118 ohm.
   * - 20
     - A low-power point of the single-ended IP. NF at ss_hot reaches 4.5 dB at a gain-stage current of 1.84 to 2.0 mA, where the supply is 6.25 to 6.35 mA and the input P1dB at ss_cold falls to about -21.5 to -22 dBm. No low-power point near 6 mA meets every limit.
     - high
     - The single-ended IP has no low-power pin. Its new mode is power-down, which eases no row, and the low-power point moves to the halves of the differential variant.
     - The project's power-down rows of the powerdown testbench (supply current with enable low, wake-up, enable held at vdd/2) at every corner in CI.
   * - 21
     - NF of the differential variant in ngspice. With the two inputs driven by plus and minus one volt, F - 1 reads four times too small, so a pair of 6.02 dB pads would print 2.43 dB.
     - medium
     - The input source is the differential EMF, split by noiseless sources of plus and minus one half behind noiseless 50 ohm resistors, and NF is referred to a 100 ohm source at 290 K.
     - The known-answer tests of the differential NF in tests/test_rf_diff.py. A pair of matched pads with a loss of exactly 4 reads 6.02 dB at 290 K, the same pads driven by plus and minus one read 2.43 dB, and the variant's rf testbench draws its source as the first.

Fifth review
------------

The fifth review read the plan of the third release (the enable input at CMOS levels, the model's reflections and S22) against the specification and the figures of the second release, for faults in ordinary operation, at the limits, at changes of mode and against the budgets. Two scratch runs of the rf testbench checked the causes named in cases 22 and 25.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - S22 is a tuning miss, not a resistance miss. The drain load of 380 ohm already holds the coil's loss, and the port wants about 581 ohm at d2 against about 850 ohm behind it, which alone would give -15 dB. The output network was tuned above the band on purpose, so at ff_cold the susceptance error at d2 is about 1.6 mS against 1.36 mS of load, and no resistor does better than about -6.7 dB there. Centring the network alone would take the ff_cold seeds past 18 dB.
     - high
     - S22 is budgeted from the complex admittance at d2 at both band edges and both MIM corners. The output network is centred, and the extra gain of the fast corners is taken by a loss that is largest there, with the interstage load trimmed again. S21 keeps 0.3 dB to each limit over 20 seeds at ss_hot and ff_cold, or the stretch row stays unmet with its analysis.
     - The stretch row s22 and the locked S21 rows at every corner in CI, and the project's row load. The output network was centred and loaded at d2 with 600 ohm of res_high_po in the first recorded attempt, and S22 is now at most -11.1 dB in band at every corner. The 20-seed runs of the rf testbench at ss_hot and ff_cold were run once outside CI and are recorded in the design notes.
   * - 23
     - Shunt feedback around the gain stage. Its admittance at d2 is Gf (1 + gm Zs), and with Zs near 73 - j133 ohm at g2 a 2 kohm resistor adds about 1.0 - j0.95 mS, which doubles the tuning error of case 22 and moves with gm over the corners. Its Miller load at g2 costs stage 1 about 1.5 dB and raises NF at ss_hot. Placed in the matching cell, it would be counted twice by the model, whose block decks each hold the whole cell.
     - medium
     - Feedback is not used. The loss sits at d2 in the output network.
     - The nf and model_s21 rows at every corner in CI. No feedback is placed, so the case has no circuit of its own to test.
   * - 24
     - The enable pin at a valid low. A threshold of 0.42 vdd puts a valid low of 0.35 vdd (0.63 V at tt, 0.69 V at 1.98 V) on an input NMOS whose threshold is lower, so the landed 1.1/0.15 um device would draw about 17 uA at tt and 100 uA at ff_hot, against off rows of 1 and 10 uA. The powerdown testbench drove enable to 0 V only, and the enable testbench read only the rising crossing.
     - medium
     - The input inverter is built from long devices. The off rows are also taken with enable held at 0.35 vdd, and the threshold is taken rising and falling on the whole LNA, with its 20 mV margin checked over 20 seeds at tt.
     - The project's rows off_low_tt and off_low (enable held at 0.35 vdd, powerdown testbench) and threshold_low and threshold_high (threshold testbench, rising and falling on the whole LNA) at every corner in CI. The 20-seed run of the threshold testbench at tt was run once outside CI and is recorded in the design notes.
   * - 25
     - The model's reflections. The blocks coupled through vdd (about 4.4 ohm at 2.44 GHz, set by the decoupling's damping), and no block deck carries a neighbour on vdd, so no tuning of the model could bring the vector difference of S22 under 0.03. With vdd tied ideally to the ports' ground, S21 moved by about 0.3 dB and S22 by about 1.2 dB, the size of the model's error.
     - medium
     - Each coil's supply end is decoupled apart inside the matching cell, so that no loop between the stages passes through vdd, and the model is compared with the transistors on all four S-parameters.
     - The project's rows model_s11 and model_s22 (model testbench, vector difference in band at most 0.03) and the locked model_s21 at every corner in CI. The planted fault shared_feed, which feeds both coils from one bypassed node, must fail model_s22.

Sixth review
------------

The sixth review read the plan of the fourth release against the specification, the landed netlists of the differential variant and its design notes, by reading and hand calculation. Its first draft gave the variant a switched low-power mode with rows of its own, a larger M2 replica for the current over mismatch, and three common-mode candidates.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 26
     - Low-power rows under the locked limits. A mode at 8 dB of Sdd21 and 5.5 dB of NF fails the locked s21 and nf rows at every corner, which make no exception for a mode. By hand, 4 of 7 M1 units and 2 of 4 M2 units give about 5.8 mA at tt and take 5 to 6 dB off Sdd21. Held to every locked row, a mode could shed only about 1 mA.
     - high
     - No switched low-power mode. The variant's bias point is the low-power point, within 11 mA at tt and over mismatch, under every locked row.
     - The locked idd row and every locked row of signoff/lna_diff.toml at every corner in CI. The variant has no mode pin, so there is no mode to test.
   * - 27
     - Current over mismatch. The worst of 20 seeds at tt was 0.82 mA above the 10.43 mA nominal, and 2 seeds were above 11 mA. The M2 replica at the plan's 2.5 um2 and L = 0.15 um would draw 0.54 mA more, and every seed above the mean would fail.
     - high
     - The replicas keep their size class and the nominal moves. The M1 replica takes 8 units into 5 fingers (1 to 14) instead of 7 into 4 (1 to 17.5), which brings the nominal to 10.02 mA at tt. The cost was recorded: 0.12 dB of NF at ss_hot (3.40 dB), 0.46 dB of Sdd21 there, and a gain of 0.18 dB of input P1dB at ss_cold (-20.53 dBm, ``make sweep_diff`` on the networks of the earlier release).
     - The project's row idd_mismatch (startup testbench, every one of 20 seeds at tt at most 11 mA, 9.24 to 10.77 mA on the schematic core and 9.36 to 10.51 mA on the extracted core of part B) and the locked idd row in CI. The power sweep at ss_cold (``make sweep_diff``, outside CI) reads -20.37 dBm on the final circuit, recorded in the design notes with the three attempts.
   * - 28
     - Common-mode candidates. A resistor pair across the outputs with a load at its midpoint shows the common mode R + 2 Zmid, never less than the differential R. A resistor across Lcm lowers the common-mode degeneration and raises Scc21.
     - medium
     - No midpoint load. Coupled coil pairs (k = 0.5) in the interstage and output networks lower Scc21. Of the three candidates for the common-mode K with 1 nH of return, the resistor across Lcm lowered K to 0.90 at ff_cold, the pairs alone met 1 nH but fell to 0.30 at 1.5 nH, and a return pin of its own for Lcm (vss_in) holds K above 1 to 3 nH in each return at every corner, so the variant has that pin.
     - The project's rows scc21 (at most 0 dB, goal -6 dB as a stretch row), cm_k and cm_delta (rf testbench, 0.5 nH in each return) and cm_k_package and cm_delta_package (package testbench, 1 nH in each return) at every corner in CI. The candidates were run on the package testbench at ff_cold and are recorded in the design notes.
   * - 29
     - Coupled-pair loss. Setting the differential Q of a pair with k = 0.5 to 10 gives 12.9 ohm a winding, where a winding of Q 10 has 8.6 ohm, so the common mode sees Q 3.3 instead of 5.0, and Scc21 and the common-mode K would read better than a drawn pair gives.
     - medium
     - ip/coil_pair.spice takes a parameter of every testbench, pair_q, for the two models. The rf testbench sweeps both with one seed, and every row takes the model that is worse for it: each winding at Q 10 for Scc21, the common-mode K and Delta, the conversion and the balance, and the differential inductance at Q 10 for Sdd21, NF, Sdd11, Sdd22, the differential-mode K and the immunity. The coupling factor is 0.5.
     - The rows named in the fix, at every corner in CI (the seed rows at tt), each on its model. The winding model's Sdd21 is printed beside (winding_s21_db), 16.67 dB at most over 20 seeds at ff_cold outside CI.
   * - 30
     - A one-sided slip escapes once Scc21 falls. Sdc21 is Scc21 times half the gain difference of the halves, so the conversion row loses a slip as Scc21 falls.
     - medium
     - A row on the output balance, Sdd21 over Scd21, at least 30 dB over 20 seeds at tt, with a planted one-sided slip. The output pair also divides a slip ahead of d2 (one half's interstage load at 101 ohm reads 45.2 dB), so the planted slip sits in the output network.
     - The project's row balance (rf testbench, 20 seeds at tt, at least 48.99 dB on the schematic core and 50.29 dB on the extracted core of part B) in CI, and the planted fault output_block, the n half's output series MIM at the DC block's size, which reads 26.73 to 27.16 dB on a copy and must fail balance in the fault check.

Seventh review
--------------

The seventh review read parts B and C of the fourth release (the variant's drawn core with the LEF abstracts of both cores, and the variant's model, views and datasheet) against the specification and the plan alone, by reading and hand calculation. The cases below are those of parts B and C, which are built. Case 33 is covered here for its compression part. Its two-tone check of IIP3 comes with the next part.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - Extraction redraws the current seeds. The extracted netlist holds other instances than the schematic (each finger a device of its own), so the fixed seeds give a new sample, and every redrawn layout takes that chance again. Over 100 seeds at tt the schematic core gave a mean of 10.05 mA and a sigma of 0.32 mA, so the mean plus 3 sigma was 11.00 mA, and a fresh draw of 20 seeds exceeded 11 mA about 3% of the time.
     - medium
     - The supply is designed for a mean plus 3 sigma of at most 11 mA over 100 seeds at tt on the extracted core. The drawn core joins both halves' replicas, which raises the M1 replica's gate area by 60% and doubles the M2 replica's, and the copies into the M1 replicas (12 units) with the lift resistor set M1 at 2.61 mA a half, for 9.94 mA at tt. The cost is recorded in the design notes.
     - The project's row idd_mismatch (startup testbench, every one of 20 seeds at tt at most 11 mA) on the extracted core in CI, and ``make seeds_diff`` (100 seeds at tt, outside CI), which prints the mean, the sigma, the mean plus 3 sigma and the highest seed: a mean of 9.98 mA, a sigma of 0.31 mA, a mean plus 3 sigma of 10.90 mA and a highest seed of 10.66 mA on the extracted core, recorded in the design notes.
   * - 32
     - The model fault. A slip inside a block appears in both the model's block runs and the transistor testbench, so model_s21 barely moves and a fault aimed at it would not fail. Ten model runs on the extracted core were estimated to take CI to about 35 minutes at 4 minutes a model corner.
     - medium
     - The planted fault interstage_unit leaves out the second unit of each half's interstage load, so each d1 sees 237 ohm instead of 118 ohm. It is aimed at the project's row ip1db_ss_cold, the model's input P1dB held at ss_cold alone against the specification's -22 dBm, so the fault runs one corner of the model. On a copy it reads -22.60 dBm there, while model_s21 stays at 0.02 dB. One corner of the variant's model takes 2.2 minutes at tt (one job, extracted core), so its five corners and the fault's one fit the CI budget.
     - The fault check of signoff/lna_diff.toml in CI, which must fail ip1db_ss_cold. CI's wall time on a clean clone, with the time of each configuration, is recorded with each release.
   * - 33
     - Compression from a half circuit without returns. The gain pair's second-order current is common mode and flows in Lcm and the returns, which a differential-mode half circuit drops. With 1 nH in each return the third-order term of M2 rises by about a third and IIP3 falls about 1.3 dB (0.5 dB at 0.5 nH).
     - medium
     - The variant's model takes each stage pair's compression from a stepped-tone transient of the pair in place, driven in antiphase from a 100 ohm source, with Lcm and both returns at the testbenches' 0.5 nH. The gain pair is driven at each gate with its own half's stage 1 output, harmonics included, so the common-mode second harmonic reaches it as in the amplifier. The model prints each stage's contribution (stage1_ip1db_dbm, stage2_op1db_dbm). Its two-tone check of IIP3 comes with the next part.
     - The locked row ip1db (model testbench) at every corner in CI, and ``make sweep_diff`` outside CI, whose input P1dB at ss_cold with 0.5 and 1 nH in each return is set against the model's in the design notes, against a budget of 0.5 dB.
   * - 34
     - Views at 100 ohm tested where they cannot be wrong. A differential pad has its optimum noise source at 100 ohm, so its 6.02 dB reads right whatever Rn is, and a view with Rn normalised to 50 ohm, or renormalised twice, passes a test of the header and the grid.
     - medium
     - The view tests write known answers whose optimum lies away from the reference and read them back from the file's numbers: a 50 ohm series resistor at 290 K, which reads F = 1 + R/Rs (1.76 dB from 100 ohm and 3.01 dB from 50 ohm) at either reference, and the differential pad's S-parameters and noise parameters, also through scikit-rf. The Touchstone writer takes Gamma_opt from Y_opt, because the resistor's optimum is an open circuit.
     - tests/test_views.py in CI, which must also reject a view with Rn normalised to 50 ohm under a 100 ohm option line and one renormalised twice, for both known answers, and shows that the pad from 100 ohm alone misses the first.
   * - 35
     - LEF abstracts open to routing. An obstruction on drawn metal only leaves met5 and every gap on li1 to met4 free for a router, and a digital net on met5 over one half's g1 couples about 0.3 fF into about 0.4 pF, a 1.4 mV step on one input only.
     - medium
     - scripts/lef.py writes each core's abstract from its GDS with one obstruction over the whole outline on li1 to met5 and each PIN a 1 um stub on its labelled metal at the edge where its net leaves the core.
     - tests/test_lef.py in CI, which checks on both cores that each layer's obstruction and the pin stubs cover the outline and that every pin reaches the boundary, and must refuse a LEF with a hole in its met5 obstruction and one whose pin stops short of the edge (tests/cases/lef_met5_hole.lef and lef_short_pin.lef). signoff's lef check judges both abstracts in signoff/lna_core.toml and signoff/lna_diff_core.toml.

Found after release
-------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 36
     - S21 of 11.45 dB at ss with low res and cap, 1.62 V and 85 C, with M2 near triode.
     - medium
     - vc2 at 0.973 of vdd instead of 0.9 gives 13.44 dB.
     - Corner ss_hot_lowrc of signoff/lna.toml, every row, in CI.
   * - 37
     - A 0.35 vdd enable low was claimed at no corner, and fails at sf, 1.62 V and -40 C.
     - low
     - Both documents narrow it to six corners and advise 0 V.
     - No test. Threshold rows hold the six corners.
