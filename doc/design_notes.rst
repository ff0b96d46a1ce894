Design notes
============

The LNA is two single-ended cascode stages. The input cascode (M1 under M3) is noise-matched and inductively degenerated, and drives a resistive interstage load at d1. The gain cascode (M2 under M4) is resistively degenerated and drives the output L-network, which presents at least 186 ohm at d2 at tt. A constant-gm beta multiplier sets both stage currents through cascoded replicas. Every device is nfet_01v8 or pfet_01v8, resistors are res_high_po (the supply damping is res_generic_po), and capacitors are cap_mim_m3_1.

The core (both cascodes and the bias) is drawn, and every testbench of the whole LNA simulates it from its extracted layout (capacitance only) with the off-core networks as schematic. Each section says whether its figures come from the extracted core or from the schematic of an earlier stage of the design, and each figure names the testbench that printed it, run as ``signoff sim signoff/lna.toml BENCH --corner CORNER`` or, for the block testbenches, ``signoff sim benches/blocks.toml BENCH --corner CORNER``. The block testbenches (input_stage, gain_stage, bias) instantiate the blocks directly, so they run on the schematic.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - Device
     - Size (L = 0.15 um unless stated)
     - Operating point at tt
   * - M1
     - 70 fingers of 5 um, 350 um
     - 3.37 mA, 9.6 uA/um, VGS 0.78 V
   * - M3
     - 40 fingers of 5 um, 200 um
     - cascode, vc1 = 1.22 V
   * - M2
     - 20 fingers of 2.5 um, 50 um, 34 ohm of res_high_po under its source
     - 4.24 mA, 85 uA/um
   * - M4
     - 60 fingers of 2.5 um, 150 um
     - cascode, vc2 = 0.9 vdd
   * - Beta multiplier
     - K = 8, units of 4 fingers of 5 um at L = 0.3 um, PMOS mirror units of 20/1 um
     - 200 uA a branch
   * - Replica of M1
     - 4 fingers of 5 um (1 to 17.5) under a 2-finger replica of M3
     - 200 uA
   * - Replica of M2
     - 1 finger of 2.5 um (1 to 20) over 674 ohm, under a 3-finger replica of M4
     - 225 uA
   * - Input network
     - Lg 7.8 nH from rf_in, then Cdc 6.1 pF, Rg1 3.2 ohm, Ls 0.45 nH
     -
   * - Interstage
     - 12 nH shunt coil from vdd, 69 ohm load returned to vss through 10 pF, 0.5 pF to g2, Rg2 7 ohm
     -
   * - Output network
     - 7.5 nH shunt coil from vdd, 0.40 pF series MIM, 54 fF and 102 ohm from d2 to vdd
     - 380 ohm at d2
   * - Supply decoupling
     - 51 pF of MIM in series with 4 ohm of res_generic_po
     -

Sizing tables
-------------

``make tables`` sweeps nfet_01v8 at L = 0.15 um at tt in ngspice (scripts/tables.py) and writes build/tables/nfet_01v8_l0p15_dc.csv and build/tables/nfet_01v8_l0p15_noise.csv. The figures below are from that run.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - M1 at 3.5 mA on 350 um
     - 10.0 uA/um, VGS 0.770 V, gm/ID 14.2 /V, fT 31.1 GHz
   * - Peak fT
     - 87.4 GHz at 213 uA/um
   * - fT at M2's 85 uA/um
     - about 80 GHz
   * - Width for Re(Zopt) = 50 ohm at 10 uA/um, one multi-finger device
     - 95 um
   * - Noise parameters of 350 um at 10 uA/um
     - NFmin 0.26 dB, Rn 30.5 ohm, Zopt = 22.4 + j148 ohm

The tables show that in this PDK's model the real part of Zopt reaches 50 ohm at 95 um, not at the 350 um that a first estimate gives. Part of the model's noise comes from its fixed body-resistor network, which does not scale with the width. M1 was kept at 350 um because the total noise figure is lower there. The Rn of 30 ohm makes the penalty of Re(Zopt) = 22 ohm small, while a narrower M1 needs a larger Lg. At 180 um and the same 3.5 mA, Lg grows to about 16 nH, its loss share of F - 1 rises from 0.28 to 0.51, the stage NF rises from 1.91 dB to 2.34 dB, and Ls can no longer bring Re(Zin) down to 50 ohm (a scratch copy of the input_stage testbench with M1 at 180 um, tt, not committed). The noise-matched sizing therefore set M1's width together with the loss of the gate coil, which the plain Re(Zopt) = 50 ohm rule leaves out.

Note that ngspice run on its own picks the model bin of a multi-finger device by its total width unless it runs with ``ngbehavior=hsa``, as signoff's runs do. The table script sets it for its own runs.

Changes from the published design
---------------------------------

The design follows the two-stage cascode LNA of the paper on a 60 GHz two-stage single-ended cascode LNA in 65 nm CMOS (Section II and its parts A and B). These parts were changed.

- The mid-cascode inductors are dropped. At 2.44 GHz the cascode node pole lies near 10 to 13 GHz, far above the band.
- The MOM finger capacitors become cap_mim_m3_1, which has enough Q at 2.44 GHz and a model in the PDK.
- There is no deep n-well around the cascodes. The 1.8 V devices tolerate the supply without it, and its isolation cannot be shown with the PDK's models.
- The currents differ. The first stage runs at 3.5 mA and 10 uA/um, far below the minimum-noise density, because 350 um at that density would draw over 50 mA. The gain stage runs at 4.3 mA and 85 uA/um, below its peak-fT density, so that its gate voltage leaves room for its degeneration on a 1.62 V supply. The paper's second stage runs at its peak-fT density for gain, which this design does not need.
- The gain stage is degenerated by 34 ohm of res_high_po. This was not in the paper and is explained under the design failures below.

Corner spread and stability to 20 GHz
--------------------------------------

Every figure in this section is from the schematic, before the core was drawn, and was printed by the rf testbench (``signoff sim signoff/lna.toml rf --corner CORNER``) unless it names another testbench. The figures after extraction are under Results at the corners.

Stability above 10 GHz
   The rf testbench sweeps to 20 GHz. With Cdc next to rf_in, K fell to 0.48 at 12.3 GHz at ff_cold and stayed under 1 from 10.6 to 15 GHz, while the input reflected almost fully. The path was the 50 fF from rf_in to vss (Cdc's bottom plate and the route). The output current returns through the 0.1 nH package return, so vss moves with the output, and that capacitance fed the movement back into the input port. In a scratch copy of the rf testbench at ff_cold (not committed), K stayed above 1.8 to 20 GHz with the same capacitance tied to the testbench's ground instead of vss, and it fell below 1 again once 30 to 40 fF of rf_in was on vss. Cdc is therefore placed behind Lg, and only the route (an estimated 20 fF) is left on rf_in. The bottom plate of Cdc (68 fF) now sits at the gate side, where Lg isolates it from the port, and Lg was retuned from 8.8 to 7.8 nH and Ls raised from 0.4 to 0.45 nH for the match.

Supply damping
   The decoupling's damping resistor was raised from 1 to 4 ohm, near the 4.4 ohm characteristic impedance of the 51 pF and the 1 nH supply path. More of the output port's current then returns through the supply instead of vss, so S12 at tt fell from -31.2 to -32.0 dB and K on 0.1 to 10 GHz rose from 2.17 to 2.74 (with an earlier tuning of the output network).

Corner spread
   S21 spread over 4.1 dB before this change. Moving one corner parameter at a time from tt (a scratch configuration with corners of its own) gave these changes of S21:

   .. list-table::
      :header-rows: 1

      * - Parameter
        - Change of S21 (dB)
      * - ss, ff process
        - -0.17, +0.32
      * - -40 C, 85 C
        - +0.44, -0.46
      * - 1.62 V, 1.98 V
        - -0.69, +0.47
      * - res and cap high, low
        - -0.73, +0.44

   Every slow parameter lowers the gain, so the changes add up at ss_hot. The block testbenches (``signoff sim benches/blocks.toml input_stage`` and ``gain_stage``) place most of the spread in the gain stage, whose gain changed by -2.17 dB at ss_hot and +1.26 dB at ff_cold against -0.75 and +1.18 dB for the input stage into 50 ohm. The gm of M2 falls by 22% at ss_hot because M2 runs at 85 uA/um, far from the density of the constant-gm reference, and its degeneration and the load at d2 move with the corner too. Stronger degeneration does not help, because the 34 ohm itself rises by 14% at ss_hot.

   The output network is therefore tuned above the band (7.5 nH and 0.40 pF, 390 ohm at d2 at tt in the output testbench). The slow corners have high MIM capacitance, which pulls the network down toward 2.44 GHz and makes up for the lower gm of M2. The fast corners have low capacitance and move further from the band. The peak of S21 is at 2.74 GHz at ff_cold. The interstage load was raised from 62 to 65 ohm to restore the gain (69 ohm after extraction, see the design failures). Note that this relies on slow process coming with high capacitance, as it does in the corners. The extracted layout adds capacitance at d2, which also pulls the network toward the band.

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 before (dB)
     - S21 after (dB)
     - K to 20 GHz before
     - K to 20 GHz after
     - NF after (dB)
     - S11 after (dB)
     - S12 after (dB)
     - K to 10 GHz after
     - Load at d2 after (ohm)
   * - tt
     - 15.21
     - 14.97
     - 1.06
     - 1.68
     - 3.08
     - -14.79
     - -32.48
     - 2.62
     - 390
   * - ss_cold
     - 14.10
     - 15.00
     - 1.07
     - 1.76
     - 2.72
     - -13.05
     - -32.19
     - 2.81
     - 335
   * - ss_hot
     - 12.85
     - 13.76
     - 1.08
     - 1.81
     - 3.81
     - -13.51
     - -32.49
     - 3.53
     - 335
   * - ff_cold
     - 16.97
     - 15.02
     - 0.48
     - 1.50
     - 2.31
     - -14.60
     - -33.36
     - 2.05
     - 454
   * - ff_hot
     - 15.70
     - 13.88
     - 0.89
     - 1.58
     - 3.42
     - -15.38
     - -33.42
     - 2.53
     - 454

The load at d2 is from the output testbench. S21 now spans 13.76 to 15.02 dB. The tone testbench gives 13.71 to 15.00 dB, and the startup testbench gives 8.40 mA at tt with every stage current within 0.43% of its operating point. The centre at tt is 15.0 dB rather than 14.5 dB, because the hot corners sit 1.2 dB below tt, and a lower centre would take ss_hot under 13.5 dB.

Layout
------

``make layout`` runs layout/lna_core.py, which places three cells and wires them into lna_core, and writes build/layout/lna_core.gds. Each cell is drawn by its own script (layout/input_cascode.py, layout/gain_cascode.py and layout/bias.py) from the PDK's devices in layout/devices.py: multi-finger MOSFETs with a gate bus at both ends of the fingers, tap rings, straight res_high_po and cap_mim_m3_1. ``make picture`` draws doc/lna_core.png from the built GDS.

.. image:: lna_core.png
   :width: 100%

The core is 288.6 by 125.1 um. The bias runs along the top with its five 54 um MIMs in a row, and the device rows under them. The input cascode sits at the bottom left and the gain cascode at the bottom right, 180 um apart, so that d2 and g1 leave from opposite edges. Every cell has its own p+ tap ring on vss, and a guard ring on vss surrounds the core, so vss is one net tapped along every device row.

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Edge
   * - g1, s1
     - met3, met2
     - left
   * - d1, g2
     - met3
     - bottom
   * - d2
     - met2
     - right
   * - vdd
     - met3
     - top
   * - vss
     - met1
     - bottom, the guard ring

Matching
   The 33 PMOS mirror units of the reference and of both replica feeds sit in one array of 3 rows of 13 in one n-well, with a dummy at each end of every row. The pattern is point-symmetric about the middle unit, so each group (reference vbn side, reference vbp side, rep1 feed, rep2 feed) shares the array's centre. The beta multiplier's NMOS row reads sense device, dummy, four K-side units, the unit device, four K-side units, dummy. The replica of M1 sits beside M1 in its row and the replica of M3 beside M3, and the same holds for M2 and M4, with the same finger width and orientation.

Gate resistance
   Every gate finger is contacted at both ends. M1 and M2 have two rows of poly contacts on each bus, because one 152 ohm contact at each finger end was a third of M1's gate resistance. From the drawn gates (48.2 ohm/sq poly, 152 ohm a contact) M1's gate resistance is 3.2 ohm and M2's is 7 ohm, against the estimates of 2 and 3.3 ohm that assumed ideal contacts. The top level carries the drawn values (Rg1 and Rg2 in ip/lna.spice), because the PDK's nfet has no gate resistance and the extraction is capacitance only.

Source and drain strips
   In M1, M3, M2 and M4 each source and drain strip keeps its met1 on the half of the finger where its strap lies, so drain and source metal never run side by side. This halves their coupling, which is a drain-source capacitance that made the gain cascode unstable above 8 GHz (see the design failures).

``signoff run signoff/lna_core.toml`` finds zero DRC errors in Magic's full rules and in the PDK's KLayout deck and an LVS match. Its extraction puts these capacitances on the RF nets, which the schematic's wire loads had estimated at 8 to 20 fF:

.. list-table::
   :header-rows: 1

   * - Net
     - Total (fF)
     - Largest parts (fF)
   * - g1
     - 70
     - vss 31.5, s1 18.9, x 14.1
   * - s1
     - 54
     - x 32.9, g1 18.9
   * - x (M1 drain, M3 source)
     - 72
     - s1 32.9, d1 18.3, g1 14.1
   * - d1
     - 31
     - x 18.3, vc1 6.5, vss 5.0
   * - g2
     - 19
     - vss 10.6, s2 3.7, mid 2.9
   * - mid (M2 drain, M4 source)
     - 31
     - d2 14.7, vc2 6.7, s2 5.0
   * - d2
     - 24
     - mid 14.7, vc2 6.0, vss 3.1

The four MIMs on vss each show about 270 fF of wiring from top to bottom plate besides the device itself, which adds 5% to those filter capacitors.

Results at the corners
----------------------

Every figure in this table is from the extracted core, printed by the testbenches rf, tone, startup and output at each corner (``signoff sim signoff/lna.toml BENCH --corner CORNER --samples 0``). K is the lowest value from 0.1 to 10 GHz, and K to 20 GHz is the project's row k_wide.

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 (dB)
     - NF (dB)
     - S11 (dB)
     - S12 (dB)
     - S22 (dB)
     - K
     - K to 20 GHz
     - Tone gain (dB)
     - Supply (mA)
     - i1 / i2 (mA)
     - Load at d2 (ohm)
   * - tt
     - 15.72
     - 3.24
     - -12.55
     - -32.96
     - -8.69
     - 3.17
     - 1.61
     - 15.70
     - 8.40
     - 3.37 / 4.24
     - 380
   * - ss_cold
     - 14.95
     - 2.90
     - -10.92
     - -33.29
     - -8.59
     - 3.57
     - 1.69
     - 14.91
     - 5.68
     - 2.27 / 2.87
     - 324
   * - ss_hot
     - 13.69
     - 4.03
     - -11.47
     - -33.60
     - -9.17
     - 4.36
     - 1.69
     - 13.64
     - 7.85
     - 3.12 / 3.99
     - 324
   * - ff_cold
     - 16.36
     - 2.41
     - -15.00
     - -33.01
     - -4.40
     - 2.39
     - 1.49
     - 16.34
     - 9.03
     - 3.78 / 4.42
     - 445
   * - ff_hot
     - 15.09
     - 3.57
     - -14.49
     - -33.16
     - -4.76
     - 2.93
     - 1.51
     - 15.09
     - 12.32
     - 5.16 / 6.05
     - 445

S21 spans 13.69 to 16.36 dB, inside the specification's 12 to 18 dB with 1.7 dB to spare at both ends. NF is highest at ss_hot, 4.03 dB against 4.5 dB. The magnitude of Delta is at most 0.998 at every corner, highest at 0.1 GHz, where both DC-blocked ports reflect almost fully, and mu (Edwards-Sinsky, from 0.1 to 20 GHz) is at least 1.0001 at every corner. After a 2 us dip of the supply to 0.6 V, and 5 us after a 100 ns and a 100 us ramp, both stage currents are within 0.5% of their operating point at every corner (startup testbench, settle_pct and dip_pct). The core alone starts with 5.68 mA at ss_cold (startup testbench of signoff/lna_core.toml, extracted).

Mismatch
   Over 20 fixed mismatch samples of the extracted core (``signoff sim signoff/lna.toml rf --corner CORNER --samples 20``), the spread is:

   .. list-table::
      :header-rows: 1

      * - Corner
        - S21 (dB)
        - NF (dB)
        - S11 (dB)
        - K to 20 GHz
      * - tt
        - 15.40 to 16.13 (sigma 0.22)
        - 3.12 to 3.34
        - -12.94 to -12.22
        - 1.59 to 1.61
      * - ss_hot
        - 13.22 to 14.14 (sigma 0.23)
        - 3.86 to 4.18
        - -11.75 to -11.23
        - 1.68 to 1.70
      * - ff_cold
        - 16.07 to 16.70 (sigma 0.19)
        - 2.33 to 2.48
        - -15.50 to -14.51
        - 1.48 to 1.50

   Only the tt samples are rows of the specification (s21_mismatch and nf_mismatch). The runs at ss_hot and ff_cold were made once, outside CI, and every sample holds every row there too.

Noise
-----

The noise testbench (benches/noise.sp with its reduction) groups the output noise of every device and gives each group's part of F - 1. The extraction renumbers the core's devices, so the grouping needs the schematic core (``signoff sim benches/blocks.toml noise --corner tt --schematic``). There F is 1.97 (2.95 dB) at tt:

.. list-table::
   :header-rows: 1

   * - Source
     - Part of F - 1 at tt
     - Plan's share
   * - Lg loss
     - 0.247
     - 0.35 with Ls
   * - Ls loss
     - 0.008
     -
   * - M1
     - 0.204
     - 0.25
   * - M1 gate resistance, 3.2 ohm
     - 0.051
     - 0.05
   * - M3
     - 0.042
     - 0.03
   * - g1 feed, 48 kohm
     - 0.007
     - 0.015
   * - M2, its degeneration, M4 and gate resistance (7 ohm)
     - 0.288
     - 0.25 with the interstage load
   * - Interstage load
     - 0.098
     -
   * - Output coil
     - 0.016
     -
   * - Supply, return, interstage coil and the rest
     - 0.012
     - 0.05

With the extracted core the same testbench gives F = 2.11 (3.24 dB), as the rf testbench does. The Lg share is the same in both runs and the interstage load's rises from 0.098 to 0.118, because the extracted core has less gain at d1. The rest of the rise of 0.14 falls on the core's devices, whose noise the grouping then lists under the rest. The stage-2 share is over its plan, because M2 is noisier in this PDK than its gm suggests. The model gives it a flicker term that is still 16% of its noise power at 2.44 GHz. M3's share stays between 0.041 and 0.050 for M3 from 24 to 70 fingers and vc1 from 1.4 to 1.6 V (scratch copies of the input_stage testbench at tt, schematic, not committed), because it is set by the capacitance of M1's drains at the cascode node.

Package return
--------------

The antenna current returns through vss, so the return inductance is in series with Ls and the output current flows through it too. The rf testbench was run with 0, 0.1 and 0.2 nH in the return at every corner. With 0 nH S12 is -62 dB and K is at least 29. At 0.1 nH, the design value, S12 is -31.7 dB and K is 1.59 at ff_cold. At 0.2 nH S12 rises to -26 dB and K falls to 0.47 at ff_cold, so the amplifier can oscillate. The IP is therefore specified for at most 0.1 nH of return, and Ls is sized with 0.1 nH included. The runs at 0 and 0.2 nH used a copy of the rf testbench with only the return changed, and are not committed.

Compression
-----------

``make sweep`` steps a 2.44 GHz tone by 1 dB every 40 cycles from -40 dBm through the whole LNA (sweep testbench, extracted core) and through the gain stage alone driven into its interstage network (gain_stage testbench, schematic). Doubling the cycles at each level moved the result at ss_cold by 0.04 dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - LNA input P1dB (dBm)
     - Stage 1 input P1dB at g2 (dBm)
     - Gain stage output P1dB (dBm)
   * - tt
     - -14.1
     - -9.7
     - +1.0
   * - ss_cold
     - -16.5
     - -11.1
     - -1.3
   * - ff_cold
     - -14.0
     - -10.0
     - +2.3

Stage 1 alone compresses near -10 dBm, well above the -19 dBm at which the plan would raise M1's current, so M1's current was not raised. The gain stage misses the plan's output P1dB of 0 dBm at ss_cold. The cascade still has 5.5 dB of margin on the specification's -22 dBm, because stage 1 is more linear than the plan assumed. The ip1db row itself is judged on the model, below.

Model
-----

The model testbench (benches/model.py, a command testbench of signoff/lna.toml) simulates four blocks alone at the corner, each from its own deck in benches/model: the input network with the input cascode (rf_in to d1), the interstage network (d1 to the gate resistance of M2), the gain cascode with that resistance (to d2) and the output network (d2 to rf_out). The core is its extracted layout in every deck, and the fixtures feed the drains through bias tees that are transparent at 2.44 GHz. ocarina/model.py cascades the four two-ports with scikit-rf and carries their noise as correlation matrices from ngspice's sp analysis, which gives Cy at the circuit's own temperature. The package return enters last, as a lead common to both ports. Compression comes from DC sweeps of each stage's drain current against its gate voltage, with the drain on a resistor equal to the magnitude of its load at 2.44 GHz and fed so that the quiescent point is the amplifier's. The gate is moved by a current into its own bias feed, so zero current is the quiescent point. A describing function reduces each curve to the gain of the fundamental against drive, and stage 2 is driven by stage 1's compressed output. The testbench also simulates the whole amplifier and prints the difference of the two S21 at 2.44 GHz. It takes about 65 s a corner, most of it in the DC sweeps.

The model against the transistors, from ``make datasheet`` (model and rf testbenches, extracted core):

.. list-table::
   :header-rows: 1

   * - Corner
     - Model S21 (dB)
     - Transistor S21 (dB)
     - Model NF (dB)
     - Transistor NF (dB)
   * - tt
     - 15.46
     - 15.72
     - 3.16
     - 3.24
   * - ss_cold
     - 14.61
     - 14.95
     - 2.83
     - 2.90
   * - ss_hot
     - 13.32
     - 13.69
     - 4.00
     - 4.03
   * - ff_cold
     - 16.22
     - 16.36
     - 2.26
     - 2.41
   * - ff_hot
     - 14.95
     - 15.09
     - 3.45
     - 3.57

The rest of the S21 error is put down to the supply. The blocks share vdd through the decoupling and the 1 nH supply path, which the cascade does not couple. With the supply and return inductances both set to 1 pH in every deck, the model and the amplifier agree within 0.02 dB at tt (scratch copies of the decks, not committed).

The input P1dB of the model against the transistor-level power sweep (``make sweep``, extracted core):

.. list-table::
   :header-rows: 1

   * - Corner
     - Model (dBm)
     - Sweep (dBm)
     - Model stage 1 input P1dB (dBm)
     - Model gain stage output P1dB (dBm)
     - Gain stage testbench output P1dB (dBm)
   * - tt
     - -12.2
     - -14.1
     - -8.8
     - +2.4
     - +1.0
   * - ss_cold
     - -14.2
     - -16.5
     - -10.2
     - -0.7
     - -1.3
   * - ff_cold
     - -12.6
     - -14.0
     - -9.0
     - +3.3
     - +2.3

The model is 1.5 to 2.3 dB optimistic and keeps the order of the corners. Its worst corner is ss_hot at -14.4 dBm, 7.6 dB above the specification's -22 dBm. The quasi-static describing function leaves out the harmonics' own loads, the reactive part of each load and the stages' memory, and the gap was not traced to one of them. The sweep stays the figure for a link budget, and the datasheet says so.

Budgets missed
--------------

- The gain stage current is 2.87 mA at ss_cold against the plan's 3 mA (startup testbench, extracted core). One more mirror unit gave 3.26 mA there but cost 0.45 dB of S21 at ss_hot, where headroom is short, so it was not kept.
- The gain stage output P1dB is below 0 dBm at ss_cold, as above.
- S12 is -33.0 dB at worst against the plan's -40 dB. The package return sets it.
- S21 spans 2.7 dB over the corners against the plan's 2 dB, and is 15.7 dB at tt against the plan's 14.5 dB (see the corner spread below).
- NF is 4.03 dB at ss_hot against the plan's 4.0 dB.
- M3's noise share is 0.042 against 0.03, and stage 2's is 0.29 against 0.25 with the interstage load.
- The bias takes 0.79 mA at tt (bias testbench, schematic), within its 1 mA, and the replica of M2 runs at 1 to 20, at the plan's limit.

Design failures
---------------

vc1 too low starved M1
   With the cascode gate at 1.1 V, M1 sat at 0.31 V of VDS and drew 2.31 mA instead of 3.5 mA, because at L = 0.15 um its current follows VDS strongly (input_stage testbench at tt). The replica of M1 now sits under a replica of M3 with its gate on vc1, so it sees M1's VDS.

Lg first guess
   Lg = 13 nH gave Zin = 55 + j69 ohm and S11 of -4.7 dB, because the gate capacitance is larger than the hand estimate. Lg was retuned to 8.8 nH.

alterparam on the PDK's devices
   alterparam with reset fails on the PDK's subcircuit parameters (Undefined parameter swx_nrds), so the table script sweeps width on a bank of devices that are switched onto the ports by noiseless resistors.

Start-up stuck at ss_cold
   With a 1 um sense device the operating point at ss_cold settled at 0.17 mA in stage 1, because the sense device could not pull its node low at -40 C. A 10 um sense device fixed it (bias testbench at ss_cold).

Slow start-up
   With the start-up device feeding vbn, the stages took 2.2 to 3.5 us to settle. Pulling vbp to vss instead brings them within 10% by 1.13 us after a 100 ns ramp.

Beta multiplier at L = 0.15 um
   The reference current followed the supply by 10% each way over 1.62 to 1.98 V, and the gain stage fell to 2.84 mA at ss_cold. At L = 0.3 um gm1 R stays within -7.6% to +3.3% of tt (the first cut of the bias testbench at every corner, with stand-ins of the stages).

M4 at M2's size starved M2
   With M4 at 30 um, M2's drain sat at 0.16 to 0.33 V, because both devices needed about 1.2 V of VGS. M4 was widened to 150 um.

Interstage load returned to vdd
   With the interstage load tied to vdd, the gain stage's current in the supply impedance reached d1 and closed a loop through M2. K fell to 1.11 and S12 to -30.2 dB at ff_cold (rf testbench, before the gain stage was degenerated). Returning the load to vss through 10 pF raised K to 1.50 and S12 to -30.9 dB there, and raising the decoupling from 24 pF and 2 ohm to 51 pF and 1 ohm gave -31.8 dB.

Stage 2 dominated the noise
   With the plan's gain split (M2 undegenerated, 28 ohm at d1), NF was 4.38 dB at tt and 5.22 dB at ss_hot, and M2 made half of the output noise (rf testbench and a noise run). At a fixed overall gain, stage 2's noise referred to the input grows with gm2 times the drain load, so the gain stage was degenerated by res_high_po and the interstage load was raised to 62 ohm. NF fell to 3.05 dB at tt and 3.76 dB at ss_hot.

M2 in triode at ss_hot
   With M2 at 30 um and 150 uA/um, its VGS at ss_hot was 1.3 V and S21 fell to 11.0 dB there once it was degenerated. M2 was widened to 50 um at 85 uA/um, with its replica at 1 to 20, and vc2 was raised from 5/6 to 9/10 of vdd. With the gain then trimmed by the interstage load for the centre of the window, S21 at ss_hot is 12.85 dB.

res_high_po under 0.52 um
   The gain stage's degeneration units were 0.5 um long. Magic takes 0.08 um off each end of a res_high_po body, where the contacts sit, and refuses a body under 0.35 um (P+ poly.1a), so the drawn units failed DRC. They are 0.52 um long now, which adds 1% to the 34 ohm.

Cuts off the grid
   Via arrays centred in a box on a half grid step snapped to via2 cuts 0.205 um wide or 0.195 um apart (via2.1a, via2.2). Each array now starts on the grid. Tap rings also left their end cuts 0.06 um from the end of the tap (licon.7, li.5), and hold them back now.

Implants between close devices
   Resistors and transistors placed closer than the implant spacing left gaps of rpm, nsdm or psdm under the minimum (rpm.2, nsdm.1, psdm.1). Each such group is covered by one implant.

Negative output conductance after extraction
   The first extraction of the core gave K = -1.04 at tt on 0.1 to 10 GHz and the magnitude of S22 above 0 dB from 8 GHz up (rf testbench), while the schematic had K of 1.68 to 20 GHz. M4's drain and source strips ran side by side for their whole 2.5 um, with 31.5 fF between d2 and M4's source. That capacitance from the output of the common-gate device to its input gives the cascode a negative output conductance that grows with frequency. Removing only that capacitor from a copy of the extracted netlist brought K back to 2.82 (a scratch configuration, not committed). The strips of M2, M4, M1 and M3 now keep their met1 on the half of the finger where their strap lies, so drain and source metal no longer face each other, and the capacitance fell to 14.7 fF (31.5 to 14.7 fF from d2 to M4's source, 71 to 33 fF from s1 to x, 40 to 18 fF from d1 to x). K on 0.1 to 20 GHz was still 0.93 at tt, so d2 is damped above the band by 54 fF and 102 ohm to vdd in the output network. At 2.44 GHz that branch is mostly its capacitance, which moved the output tuning down and raised S21 by 0.6 dB at tt. K to 20 GHz is now at least 1.49 at every corner.

The first model missed S21 by 0.97 dB
   The first fixtures kept the package return inside every block, so each block saw only its own current in it. The model gave 14.75 dB at tt against 15.72 dB from the amplifier, and S11 of -17.6 dB against -13.6 dB, because the output current through the shared return feeds back to M1's source. Every block is now referred to the IP's vss, and the return is added to the cascade as a lead common to both ports. The error fell to 0.26 dB at tt and S12 now agrees within 0.1 dB (model testbench).

NF and S21 at ss_hot after extraction
   With the drawn core, NF at ss_hot rose from 3.81 to 4.19 dB and S21 fell to 13.14 dB, 0.14 dB above the 13.0 dB that the design keeps as its own floor, 1 dB inside the specification (rf testbench). Part of the rise is the gate resistance, which the drawn gates put at 3.2 ohm for M1 (two rows of contacts at both ends of every finger), against the 2 ohm estimate, and at 7 ohm for M2 against 3.3 ohm. The interstage load was raised from 65 to 69 ohm, which brought S21 at ss_hot to 13.69 dB and NF to 4.03 dB, and S21 at ff_cold to 16.36 dB.

Crossings
---------

The testbenches of the whole LNA and the gain_stage and bias testbenches were run once more on the extracted core at three crossings of the ranges, defined in benches/crossings.toml: ss at 1.62 V and -40 C with low res and cap (ss_cold_lowrc), ff at 1.98 V and 85 C with high res and cap (ff_hot_highrc), and ff at 1.62 V and 85 C with low res and cap (ff_hot_lowvdd). Each was run as ``signoff sim benches/crossings.toml BENCH --corner CROSSING --samples 0``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - S21 (dB)
     - NF (dB)
     - S11 (dB)
     - S12 (dB)
     - K
     - K to 20 GHz
     - Supply (mA)
     - settle (%)
     - Load at d2 (ohm)
     - Gain stage OP1dB (dBm)
   * - ss_cold_lowrc
     - 14.83
     - 2.80
     - -15.15
     - -33.16
     - 3.14
     - 1.41
     - 8.09
     - 0.002
     - 445
     - -1.8
   * - ff_hot_highrc
     - 15.55
     - 3.70
     - -10.46
     - -33.12
     - 3.28
     - 1.84
     - 8.64
     - 0.35
     - 324
     - +2.2
   * - ff_hot_lowvdd
     - 13.60
     - 3.92
     - -13.56
     - -33.22
     - 3.60
     - 1.51
     - 11.25
     - 0.006
     - 445
     - -2.8

Every row of the specification and of the project holds at the crossings. The output network's tuning above the band relies on slow process coming with high capacitance, and ss_cold_lowrc, where it does not, still gives 14.83 dB. The supply current of 11.25 mA at ff_hot_lowvdd is above 11 mA, but the specification sets that limit at 1.8 V and 27 C only. The gain stage's output P1dB is below the plan's 0 dBm at two crossings, as at ss_cold. The bias testbench gives stage currents of 3.40 / 4.15 mA, 3.72 / 4.19 mA and 4.89 / 5.46 mA there.

Planted faults
--------------

Three slips are planted in copies of the project by signoff's fault check. The start-up device's gate tied to vss instead of kick (tests/faults/startup_gate.patch) is applied to the schematic and to the layout script alike, so the drawn core still matches and the startup row must catch it. With the core drawn, a slip in the schematic alone no longer reaches any testbench of the whole LNA, which simulates the extracted layout. The via1 array under the third degeneration unit of M2 left out of the layout script (tests/faults/degeneration_contact.patch) must fail LVS in signoff/lna_core.toml. In a copy, the first gave 0.005 mA at tt and ss_cold against the startup row's 2.75 mA, and the second gave 11 res_high_po in the layout against 10 in the schematic.

The third slip moves a figure of the model. Every supply decoupling MIM drawn 8 um wide instead of 80 um (tests/faults/decoupling_width.patch) leaves 5 pF of the 51 pF, so the supply couples the interstage and output networks, which meet only at their ports in the model. In a copy the model_s21 row read 2.05 dB at tt and 2.22 dB at ss_hot against its 1 dB. The slip that the plan named first, the gain stage's replica at 1 to 10 instead of 1 to 20, was tried on the schematic core and not kept: it moved the model's input P1dB at ss_cold from -15.2 to -17.5 dBm, because the replica also sets M3's gate and so M1's headroom, which still meets the ip1db row (model testbench with --schematic, scratch copy of bias_dist).

What was not run
----------------

The model's input P1dB was compared with the power sweep at tt, ss_cold and ff_cold only, the corners that ``make sweep`` runs. Resistance was not extracted, so the wiring of the drawn core adds no resistance in any figure here, and the gate resistances are the hand values above. The layout's antenna and density rules were not run, since signoff leaves them out for this cell. The noise breakdown per device is from the schematic core only.
