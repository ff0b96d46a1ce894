Design notes
============

The LNA is two single-ended cascode stages. The input cascode (M1 under M3) is noise-matched and inductively degenerated, and drives a resistive interstage load at d1. The gain cascode (M2 under M4) is resistively degenerated and drives the output L-network, which with a 600 ohm load across d2 presents 208 ohm there at tt. A constant-gm beta multiplier sets both stage currents through cascoded replicas. Ls returns to the board through a pin of its own (vss_in), and the enable pin powers the amplifier down. Every device is nfet_01v8 or pfet_01v8, resistors are res_high_po (the supply damping and the coil feeds are res_generic_po), and capacitors are cap_mim_m3_1.

The core (both cascodes and the bias) is drawn, and every testbench of the whole LNA simulates it from its extracted layout (capacitance only) with the off-core networks as schematic. Each section says whether its figures come from the extracted core or from the schematic of an earlier stage of the design, and each figure names the testbench that printed it, run as ``signoff sim signoff/lna.toml BENCH --corner CORNER`` or, for the block testbenches, ``signoff sim benches/blocks.toml BENCH --corner CORNER``. The block testbenches (input_stage, gain_stage, bias, enable) instantiate the blocks directly, so they run on the schematic.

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
     - cascode, vc2 = 0.973 vdd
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
     - Lg 7.8 nH from rf_in, then Cdc 6.1 pF, Rg1 3.2 ohm, Ls 0.35 nH to vss_in
     -
   * - Interstage
     - 12 nH shunt coil from its own feed, 101 ohm load returned to vss through 10 pF, 0.5 pF to g2, Rg2 7 ohm
     -
   * - Output network
     - 8.4 nH shunt coil from its own feed, 0.47 pF series MIM, 600 ohm of res_high_po from d2 to vss through 4 pF
     - 208 ohm at d2
   * - Coil feeds
     - 20 ohm of res_generic_po from vdd to each coil's supply node, bypassed to vss by 20 pF of MIM
     - 68 mV of drop at tt
   * - Supply decoupling
     - 51 pF of MIM in series with 4 ohm of res_generic_po
     -
   * - Enable buffer
     - pull-up PMOS 0.42/20 um, first inverter PMOS 1.1/1 um and NMOS 1.1/11 um, second inverter 1.1/0.15 um
     - 0.55 uA of pull-up into a low pin, threshold 0.76 V (0.42 vdd)
   * - Power-down switches
     - vbp to vdd, PMOS 1.1/0.15 um; kick, rep1 and rep2 to vss, NMOS 1.1/0.15 um; vc2 divider feed, PMOS 4.4/0.15 um in 2 fingers
     - off while enable is high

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

Every figure in this section is from the schematic, before the core was drawn, and was printed by the rf testbench (``signoff sim signoff/lna.toml rf --corner CORNER``) unless it names another testbench. The figures after extraction are under Results at the corners. This section records how the first release set its output network above the band. The third release centred that network in band and takes the gain spread with a load at d2 instead (see Output match and coil feeds).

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

The core is 288.6 by 125.1 um. The bias runs along the top with its five 54 um MIMs in a row, and the device rows under them. The input cascode sits at the bottom left and the gain cascode at the bottom right, 180 um apart, so that d2 and g1 leave from opposite edges. The enable buffer and the power-down switches of the reference sit in a row of their own at the left of the bias, between an NMOS tap ring and an n-well ring, with en, enb and enable on three met1 tracks between them. enb runs the width of the bias cell in met3 to the switches of the replicas and of the vc2 divider, which sit beside the nodes they pull, and enable leaves on met3 at the core's left edge. Every cell has its own p+ tap ring on vss, and a guard ring on vss surrounds the core, so vss is one net tapped along every device row.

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
   * - enable
     - met3
     - left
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

Every figure in this table is from the extracted core with Ls on its own return (vss_in) and the enable pin open, printed by ``make datasheet``, which runs the testbenches rf, tone, startup, output, package, powerdown, threshold and model with ``signoff sim signoff/lna.toml BENCH`` at the corners of each row. Besides the five locked corners, signoff/lna.toml holds every row at one crossing of the ranges, ss_hot_lowrc (slow transistors with low res and cap at 1.62 V and 85 C, see Crossings). K is the lowest value from 0.1 to 10 GHz, K to 20 GHz is the project's row k_wide, and the next column is the project's row k_package (package testbench).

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
     - K with 0.15 nH returns
     - Tone gain (dB)
     - Supply (mA)
     - i1 / i2 (mA)
     - Load at d2 (ohm)
   * - tt
     - 15.67
     - 2.75
     - -11.27
     - -43.23
     - -19.84
     - 7.03
     - 2.35
     - 1.82
     - 15.64
     - 8.42
     - 3.40 / 4.24
     - 208
   * - ss_cold
     - 15.10
     - 2.43
     - -10.59
     - -43.52
     - -11.30
     - 6.76
     - 2.20
     - 1.71
     - 15.05
     - 5.70
     - 2.28 / 2.87
     - 193
   * - ss_hot
     - 14.55
     - 3.37
     - -10.96
     - -43.47
     - -10.95
     - 7.60
     - 2.16
     - 1.68
     - 14.50
     - 7.87
     - 3.14 / 3.98
     - 196
   * - ff_cold
     - 16.42
     - 2.04
     - -12.05
     - -42.79
     - -11.66
     - 7.48
     - 2.24
     - 1.78
     - 16.38
     - 9.06
     - 3.82 / 4.42
     - 214
   * - ff_hot
     - 15.28
     - 3.06
     - -11.76
     - -43.28
     - -12.11
     - 7.91
     - 2.43
     - 1.88
     - 15.25
     - 12.34
     - 5.18 / 6.04
     - 218
   * - ss_hot_lowrc
     - 13.44
     - 3.27
     - -13.35
     - -44.14
     - -12.61
     - 9.96
     - 2.40
     - 1.82
     - 13.36
     - 11.09
     - 4.53 / 5.48
     - 218

S21 spans 13.44 to 16.42 dB, inside the specification's 12 to 18 dB with 1.44 dB to spare at ss_hot_lowrc and 1.58 dB at ff_cold. Over the five locked corners alone it spans 14.55 to 16.42 dB. NF is highest at ss_hot, 3.37 dB against 4.5 dB. S22 is at most -10.95 dB in band (ss_hot), inside the stretch row's -10 dB at every corner. S12 is at most -42.79 dB, where the shared return of the first release left -32.96 dB. The magnitude of Delta is at most 0.998 at every corner, highest at 0.1 GHz, where both DC-blocked ports reflect almost fully, and mu (Edwards-Sinsky, from 0.1 to 20 GHz) is at least 1.0002 at every corner. After a 2 us dip of the supply to 0.6 V, and 5 us after a 100 ns and a 100 us ramp, both stage currents are within 0.7% of their operating point at every corner (startup testbench, settle_pct and dip_pct). The supply current of 11.09 mA at ss_hot_lowrc is above 11 mA, but the specification sets that limit at 1.8 V, 27 C and typical process only. The core alone starts with 5.70 mA at ss_cold (startup testbench of signoff/lna_core.toml, extracted, from ``signoff run signoff/lna_core.toml``).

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
        - 14.98 to 16.25 (sigma 0.28)
        - 2.62 to 2.91
        - -11.71 to -10.91
        - 2.29 to 2.41
      * - ss_hot
        - 13.89 to 15.13 (sigma 0.27)
        - 3.20 to 3.56
        - -11.34 to -10.67
        - 2.13 to 2.18
      * - ff_cold
        - 15.76 to 16.92 (sigma 0.26)
        - 1.96 to 2.15
        - -12.57 to -11.58
        - 2.16 to 2.33

   Only the tt samples are rows of the specification (s21_mismatch and nf_mismatch), from ``make datasheet``. The runs at ss_hot and ff_cold were made once, outside CI, and every sample holds every row there too, S22 included (at most -10.77 dB at ss_hot). The lowest sample at ss_hot, 13.89 dB, is 1.89 dB above the specification's 12 dB, and the highest at ff_cold, 16.92 dB, is 1.08 dB under its 18 dB, so both keep the plan's 0.3 dB. The highest NF over the seeds at ss_hot is 3.56 dB, inside the plan's 4.3 dB.

Noise
-----

The noise testbench (benches/noise.sp with its reduction) groups the output noise of every device and gives each group's part of F - 1. The extraction renumbers the core's devices, so the grouping needs the schematic core (``signoff sim benches/blocks.toml noise --corner tt --schematic``). There F is 1.80 (2.55 dB) at tt. The column of the second release gives the same testbench on that circuit, before the interstage load was raised to 101 ohm and the output network was loaded at d2.

.. list-table::
   :header-rows: 1

   * - Source
     - Part of F - 1 at tt
     - Second release
     - Plan's share
   * - Lg loss
     - 0.248
     - 0.248
     - 0.35 with Ls
   * - Ls loss
     - 0.006
     - 0.006
     -
   * - M1
     - 0.205
     - 0.204
     - 0.25
   * - M1 gate resistance, 3.2 ohm
     - 0.051
     - 0.051
     - 0.05
   * - M3
     - 0.040
     - 0.040
     - 0.03
   * - g1 feed, 48 kohm
     - 0.007
     - 0.007
     - 0.015
   * - M2, its degeneration, M4 and gate resistance (7 ohm)
     - 0.145
     - 0.283
     - 0.25 with the interstage load
   * - Interstage load
     - 0.065
     - 0.096
     -
   * - Output coil and the 600 ohm load at d2
     - 0.023
     - 0.016
     -
   * - g2 feed, coil feeds, supply, returns, interstage coil and the rest
     - 0.006
     - 0.009
     - 0.05

With the extracted core the same testbench gives F = 1.88 (2.75 dB), as the rf testbench does. The Lg share is the same in both runs and the interstage load's rises from 0.065 to 0.078, because the extracted core has less gain at d1. The rest of the rise falls on the core's devices, whose noise the grouping then lists under the rest. Both runs are ``signoff sim benches/blocks.toml noise --corner tt``, with and without ``--schematic``. Raising the interstage load from 69 to 101 ohm gives stage 1 more gain, which halves the share of the gain stage. M2 is still noisier in this PDK than its gm suggests, and the model gives it a flicker term that is still 16% of its noise power at 2.44 GHz. M3's share stays between 0.041 and 0.050 for M3 from 24 to 70 fingers and vc1 from 1.4 to 1.6 V (scratch copies of the input_stage testbench at tt, schematic, not committed), because it is set by the capacitance of M1's drains at the cascode node.

Package returns
---------------

In the first release the antenna current returned through vss, so the return inductance was in series with Ls and the output current flowed through it too. With 0.1 nH there S12 was -32.96 dB at tt, and with 0.2 nH K fell to 0.47 at ff_cold. The return, not the silicon, set S12 (-62 dB with no return), and an ordinary package error made the amplifier oscillate.

Ls now returns through a pin of its own, vss_in, which carries only the input loop's current to the board. vss keeps the substrate, the bias, the gain stage and the decoupling. Every testbench places 0.1 nH and 0.05 ohm in each return (benches/board.spice). With Ls kept at 0.45 nH the split moved Re(Zin) at 2.44 GHz from 33.3 to 36.2 ohm and lowered S21 by 0.22 dB at tt. Ls was swept at tt (rf testbench, extracted core):

.. list-table::
   :header-rows: 1

   * - Ls (nH)
     - Zin at 2.44 GHz (ohm)
     - S11 at 2.44 GHz (dB)
     - S21 (dB)
     - NF (dB)
   * - 0.35
     - 32.8 + j7.5
     - -12.92
     - 15.96
     - 3.20
   * - 0.40
     - 34.5 + j6.6
     - -14.06
     - 15.73
     -
   * - 0.45
     - 36.2 + j5.6
     - -15.29
     - 15.50
     - 3.32
   * - 0.50
     - 37.9 + j4.6
     - -16.63
     - 15.27
     -
   * - 0.55
     - 39.4 + j3.5
     - -18.11
     - 15.06
     -

Ls is 0.35 nH, which with the 0.1 nH of vss_in gives the input match of the first release (33.3 + j5.2 ohm) and its gain. It also gives the lower NF, 3.98 dB at ss_hot against 4.11 dB with 0.45 nH, and 0.43 dB more S21 at ss_hot, where S21 is lowest. The worst in-band S11 is then -11.06 dB at ss_cold. The NF figures at 0.40, 0.50 and 0.55 nH were not taken.

The project's row k_package holds K from 0.1 to 20 GHz with 0.15 nH in each return (package testbench, a short sp deck with its own returns). It was lowest at ff_cold, 1.32, in the second release, and is at least 1.68 (ss_hot) in the third. The datasheet's integration table sweeps the vss return from 0 to 0.2 nH at tt and ff_cold with vss_in at 0.1 nH (``scripts/integration.py`` in ``make datasheet``). At 0.2 nH of vss return K to 20 GHz fell to 0.83 at ff_cold in the second release. Since the third release it is about 1.7 there (1.70 now), because the 600 ohm load at d2 damps the output and less of the output current returns through vdd, but S12 rises to -36.9 dB, so vss stays specified at 0.1 nH.

Output match and coil feeds
---------------------------

The second release missed the specification's stretch row for S22 (at most -10 dB in band) with -8.82 dB at tt and -4.60 dB at ff_cold. Its output network was tuned above the band on purpose, so that the high MIM of the slow corners pulled it back and flattened S21 over the corners, and its drain load of about 1 mS at d2 could not absorb the susceptance that the MIM corners and the band edges add. The third release centres the output network in band and loads d2 with 600 ohm of res_high_po, returned to vss through 4 pF so that it draws no DC. The load takes the most gain at the fast corners, where res_high_po runs low, which takes out the gain spread that the detuning used to absorb. The interstage load was raised from 69 to 101 ohm to restore the gain, which also halves the gain stage's share of the noise (see the noise table above). The shunt coil is 8.4 nH and the series MIM 0.47 pF, and the 54 fF and 102 ohm that damped d2 above the band are gone, because the 600 ohm damps it there too.

The admittance at d2 was taken at both band edges and at every corner by injecting a test current at d2 of the flat LNA (a scratch deck on the extracted core, not committed). G_L and B_L are the core and the shunt parts at d2, and G_R and B_R the series MIM into 50 ohm, in mS:

.. list-table::
   :header-rows: 1

   * - Network
     - Corner, frequency
     - G_L
     - G_R
     - B_L + B_R
     - S22 (dB)
   * - second release
     - ff_cold, 2.40 GHz
     - 0.95
     - 1.30
     - -1.57
     - -4.6
   * - third release
     - ff_cold, 2.40 GHz
     - 2.68
     - 1.78
     - -0.76
     - -11.7
   * - third release
     - ss_hot, 2.48 GHz
     - 2.12
     - 2.92
     - +1.20
     - -11.1
   * - third release
     - tt, 2.40 GHz
     - 2.38
     - 2.24
     - -0.02
     - -30.7

The MIM running 12% high or low moves B_R by about 0.6 mS and the band edges add about 0.25 mS. At 2.1 to 2.7 mS of conductance at d2 that still leaves S22 under -11 dB, where the 1 mS of the second release could not.

Each coil is now fed from a supply node of its own (feed1 and feed2), 20 ohm of res_generic_po from vdd and bypassed to vss by 20 pF of MIM. The coils' RF currents then return to vss beside each coil. In the second release both coils hung on vdd, which sits about 4.4 ohm above vss at 2.44 GHz (the decoupling's damping), so the output coil's current reached d1 through the 12 nH feed and closed a loop that no block deck of the model holds. The feed resistor was chosen against a scratch run with vdd tied ideally to vss, the largest difference of S22 in band being what still passes through vdd:

.. list-table::
   :header-rows: 1

   * - Feed resistor
     - Difference of S22 in band through vdd
   * - none (second release)
     - 0.059 to 0.075
   * - 10 ohm
     - up to 0.011
   * - 20 ohm
     - up to 0.006
   * - 30 ohm
     - up to 0.0044

The 20 ohm drops 68 mV at tt and about 110 mV at ff_hot. M3 keeps at least 1.07 V of drain-source voltage and M4 at least 0.81 V at every corner, against a Vdsat of at most 0.12 and 0.148 V (operating point, scratch deck on the schematic core).

S22 of at most -10 dB was met at every corner at the first recorded attempt, the network described above with vc2 still at 9/10 of vdd (``signoff sim signoff/lna.toml rf output --corner tt,ss_cold,ss_hot,ff_cold,ff_hot --samples 0``, extracted core), so no second or third attempt was made. Its figures were these, and the present ones are under Results at the corners:

.. list-table::
   :header-rows: 1

   * - Corner
     - S21 (dB)
     - S22 (dB)
     - NF (dB)
     - S11 (dB)
     - S12 (dB)
     - K
     - K to 20 GHz
     - Load at d2 (ohm)
   * - tt
     - 15.52
     - -20.01
     - 2.76
     - -11.28
     - -43.23
     - 7.18
     - 2.34
     - 208
   * - ss_cold
     - 14.93
     - -11.35
     - 2.44
     - -10.60
     - -43.52
     - 6.94
     - 2.19
     - 193
   * - ss_hot
     - 13.85
     - -11.12
     - 3.44
     - -11.00
     - -43.51
     - 8.56
     - 2.17
     - 196
   * - ff_cold
     - 16.34
     - -11.62
     - 2.04
     - -12.10
     - -42.78
     - 7.57
     - 2.23
     - 214
   * - ff_hot
     - 15.13
     - -12.06
     - 3.07
     - -11.78
     - -43.27
     - 8.06
     - 2.42
     - 218

S21 then spanned 2.49 dB over the five corners, inside the plan's goal of 2.5 dB, where the second release spanned 3.13 dB. The worst S22 is at the slow corners at the upper band edge, where the high MIM tunes the network low. S11 is about 0.4 dB worse than in the second release and S12 about 3 dB better, because less of the output current returns through vdd.

Power-down
----------

The enable pin is read by the power_down block: a weak pull-up (PMOS of 0.42 by 20 um with its gate on vss) and two inverters. Its output enb is high in power-down, and the second inverter gives en.

The pin is a 1.8 V CMOS input, so every level up to 0.35 vdd must read as low and every level from 0.65 vdd as high (JEDEC JESD8-7, normal range). Enable held at vdd/2 must also read as on, so the threshold must lie between 0.35 vdd and 0.5 vdd at every corner. The first inverter is a PMOS of 1.1/1 um over an NMOS of 1.1/11 um. A valid low of 0.35 vdd lies above the NMOS threshold, so the NMOS is long (W/L = 0.1) to keep the current it draws there near that of a pin at 0 V. The PMOS length then places the trip point. Both devices sit near weak inversion at the trip point, so it moves with temperature, and of the five corners it lies lowest at ss_cold and highest at ff_hot.

In power-down a PMOS pulls vbp to vdd, which turns off every mirror of the reference. The start-up node kick is held low by an NMOS, because the start-up device would otherwise pull vbp down against that switch, and the kick pull-up has its gate on enb, so it draws nothing. Two NMOS pull rep1 and rep2 to vss, which takes g1, g2 and vc1 down through their feeds, since M1 and M2 would leak at the threshold where the replicas float. A PMOS of 4.4 um in series with the top of the vc2 divider opens, which removes its 5.7 uA, and vc2 falls through the rest of the divider. When enable rises, kick is released and the start-up circuit restarts the reference as after a supply ramp.

The threshold testbench (benches/threshold.sp) drives enable from a 1 kohm source, ramps it from 0.25 vdd to 0.65 vdd over 8 ms and back, and reads the pin voltage where each stage current crosses half its operating value on each ramp. Near the threshold the inverter has little overdrive, so the stages lag the pin by far more than their wake-up time. At ss_cold a ramp of 0.5 ms read 0.631 V rising and 0.600 V falling, 2 ms read 0.621 and 0.607 V, 8 ms read 0.617 and 0.611 V and 32 ms read 0.615 and 0.612 V, against 0.6145 V from the block's DC sweep (scratch copies of the testbench, not committed). The 8 ms ramp therefore reads the rising threshold about 3 mV high and the falling one about 3 mV low at ss_cold, which only shrinks the margins. About 2 mV of real hysteresis remains at tt, from the drop in the supply network when the amplifier turns on. The project's rows threshold_low and threshold_high hold each margin at 20 mV or more. From ``make datasheet`` (extracted core):

.. list-table::
   :header-rows: 1

   * - Corner
     - Rising threshold (V)
     - Falling threshold (V)
     - Margin to 0.35 vdd (mV)
     - Margin to 0.5 vdd (mV)
   * - tt
     - 0.760
     - 0.756
     - 125.8
     - 140.2
   * - ss_cold
     - 0.617
     - 0.611
     - 43.6
     - 192.9
   * - ss_hot
     - 0.706
     - 0.702
     - 134.7
     - 104.3
   * - ff_cold
     - 0.812
     - 0.808
     - 115.2
     - 178.0
   * - ff_hot
     - 0.929
     - 0.924
     - 231.0
     - 60.7
   * - ss_hot_lowrc
     - 0.706
     - 0.701
     - 133.9
     - 104.3

Over 20 fixed mismatch seeds at tt (``signoff sim signoff/lna.toml threshold --corner tt --samples 20``, extracted core, run once outside CI) the rising threshold spans 0.7533 to 0.7653 V and the falling one 0.7495 to 0.7613 V, with a sigma of 3.2 mV. The worst seed leaves 119.5 mV to 0.35 vdd and 134.7 mV to 0.5 vdd.

The powerdown testbench drives enable from a 1 kohm source with 10 ns edges. It reads the supply current 4.9 us after enable falls to 0 V, and again with enable held at 0.35 vdd, the stage currents 5 us after enable rises, and the supply and stage currents 5 us after enable moves from low to vdd/2. From ``make datasheet`` (extracted core):

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply current, enable at 0 V (uA)
     - Supply current, enable at 0.35 vdd (uA)
     - Stage currents 5 us after enable rises (worst, %)
     - Supply current at vdd/2 above the operating point (mA)
     - Stage currents at vdd/2 (worst, %)
   * - tt
     - 0.547
     - 0.662
     - 0.044
     - -0.001
     - 0.055
   * - ss_cold
     - 0.315
     - 0.320
     - 0.359
     - -0.012
     - 0.542
   * - ss_hot
     - 0.304
     - 0.352
     - 0.461
     - -0.020
     - 0.629
   * - ff_cold
     - 0.966
     - 1.217
     - 0.002
     - 0.001
     - 0.002
   * - ff_hot
     - 1.098
     - 1.567
     - 0.003
     - 0.001
     - 0.003
   * - ss_hot_lowrc
     - 0.304
     - 0.352
     - 0.003
     - 0.000
     - 0.007

The pull-up is almost all of the current with enable low. At 0.35 vdd the input NMOS conducts a little, which adds 0.1 uA at tt and 0.5 uA at ff_hot. The enable testbench of benches/blocks.toml sweeps the pin up and down on the power_down block alone (schematic):

.. list-table::
   :header-rows: 1

   * - Corner
     - Threshold (V)
     - Threshold (fraction of vdd)
     - Supply current, pin at 0.35 vdd (uA)
     - Highest supply current of the sweep (uA)
     - Pull-up current, pin at 0 V (uA)
   * - tt
     - 0.7585
     - 0.421
     - 0.659
     - 6.1
     - 0.545
   * - ss_cold
     - 0.6145
     - 0.379
     - 0.319
     - 0.92
     - 0.314
   * - ss_hot
     - 0.7045
     - 0.435
     - 0.348
     - 5.0
     - 0.300
   * - ff_cold
     - 0.8113
     - 0.410
     - 1.212
     - 41.4
     - 0.964
   * - ff_hot
     - 0.9276
     - 0.469
     - 1.341
     - 44.3
     - 0.850

A DC sweep has no hysteresis, so the rising and falling thresholds of the block are equal.

Compression
-----------

``make sweep`` steps a 2.44 GHz tone by 1 dB every 40 cycles from -40 dBm through the whole LNA (sweep testbench), through the input stage alone on its interstage network with the gain stage's gate as its load and d2 on a 50 ohm bias tee (stage1_sweep testbench), both on the extracted core, and through the gain stage alone driven into its interstage network (gain_stage testbench, schematic). It runs tt, ss_cold, ss_hot and ff_cold. Doubling the cycles at each level moved the result at ss_cold by 0.04 dB in the first release.

.. list-table::
   :header-rows: 1

   * - Corner
     - LNA input P1dB (dBm)
     - Stage 1 input P1dB at g2, in the LNA (dBm)
     - Stage 1 input P1dB at g2, alone (dBm)
     - Gain stage output P1dB (dBm)
   * - tt
     - -16.1
     - -11.5
     - -11.1
     - -0.1
   * - ss_cold
     - -18.5
     - -12.5
     - -12.2
     - -2.6
   * - ss_hot
     - -17.5
     - -11.3
     - -10.9
     - -3.5
   * - ff_cold
     - -17.1
     - -13.4
     - -12.8
     - +0.4

Stage 1 alone compresses near -11 dBm, well above the -19 dBm at which the plan would raise M1's current, so M1's current was not raised. The third release lowered the drain load at d2 from about 380 to 208 ohm at tt, and raised the interstage load, so the gain stage's output P1dB fell by 1.9 to 2.6 dB and stage 1 drives it harder. The second release's sweep gave -14.6, -16.7, -16.3 and -15.0 dBm for the LNA at the same corners. The gain stage misses the plan's output P1dB of 0 dBm at every corner but ff_cold. The cascade still has 3.5 dB of margin on the specification's -22 dBm at ss_cold, and 2.5 dB on the plan's -21 dBm. The ip1db row itself is judged on the model, below.

Model
-----

The model testbench (benches/model.py, a command testbench of signoff/lna.toml) simulates four blocks alone at the corner, each from its own deck in benches/model: the input network with the input cascode (rf_in to d1), the interstage network (d1 to the gate resistance of M2), the gain cascode with that resistance (to d2) and the output network (d2 to rf_out). The core is its extracted layout in every deck, and the fixtures feed the drains through bias tees that are transparent at 2.44 GHz. Every block is referred to the IP's vss. The input block has a third port at its vss_in pin, so ocarina/model.py joins it to the cascade of the other three node to node in admittance form, adds the vss return as a lead common to all three ports and closes the third port with the vss_in return. The current of M1 that leaves by vss_in and comes back through vss is kept that way. The noise is carried as correlation matrices from ngspice's sp analysis, which gives Cy at the circuit's own temperature.

Compression comes from two short stepped-tone transients at the corner, 16 levels 2 dB apart from -30 dBm with 10 cycles each. The input stage is driven from a 50 ohm source on its interstage network, loaded by the gain stage's gate (input_tone deck). The gain stage is then driven at its gate, on its output network, with stage 1's output at g2, level by level, including its second and third harmonics (gain_tone deck). Each gives a stage's fundamental gain against drive, and the cascade drives stage 2 with stage 1's compressed fundamental. The testbench also simulates the whole amplifier and compares the two. It takes about 75 s a corner.

Note that the specification describes the model's compression as taken from DC sweeps of each stage's transconductance. The model did that in the first release, and its input P1dB was then 1.5 to 2.3 dB above the power sweep. The attempts that kept the DC sweeps are recorded under the design failures below. None came within 1 dB of the sweep, so the model now uses the block transients.

The model against the transistors, from ``make datasheet`` (model and rf testbenches) and ``make sweep``, both on the extracted core, is the table in the datasheet (doc/datasheet_model.rst, generated). In short:

.. list-table::
   :header-rows: 1

   * - Corner
     - Model S21 against rf (dB)
     - Model NF against rf (dB)
     - S11 difference in band
     - S22 difference in band
     - Model input P1dB (dBm)
     - Sweep input P1dB (dBm)
   * - tt
     - +0.14
     - -0.11
     - 0.010
     - 0.011
     - -15.8
     - -16.1
   * - ss_cold
     - +0.10
     - -0.10
     - 0.007
     - 0.009
     - -18.2
     - -18.5
   * - ss_hot
     - +0.12
     - -0.09
     - 0.007
     - 0.012
     - -17.3
     - -17.5
   * - ff_cold
     - +0.20
     - -0.14
     - 0.013
     - 0.011
     - -16.8
     - -17.1
   * - ff_hot
     - +0.27
     - -0.14
     - 0.016
     - 0.013
     - -14.5
     - not run
   * - ss_hot_lowrc
     - +0.19
     - -0.10
     - 0.008
     - 0.012
     - -17.6
     - not run

The model's input P1dB is 0.2 to 0.3 dB above the sweep at the four corners that ``make sweep`` runs. Its worst corner is ss_cold at -18.2 dBm, 3.8 dB above the specification's -22 dBm.

The model testbench compares all four S-parameters with the whole amplifier on the blocks' grid and prints the largest magnitude of each vector difference from 2.40 to 2.48 GHz. The project's rows model_s11 and model_s22 hold those of S11 and S22 at 0.03. In the second release the model's S21 sat 0.24 to 0.49 dB low and its S22 differed by 0.04 to 0.055, because the blocks coupled through vdd, which no block deck carries with its neighbours. The coil feeds of the third release (see Output match and coil feeds) take that loop out of the circuit, and the differences are now at most 0.016 for S11 and 0.013 for S22 at every corner. The model's S21 now reads 0.10 to 0.27 dB above the transistors, within the plan's goal of 0.2 dB at every corner but ff_hot. What remains was not traced. The vector difference of S21 is 0.07 to 0.21, most of it phase.

``make views`` runs the model testbench at the five corners and copies the Touchstone files of the model to build/views. A unit test writes a view of a known noisy two-port and reads it back with scikit-rf, which finds its S-parameters and its noise parameters at 2.44 GHz.

Budgets missed
--------------

- The gain stage current is 2.87 mA at ss_cold against the plan's 3 mA (startup testbench, extracted core). One more mirror unit gave 3.26 mA there but cost 0.45 dB of S21 at ss_hot, where headroom is short, so it was not kept.
- The gain stage output P1dB is below 0 dBm at tt, ss_cold and ss_hot, as above.
- S21 spans 1.87 dB over the five locked corners, inside the plan's 2 dB, and 2.98 dB with the crossing ss_hot_lowrc. It is 15.67 dB at tt against the plan's 14.5 dB.
- The model's S21 is 0.27 dB above the transistors at ff_hot, against the goal of 0.2 dB. It is within 0.2 dB at the other four corners and at ss_hot_lowrc.
- M3's noise share is 0.040 against 0.03.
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
   The first extraction of the core gave K = -1.04 at tt on 0.1 to 10 GHz and the magnitude of S22 above 0 dB from 8 GHz up (rf testbench), while the schematic had K of 1.68 to 20 GHz. M4's drain and source strips ran side by side for their whole 2.5 um, with 31.5 fF between d2 and M4's source. That capacitance from the output of the common-gate device to its input gives the cascode a negative output conductance that grows with frequency. Removing only that capacitor from a copy of the extracted netlist brought K back to 2.82 (a scratch configuration, not committed). The strips of M2, M4, M1 and M3 now keep their met1 on the half of the finger where their strap lies, so drain and source metal no longer face each other, and the capacitance fell to 14.7 fF (31.5 to 14.7 fF from d2 to M4's source, 71 to 33 fF from s1 to x, 40 to 18 fF from d1 to x). K on 0.1 to 20 GHz was still 0.93 at tt, so d2 is damped above the band by 54 fF and 102 ohm to vdd in the output network. At 2.44 GHz that branch is mostly its capacitance, which moved the output tuning down and raised S21 by 0.6 dB at tt. K to 20 GHz was then at least 1.49 at every corner. The third release removed that branch, because the 600 ohm load at d2 damps the node above the band too, and K to 20 GHz is at least 2.17 at every corner without it.

The first model missed S21 by 0.97 dB
   The first fixtures kept the package return inside every block, so each block saw only its own current in it. The model gave 14.75 dB at tt against 15.72 dB from the amplifier, and S11 of -17.6 dB against -13.6 dB, because the output current through the shared return feeds back to M1's source. Every block is now referred to the IP's vss, and the return is added to the cascade as a lead common to both ports. The error fell to 0.26 dB at tt and S12 now agrees within 0.1 dB (model testbench).

NF and S21 at ss_hot after extraction
   With the drawn core, NF at ss_hot rose from 3.81 to 4.19 dB and S21 fell to 13.14 dB, 0.14 dB above the 13.0 dB that the design keeps as its own floor, 1 dB inside the specification (rf testbench). Part of the rise is the gate resistance, which the drawn gates put at 3.2 ohm for M1 (two rows of contacts at both ends of every finger), against the 2 ohm estimate, and at 7 ohm for M2 against 3.3 ohm. The interstage load was raised from 65 to 69 ohm, which brought S21 at ss_hot to 13.69 dB and NF to 4.03 dB, and S21 at ff_cold to 16.36 dB.

The common lead after the return split
   With Ls on vss_in, the model first kept the vss return as a lead common to both ports. The input block's deck returned vss_in to its own reference, which is vss there, so the model put the shared return back. Its S12 at tt was -32.9 dB against -40.3 dB from the amplifier, and its S21 was 0.46 dB low (model testbench). The input block now has a third port at its vss_in pin, and the model closes that port with the vss_in return after adding the common lead. S12 then agrees within 0.1 dB and the S21 error is 0.40 dB at tt.

The compression of the DC describing function
   The model's input P1dB was 1.5 to 2.3 dB above the power sweep. Sweeping each stage alone showed both stages wrong, the gain stage by the most. These attempts were made on the extracted core of the first release, before the return was split, each read by the model testbench at tt against the sweep's -14.08 dBm:

   .. list-table::
      :header-rows: 1

      * - Attempt
        - Change
        - Model input P1dB at tt (dBm)
      * - 1
        - Each stage's DC curve on a resistor of the magnitude of the load from the block cascade (334 ohm at d2)
        - -12.62
      * - 2
        - The loads measured in place by an AC test current (71 ohm at d1, 341 + j81 ohm at d2, which counts the gain cascode's own drain capacitance and the supply path)
        - -12.84
      * - 3
        - Stage 1 from a stepped-tone transient, stage 2 still from its DC curve on the load in place
        - -13.60
      * - 4
        - Both stages from stepped-tone transients, stage 2 driven by a pure sine
        - -14.36

   Two causes remained that a DC curve cannot hold. In place, the transconductance of stage 1 compresses 0.2 to 0.4 dB more than its DC curve predicts at the same gate swing, which points at the cascode node between M1 and M3, although that was not proved. Near its 1 dB point stage 1 also puts a second harmonic of about 20% on g2, which moves the gain stage's compression, so attempt 4 was 0.97 dB pessimistic at ss_hot. The model now replays stage 1's output with its second and third harmonics into the gain stage. On the first release's core it then read -14.21, -16.38, -15.76 and -14.84 dBm at tt, ss_cold, ss_hot and ff_cold against the sweep's -14.08, -16.49, -15.87 and -14.05 dBm. With the return split it reads within 0.4 dB of the sweep at those corners (see the model above).

The enable buffer against DRC
   The first drawing of the power-down devices gave li.5 errors (36 in KLayout, 144 in Magic) and met1 area errors, because the contact column of a 1 um finger left the li 0.075 um short of its enclosure and an unused 0.35 um gate bus was under met1's least area. The small devices now have 1.1 um fingers and one gate bus each, on the side that faces their tracks (``signoff run signoff/lna_core.toml --only drc,lvs``).

The start device's source cut off
   The first LVS of the redrawn core reported a device whose source reached its net only through the substrate. The start-up device's tap had lost its met2 link when the pull-up's gate moved from vss to enb. The tap is now tied to the vss column beside it.

The divider switch at 2.2 um
   With a 2.2 um PMOS at the top of the vc2 divider, vc2 fell by 7.5 mV at tt (bias testbench, schematic) and S21 at ss_hot by 0.08 dB (rf testbench, extracted core), because M2 sits near triode there. The switch is 4.4 um wide, two fingers.

make datasheet stopped on rows set at tt
   ``make datasheet`` forced the five corners on every row, so the rows set at tt alone (idd, off_tt) were also judged at ff_hot, where they are not limits, and signoff sim exited 1 through the pipe. The target now runs each row at its own corners.

The enable threshold at the plan's ratio
   The plan put the first inverter's threshold at 0.41 to 0.43 vdd over the corners. With the NMOS at 1.1/11 um, a sweep of the PMOS length on the block alone (scratch copies of the enable testbench, schematic) gave 0.360 to 0.400 vdd at 1.1/4 um, only 15.6 mV above 0.35 vdd at ss_cold, then 0.368 to 0.431 vdd at 1.1/2 um, 0.373 to 0.446 vdd at 1.1/1.5 um, 0.376 to 0.458 vdd at 1.1/1.2 um and 0.379 to 0.469 vdd at 1.1/1 um. Near 0.42 vdd both devices are close to weak inversion, so the trip point spreads with temperature more than the plan's estimate. The PMOS is 1.1/1 um, which gives the most even margins to both edges.

The threshold ramp read the lag
   The threshold testbench first ramped enable over 0.2 ms and then 0.5 ms. It read the rising threshold up to 17 mV high and the falling one up to 14 mV low at ss_cold, because near the trip point the inverter has little overdrive and the bias lags the pin by far more than its 1 us wake-up time. The ramp takes 8 ms now, which leaves about 3 mV each way.

The threshold testbench past a missing crossing
   A test of the threshold testbench on a stand-in amplifier whose output stage never reaches half its current (tests/test_threshold.py) showed that ngspice carries on past a failed measure and a failed comparison, and the first cut printed a rising threshold of 0.72 V from stage 1 alone. Every crossing is now preset to -1, and the figures are printed only when all four crossings are found.

M2 near triode at low res, ss, 1.62 V and 85 C
   With vc2 at 9/10 of vdd, S21 was 11.45 dB at slow transistors with low res and cap, 1.62 V and 85 C, against the specification's 12 dB (``signoff sim signoff/lna.toml rf --corner ss_hot_lowrc``, extracted core), and the tone gain 11.37 dB. The locked corners pair slow transistors with high passives, and the crossings run before took low passives with slow transistors only at -40 C, where the stages keep their headroom. The reference sets its current with res_high_po, so at low res both stage currents rise (stage 2 from 3.98 to 5.38 mA against ss_hot), while vc2 stayed at 1.45 V. M2 was left 0.30 V of VDS against a Vdsat of 0.27 V, and the replica loop drove its VGS to 1.23 V to force the current, while M4 kept 0.96 V (operating point, scratch deck on the schematic core). The top unit of the vc2 divider was cut to a quarter (8.2 um), which sets vc2 at 0.973 of vdd, after a scratch sweep of the tap on the schematic core gave 12.29, 13.88, 14.36 and 14.46 dB at the crossing for 0.9, 0.947, 0.973 and 0.98 of vdd. On the extracted core this first attempt gives 13.44 dB there, with 0.39 V of VDS on M2 (schematic core), and S21 rose by 0.15 dB at tt and 0.70 dB at ss_hot and by 0.08 dB at ff_cold, where it is highest. The crossing is now a corner of signoff/lna.toml, so CI holds every row there.

Crossings
---------

Each testbench of the whole LNA was run on the extracted core at four crossings of the ranges, and the gain_stage testbench on the schematic. Three crossings are defined in benches/crossings.toml: ss at 1.62 V and -40 C with low res and cap (ss_cold_lowrc), ff at 1.98 V and 85 C with high res and cap (ff_hot_highrc), and ff at 1.62 V and 85 C with low res and cap (ff_hot_lowvdd). They were run once outside CI as ``signoff sim benches/crossings.toml rf tone startup output package powerdown threshold model --corner ss_cold_lowrc,ff_hot_highrc,ff_hot_lowvdd --samples 0``. The fourth, ss at 1.62 V and 85 C with low res and cap (ss_hot_lowrc), is a corner of signoff/lna.toml, so CI holds every row there, and its figures are from ``make datasheet``.

.. list-table::
   :header-rows: 1

   * - Crossing
     - S21 (dB)
     - NF (dB)
     - S11 (dB)
     - S12 (dB)
     - S22 (dB)
     - K to 20 GHz
     - K with 0.15 nH returns
     - Tone gain (dB)
     - Supply (mA)
     - i1 / i2 (mA)
     - Model input P1dB (dBm)
     - Gain stage OP1dB (dBm)
     - Enable at 0 V, 0.35 vdd (uA)
     - Margins to 0.35 vdd, 0.5 vdd (mV)
   * - ss_cold_lowrc
     - 14.75
     - 2.30
     - -12.82
     - -44.11
     - -12.37
     - 2.38
     - 1.82
     - 14.71
     - 8.12
     - 3.26 / 4.08
     - -17.3
     - -2.3
     - 0.31, 0.32
     - 43.1, 193.0
   * - ff_hot_highrc
     - 15.88
     - 3.21
     - -9.75
     - -42.53
     - -11.63
     - 2.34
     - 1.83
     - 15.86
     - 8.65
     - 3.63 / 4.24
     - -15.6
     - +0.6
     - 1.09, 1.56
     - 232.2, 60.6
   * - ff_hot_lowvdd
     - 13.98
     - 3.29
     - -11.30
     - -43.56
     - -12.22
     - 2.52
     - 1.93
     - 13.94
     - 11.26
     - 4.72 / 5.51
     - -16.0
     - -2.5
     - 0.54, 0.64
     - 131.2, 107.2
   * - ss_hot_lowrc
     - 13.44
     - 3.27
     - -13.35
     - -44.14
     - -12.61
     - 2.40
     - 1.82
     - 13.36
     - 11.09
     - 4.53 / 5.48
     - -17.6
     - -5.1
     - 0.30, 0.35
     - 133.9, 104.3

Every row of the specification and of the project holds at the four crossings, apart from the rows set at tt alone, which a crossing does not judge. ss_hot_lowrc gives the lowest S21 and tone gain of every corner and crossing, because the low res corner raises both stage currents there while the supply is at its lowest, and M2 is shortest of headroom (see M2 near triode at low res under the design failures). The supply current is above 11 mA at ff_hot_lowvdd and ss_hot_lowrc, and the current with enable low is above 1 uA at ff_hot_highrc, but the specification sets the first at 1.8 V and 27 C only and the project sets the second at tt, with 10 uA at every corner. The bias testbench (schematic) gives stage currents of 3.41 / 4.15 mA, 3.72 / 4.20 mA, 4.88 / 5.46 mA and 4.73 / 5.56 mA at the four crossings, and vc2 of 1.56 V at the three at 1.62 V.

Differential variant
--------------------

The differential variant (lna_diff) is built from the single-ended blocks for better coupling immunity. Each half is a copy of the single-ended signal path: an input network, an input cascode, an interstage network, a gain cascode and an output network. The stages (input_cascode and gain_cascode), the input network and the decoupling are reused unchanged. The halves share the beta multiplier (bias_ref), the enable buffer (power_down) and the replicas of a bias distribution of their own (bias_dist_diff), and each replica feeds the gate of each half through a feed resistor of its own, so the shared nodes carry only common-mode current. Both Ls meet at one node (common) that returns through a 2 nH coil, Lcm, to a pin of its own (vss_in), and the differential current never crosses that coil. One matching cell (matching_diff) holds the interstage and output networks of both halves. It differs from the single-ended cell in its interstage load and in its coils, which are coupled pairs (ip/coil_pair.spice), one across d1p and d1n and one across d2p and d2n. The core (ip/lna_diff_core.spice) is drawn (see the drawn core below), and every testbench of the variant simulates it from its extracted layout, capacitance only, with the networks around it as schematic. signoff's table still says "met on the schematic" for these rows, because it says so whenever any cell that a testbench simulates is schematic; build/signoff/lna_diff/netlists/lna_diff_core.spice shows the extracted netlist that the testbenches take.

Every testbench of the variant (benches/diff) places 0.5 nH and 0.05 ohm in the vss and vss_in returns, five times the single-ended allowance, and 0.5 ohm and 1 nH in the supply (benches/diff/board.spice). The package testbench places 1 nH in each return. They are run as ``signoff sim signoff/lna_diff.toml BENCH --corner CORNER``. The rf testbench drives the four ports in one sp sweep, and ocarina/rf.py converts the result to mixed mode with scikit-rf (100 ohm differential and 25 ohm common-mode references). The differential-mode two-port carries the specification's figure names, so every locked row judges Sdd21, Sdd11, Sdd12, Sdd22 and the differential-mode K and Delta. For .noise, one source is the differential EMF, split by noiseless sources of plus and minus one half, each in series with its 50 ohm input port, and NF is referred to a 100 ohm source at 290 K. A pair of matched pads with a loss of exactly 4 reads 6.02 dB through this arrangement (tests/test_rf_diff.py).

Common-mode return
~~~~~~~~~~~~~~~~~~

The common-mode K was run first, at ff_cold, before anything else was tuned. The runs below used scratch copies of the rf testbench with the first-cut bias (M1 replica's source resistor scaled with each return) and the single-ended interstage load of 101 ohm. K and abs(Delta) are the worst from 0.1 to 20 GHz of the common-mode two-port.

.. list-table::
   :header-rows: 1

   * - Common-mode return
     - Lowest K (frequency)
     - Highest abs(Delta)
   * - none, a plain split
     - -0.976 (0.48 GHz)
     - 1.168
   * - 10 ohm
     - -0.316 (0.49 GHz)
     - 0.997
   * - 20 ohm
     - 0.445 (0.49 GHz)
     - 0.997
   * - 40 ohm
     - 0.934 (2.21 GHz)
     - 0.998
   * - 60 ohm
     - 1.026 (20 GHz), 1.23 below 15 GHz
     - 0.998
   * - 1 nH coil
     - 1.025 (20 GHz), 1.12 below 15 GHz
     - 0.996
   * - 2 nH coil
     - 1.025 (20 GHz), 1.76 below 15 GHz
     - 0.996
   * - 3 nH coil
     - 1.025 (20 GHz), 2.26 below 15 GHz
     - 0.996

The plain split oscillates in common mode, as the plan expected. The vss return is the cause: with 10 ohm and the return made ideal (1 pH), the common-mode K rose to 43.7 and Scc12 at 2.44 GHz fell from -17 to -58 dB. A larger damping resistor in the decoupling (12 ohm instead of 4 ohm) gave 0.19, and the input MIMs' bottom plates moved to the board's ground gave 0.11, so neither is a cure. A resistor needs about 60 ohm (with the final 118 ohm interstage, 50 ohm gave 0.982 and 60 ohm gave 1.026), and 60 ohm drops 0.4 V, which leaves M1 with 17 mV of drain-source voltage at tt. The common mode therefore returns through a coil, a lumped model with a Q of 10 like the other coils, off the core. 2 nH was chosen over 1 and 1.5 nH for margin. Its 3.07 ohm of loss drops 18 mV at tt, and the M1 replica carries 35 times that resistance (107 ohm of res_generic_po) in its source, because both halves' M1 current crosses the coil. The replica follows the coil model's resistance, so a coil of another DC resistance moves M1's current.

Near 20 GHz the common-mode K sits at 1.022 to 1.025 whatever the return. There the amplifier has no gain, and the two-port is a reciprocal, lossy coupling through the vss return and the wire loads (Scc21 = Scc12 = -13.5 dB), so K stays above 1, but with a thin margin that the drawn core must confirm.

The runs above returned Lcm to vss. The fourth release moves it to vss_in, as described below.

Common mode of the fourth release
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The landed variant amplified the common mode almost as much as the differential signal (Scc21 of +5.6 to +8.7 dB over the corners), and with 1 nH in the vss return its common-mode K fell to 0.68 at ff_cold. The interstage and output coils of the two halves are now coupled pairs. Each pair is wound so that a differential current adds the flux of its windings and a common-mode current cancels it, so the differential mode sees L (1 + k) and the common mode L (1 - k). With k = 0.5 the windings are 8 and 5.6 nH, the differential mode sees the 12 and 8.4 nH of the single-ended networks and resonates d1 and d2 in band as before, and the common mode sees 4 and 2.8 nH. At d1 the common mode then finds about 61 ohm of reactance across the 118 ohm load, and at d2 about 43 ohm across the 600 ohm and the output, so neither stage has a load for it. A k of 0.5 is well within what a drawn symmetric pair reaches (about 0.7).

A pair is modelled two ways, because the loss of a drawn pair lies between them. ``pair_q`` is a parameter of every testbench of the variant. With pair_q = 1 each winding carries R = 2 pi (2.44 GHz) L (1 + k) / 10, so the differential inductance has a Q of 10 and the differential mode is exactly the single-ended network of the earlier release. With pair_q = 0 each winding carries R = 2 pi (2.44 GHz) L / 10, its own Q of 10, which leaves the common mode less damped (Q of 3.3 against 5.0 for k = 0.5). Each row is held on the model that is worse for it. The rf testbench sweeps both in one deck, with the same mismatch seed. Sdd21, NF, Sdd11, Sdd12, Sdd22 and the differential-mode K come from the first sweep, and Scc21, the common-mode K and Delta, the conversion and the balance from the second. The package testbench runs the second model alone. The immunity testbench takes the first, because it lowers the signal's gain by more than the second lets the disturbance through (54.6 against 54.9 dB of bounce rejection and 60.0 against 60.2 dB of supply rejection, worst of 20 seeds at tt, with k = 0.6 on the first return pin). The second model gives 0.65 dB more Sdd21 (16.67 dB at most over 20 seeds at ff_cold), which is inside 18 dB.

Four candidates were weighed for the common-mode K with 1 nH in the vss return, each run on the package testbench of the variant at ff_cold with the bias of the earlier release. The first three returned Lcm to vss and used pairs with k = 0.6. K is the lowest of the common-mode two-port from 0.1 to 20 GHz.

.. list-table::
   :header-rows: 1

   * - Candidate
     - 1 nH
     - 1.5 nH
     - 2 nH
     - 3 nH
   * - plain 2 nH Lcm, single coils (landed)
     - 0.68
     -
     - -1.25
     -
   * - coupled pairs, Lcm on vss
     - 1.018 (20 GHz), 2.35 at 0.41 GHz
     - 0.30 (0.36 GHz)
     - -0.73 (0.33 GHz)
     -
   * - coupled pairs, 30 ohm across Lcm
     - 0.90 (5.2 GHz)
     - -0.19 (0.37 GHz)
     - -1.07 (0.34 GHz)
     -
   * - coupled pairs, Lcm on vss_in with the same inductance in each return
     - 1.027 (20 GHz), 2.69 at 3.85 GHz
     -
     - 1.017 (20 GHz), 1.86 at 3.91 GHz
     - 1.014 (20 GHz)

The pairs alone meet the row at 1 nH, but their margin ends between 1 and 1.5 nH. Near 0.36 GHz both common-mode ports reflect almost fully, so a loop gain of -100 dB through the return (Scc21 times Scc12) is enough to turn K below 1. That loop closes in the one inductance shared by the input loop through Lcm and the supply decoupling. A resistor across Lcm makes it worse, as the plan expected, because it takes the common-mode degeneration away at 5 GHz. A return pin of its own for Lcm opens the loop, and with it the common-mode K stays above 1 at every corner with 1, 2 and 3 nH in each return. The variant therefore has a sixth pin, vss_in, which returns Lcm alone, as the single-ended IP's vss_in returns Ls alone. On the final circuit the package testbench gives at least 1.023 at 1 nH (ss_hot), and a scratch copy of it gives at least 1.017, 1.014 and 1.012 at 1.5, 2 and 3 nH in each return, lowest at 20 GHz at every corner. The same scratch copy with Lcm put back on vss gave 0.21 at 0.36 GHz at ff_cold and 0.66 at ff_hot with 1.5 nH, and 1.015 with 1 nH.

The coupling factor was then chosen with the return pin in place (rf and package testbenches, bias of the earlier release):

.. list-table::
   :header-rows: 1

   * - Pairs
     - Scc21, tt / ss_hot / ff_cold (dB)
     - Common-mode K, 0.5 nH
     - Common-mode K, 1 nH
   * - k = 0.5 in both networks
     - -21.3 / -19.2 / -22.4
     - 1.042
     - 1.022
   * - k = 0.6 in both networks
     - -17.5 / -15.7 / -19.5
     - 1.047
     - 1.025
   * - k = 0.7 in both networks
     - -15.3 / -14.1 / -16.6
     - 1.059
     - 1.032
   * - k = 0.6 at d1 only, single coils at d2
     - -7.9 / -10.0 / -6.2
     - 1.033
     - 1.018
   * - k = 0.6 at d2 only, single coils at d1
     - -19.1 / -19.2 / -19.5
     - 1.047
     - 1.025

On the testbenches' 0.5 nH returns Scc21 does not fall as k rises. With both returns made ideal (1 pH, scratch copy of the rf testbench) it does, to -11.8 dB at tt for k = 0.5 and -24.5 dB for k = 0.7, at -11.6 to -12.0 dB over tt, ss_hot and ff_cold for k = 0.5. The return inductance is therefore part of the common-mode path, and with 0.5 nH it cancels part of what the pairs let through at k = 0.5. That path was not split further. The output pair does most of the work. Both pairs are kept at k = 0.5, the lowest coupling of the three and the lowest Scc21. The differential mode is the same network as before in all of them, so Sdd21, NF and Sdd22 did not move.

Bias point
~~~~~~~~~~

The variant is held to 11 mA at tt, to 11 mA over 20 mismatch seeds there, and to a mean plus 3 sigma of 11 mA over 100 seeds there, so the halves run at a low-power point. The M1 and M2 replicas are the ones drawn in each half's input and gain cascode cells, and both halves' replicas are joined. The two M1 replicas (4 fingers of 5 um each, 1 to 17.5 of both M1) run at 300 uA from 12 units of 25 uA, and the two M2 replicas (2.5 um each, 1 to 20 of its own M2, with 20 times its degeneration) at 200 uA from 8 units. At 1.9 mA the gain stage of the single-ended interstage load gave too little gain, so matching_diff raises the interstage load from 101 to 118 ohm. M3's gate is biased from a branch of its own: one unit of 25 uA into a diode-connected replica of M3 (1.5 um) on a 20 kohm res_high_po level resistor, so vc1 is M3's Vgs plus a level that follows the reference current. The single-ended bias takes vc1 from the M2 replica's gate, which at the variant's lower M2 current sits too low. Both halves' M1 current crosses Lcm, whose 3.07 ohm lifts the sources by about 16 mV. The drawn input cascode ties its replica's source to the guard ring, so the copy of that drop sits in the replicas' gate feed instead: two res_high_po units of 145 ohm in parallel between the copies and the replicas' gates lift g1 by 22 mV at tt, which also sets M1 between the 25 uA steps of the copies. The bias draws 0.89 mA at tt.

Stage currents (startup testbench, extracted core, from ``signoff run signoff/lna_diff.toml --only spec``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply (mA)
     - M1 / M2 a half (mA)
   * - tt
     - 9.94
     - 2.61 / 1.91
   * - ss_cold
     - 6.78
     - 1.79 / 1.30
   * - ss_hot
     - 9.46
     - 2.50 / 1.81
   * - ff_cold
     - 10.46
     - 2.76 / 2.01
   * - ff_hot
     - 14.41
     - 3.83 / 2.75

M1's and M2's drain-source voltages were taken at the earlier point below (operating-point deck through a scratch configuration, schematic core), where M1 ran 5% higher: at least 0.364 V for M1 and 0.502 V for M2, both at ss_cold, and at least 0.96 V for M3 and M4. They were not taken again at this point.

Two bias points were recorded before the fourth release. The first put 3.37 mA in each M1 and 1.44 mA in each M2 at tt (8 and 3 replica units), which drew 10.31 mA. Its power sweep gave an input P1dB of -21.76 dBm at ss_cold, 0.24 dB from the specification's -22 dBm, because the gain stage then runs at 1.0 mA there and compresses first. The second moved one unit from stage 1 to stage 2 (3.0 and 1.9 mA at tt), which gave -20.71 dBm at ss_cold for 10.43 mA, and raised NF at ss_hot from 3.15 to 3.28 dB (``make sweep_diff`` and the rf testbench, schematic core).

Over 20 seeds at tt that second point drew 9.98 to 11.25 mA, with a sigma of 0.36 mA, and 2 of the 20 seeds were above 11 mA (startup testbench with mismatch, schematic core). The spread comes from the shared replicas and reference, because every stage current moves with them (a sigma of 4.2% on M1 and 5.8% on M2). The worst seed sat 0.82 mA above the nominal, so the nominal must be at most 10.1 mA for every seed to stay under 11 mA. A larger M2 replica would cut the spread, but at the plan's 2.5 um2 and L = 0.15 um it draws 0.54 mA more than the margin it buys, so the replicas keep their size class and the nominal moves. Each attempt below was run as ``signoff sim signoff/lna_diff.toml startup --corner tt`` (20 seeds), the rf testbench at the five corners with ``--samples 0``, and ``make sweep_diff``, on the networks of the earlier release:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Nominal (mA)
     - Worst of 20 seeds (mA)
     - Sdd21 at ss_hot (dB)
     - NF at ss_hot (dB)
     - Input P1dB at ss_cold (dBm)
   * - second point, 7 units into the M1 replica at 1 to 17.5
     - 10.43
     - 11.25
     - 14.74
     - 3.28
     - -20.71
   * - 8 units into the M1 replica at 1 to 14, M3 replica at 3 fingers
     - 9.92
     - 10.66
     - 14.21
     - 3.42
     - -20.49
   * - 8 units into the M1 replica at 1 to 14, M3 replica at 2 fingers
     - 10.02
     - 10.77
     - 14.28
     - 3.40
     - -20.53
   * - M1 as the second point, M2 replica at 1 to 10 from 7 units
     - 10.16
     - 10.87
     -
     -
     - -21.02

The third row was the design of part A. One more unit into a replica one finger wider takes about 8% off M1 (2.96 to 2.75 mA a half at tt) with whole units only, where one unit fewer into the old replica would take 14%. The cut comes from stage 1, because the gain stage sets the input P1dB at ss_cold, and less gain in stage 1 drives the gain stage less, so the input P1dB even rises by 0.18 dB there. It costs 0.12 dB of NF at ss_hot and 0.46 dB of Sdd21. The M3 replica at 3 fingers would match the new 1 to 14 ratio, but it takes another 0.05 mA from each M1 and 0.02 dB more NF, and lands further below the 10.0 mA aimed at. The last attempt cut M2 instead: it missed the 10.1 mA nominal and lost 0.31 dB of input P1dB at ss_cold, about 1.8 dB per mA of M2 a half, although its larger M2 replica (0.75 um2) cut the M2 sigma from 0.11 to 0.066 mA.

At that point the supply spanned 9.24 to 10.77 mA over the 20 seeds at tt (sigma 0.39 mA, schematic core), with 0.23 mA to the project's row idd_mismatch. The seeds differ from those of the earlier point because an added device reassigns the mismatch draws.

The drawn core changed the replicas. The single-ended input and gain cascode cells, which the variant reuses unchanged, each hold their own replicas, so the variant's replicas became the two halves' replicas in parallel: 40 um of M1 replica instead of 25 um, and 5 um of M2 replica with two degeneration replicas instead of 2.5 um with one. The same currents then need 1.5 times the copies into the M1 replicas and twice those into the M2 replicas. The drawn input cascode also ties its replica's source to the guard ring, so the copy of Lcm's drop moved from the replica's source into its gate feed. Each attempt below was run as ``signoff sim signoff/lna_diff.toml startup --corner tt --samples 0`` on the schematic core, with 8 copies into the M2 replicas throughout:

.. list-table::
   :header-rows: 1

   * - Copies into the M1 replicas, lift resistor
     - M1 a half (mA)
     - Supply (mA)
   * - 12 units, one 5.73 by 0.9 um unit (about 125 ohm)
     - 3.04
     - 10.79
   * - 12 units, two 101 ohm units in parallel (51 ohm)
     - 2.44
     - 9.59
   * - 12 units, one 101 ohm unit
     - 2.85
     - 10.42
   * - 11 units, one 101 ohm unit
     - 2.61
     - 9.91
   * - 12 units, two 145 ohm units in parallel (72 ohm)
     - 2.61
     - 9.94

The last row is the design. The 11-unit point gives the same currents, but an odd count of copies has no place in a point-symmetric array. M1's current follows the lift by about 27 uA a mV, so the lift also trims M1 between the 25 uA steps of the copies. M2 keeps its 1.9 mA. The two M2 replicas together have 0.75 um2 of gate, still below the 2.5 um2 of the plan's mismatch budget.

Over 100 seeds at tt (``make seeds_diff``, which runs ``signoff sim benches/diff/seeds.toml startup --corner tt --samples 100``) the supply current reads:

.. list-table::
   :header-rows: 1

   * - Core
     - Mean (mA)
     - Sigma (mA)
     - Mean plus 3 sigma (mA)
     - Highest seed (mA)
   * - schematic, landed point of part A (10.02 mA nominal)
     - 10.05
     - 0.32
     - 11.00
     - 10.84
   * - schematic, final point
     - 9.98
     - 0.29
     - 10.85
     - 11.03 (seed 88)
   * - extracted, final point
     - 9.98
     - 0.31
     - 10.90
     - 10.66 (seed 40)

The mean plus 3 sigma is 10.90 mA on the extracted core, 0.10 mA inside 11 mA, and the 20 seeds of the row idd_mismatch span 9.36 to 10.51 mA there. Seed 88 of the schematic draw lies 3.6 sigma above its mean, and the extracted draw has no such seed, because the extracted netlist draws its mismatch on other instances. The larger replicas cut the sigma from 0.32 to 0.29 mA on the schematic, and the nominal came down by 0.08 mA. The cost, against the landed point of part A on the schematic core with estimated loads, is 0.34 dB of Sdd21 at ss_hot (14.28 to 13.94 dB) and 0.09 dB of NF there (3.40 to 3.49 dB), from M1's 5% lower current. The input P1dB at ss_cold moves from -20.37 dBm (schematic core of part A) to -20.02 dBm (``make sweep_diff``, extracted core), because the lower stage-1 gain drives the gain stage less.

Drawn core of the variant
~~~~~~~~~~~~~~~~~~~~~~~~~

``make layout`` also runs layout/lna_diff_core.py, which writes build/layout/lna_diff_core.gds, and scripts/lef.py then writes a LEF abstract of each core beside its GDS. ``make picture`` draws doc/lna_diff_core.png.

.. image:: lna_diff_core.png
   :width: 100%

The core is 293.6 by 150.2 um (0.044 mm2). One half (the cell lna_diff_half) holds the drawn input_cascode and gain_cascode cells, unchanged, with the routes from the bias down to them and out to the edges. The n half is the same cell reflected about the vertical axis, so every route of one half is the mirror image of the other's and DRC holds by symmetry. Each input cascode sits at its outer edge, where g1 and s1 leave. d1, g2 and d2 leave at the bottom of the half, d2 in met4 beside its gain cascode, and a vss strap on the axis runs between d2p and d2n from the bias to the guard ring.

The shared bias (layout/bias_diff.py) sits above both halves, centred on the axis. It reuses the single-ended bias's beta multiplier with its start-up, the enable buffer and the mirror array (``draw_reference`` and ``draw_buffer`` in layout/bias.py, drawn once into a cell of their own and moved), so those devices keep the layout that was signed off in lna_core. The mirror array has 3 rows of 14 units in one n-well, point-symmetric about its middle, with the 8 and 8 units of the reference, the 12 copies for the M1 replicas and the 8 for the M2 replicas, and a dummy at each end of every row. The beta multiplier's NMOS row is the single-ended one. The four gate feeds lie along the bottom edge of the bias in mirror image, each head straight over the pin that it feeds, and under the met3 buses that carry the bias nets across, so that g1 and g2 cross none of them. The filters, the level branch with its switches, the lift resistors and the M4 gate divider sit to the right of the mirror, and the five 54 um MIMs run along the top as in the single-ended core.

The replicas are the ones drawn in each half's stage cells, next to their RF devices. Each input cascode holds an M1 replica under an M3 replica and each gain cascode an M2 replica with its degeneration under an M4 replica, and both halves' replicas are joined, so each replica pair is common-centroid about the axis (see the bias point above).

.. list-table::
   :header-rows: 1

   * - Port
     - Layer
     - Edge
   * - g1p, s1p
     - met3, met2
     - left
   * - g1n, s1n
     - met3, met2
     - right
   * - d1p, g2p, d2p, d2n, g2n, d1n
     - met3, met3, met4, met4, met3, met3
     - bottom, in this order from the left
   * - vdd
     - met3
     - top
   * - enable
     - met3
     - left
   * - vss
     - met1
     - bottom, the guard ring

``signoff run signoff/lna_diff_core.toml`` finds zero DRC errors in Magic's full rules and in the PDK's KLayout deck, an LVS match of 111 devices and 13 ports, a LEF abstract true of its layout, and a start-up current of at least 6.78 mA (ss_cold) on the extracted core alone against the locked 3.5 mA. Its extraction puts these capacitances on the port nets of each half, which the schematic estimated from the single-ended core:

.. list-table::
   :header-rows: 1

   * - Net
     - p half (fF)
     - n half (fF)
     - Estimate (fF)
   * - g1
     - 67.71
     - 67.68
     - 70
   * - s1
     - 53.92
     - 53.92
     - 54
   * - d1
     - 30.75
     - 30.75
     - 31
   * - g2
     - 17.67
     - 17.67
     - 19
   * - d2
     - 23.87
     - 23.87
     - 24

The two halves differ by at most 0.03 fF on any port net. vc1 and vc2 carry 369 and 355 fF, most of it their bypass MIMs' top-plate wiring.

Each core has a LEF abstract, build/layout/lna_core.lef and build/layout/lna_diff_core.lef. Each port is a PIN, a stub 1 um deep on its labelled metal at the edge where the net leaves the core, and one obstruction covers the whole outline on li1, met1, met2, met3, met4 and met5 but the stubs, so that a router crosses no RF node. signoff's lef check judges both in their configurations, and tests/test_lef.py checks each layer's cover and each pin's edge and must refuse a LEF with a hole in its met5 obstruction and one whose pin stops short of the edge (tests/cases/).

Against the schematic with the estimated wire loads, the extracted core loses 0.15 dB of Sdd21 at tt and 0.26 dB at ss_cold, and adds 0.01 dB of NF at tt and 0.05 dB at ss_hot (rf testbench, ``--samples 0``; the schematic run is a scratch copy with the estimates put back, run with ``--schematic``):

.. list-table::
   :header-rows: 1

   * - Corner
     - Sdd21, schematic (dB)
     - Sdd21, extracted (dB)
     - NF, schematic (dB)
     - NF, extracted (dB)
   * - tt
     - 14.52
     - 14.37
     - 2.89
     - 2.90
   * - ss_cold
     - 13.69
     - 13.43
     - 2.58
     - 2.61
   * - ss_hot
     - 13.94
     - 13.74
     - 3.49
     - 3.53
   * - ff_cold
     - 15.30
     - 15.26
     - 2.11
     - 2.08
   * - ff_hot
     - 14.87
     - 14.74
     - 3.09
     - 3.08

The common-mode K falls from 1.042 to 1.015 at ss_hot with 0.5 nH in each return, and from 1.023 to 1.009 with 1 nH, because the extracted nets couple to each other rather than to vss alone. Both stay above 1 at every corner.

One corner of the variant's rf testbench takes 11 s on the extracted core (``signoff sim signoff/lna_diff.toml rf --corner tt --samples 0``, one job on an idle machine), against 2.1 s on the schematic. ``signoff run signoff/lna_diff.toml --only spec`` took 382 s on 8 cores.

Results of the variant
~~~~~~~~~~~~~~~~~~~~~~

From ``signoff run signoff/lna_diff.toml --only spec``, extracted core, final circuit. Sdd11, Sdd12 and Sdd22 are the highest from 2.40 to 2.48 GHz. K cm is the lowest K of the common-mode two-port from 0.1 to 20 GHz, on the rf testbench (0.5 nH in each return) and on the package testbench (1 nH in each). Sdd12 stays at or below -95.1 dB (ff_hot), the differential-mode K at or above 3421 (ff_hot), and abs(Delta) of both two-ports at or below 0.9977.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sdd21 (dB)
     - NF (dB)
     - Sdd11 (dB)
     - Sdd22 (dB)
     - Scc21 (dB)
     - K cm
     - K cm, 1 nH
     - Tone gain (dB)
     - Start-up (mA)
   * - tt
     - 14.37
     - 2.90
     - -10.37
     - -19.03
     - -23.24
     - 1.020
     - 1.011
     - 14.31
     - 9.94
   * - ss_cold
     - 13.43
     - 2.61
     - -10.04
     - -12.05
     - -23.78
     - 1.016
     - 1.009
     - 13.31
     - 6.75
   * - ss_hot
     - 13.74
     - 3.53
     - -10.36
     - -11.64
     - -22.35
     - 1.015
     - 1.009
     - 13.67
     - 9.38
   * - ff_cold
     - 15.26
     - 2.08
     - -11.11
     - -11.14
     - -22.15
     - 1.028
     - 1.015
     - 15.18
     - 10.46
   * - ff_hot
     - 14.74
     - 3.08
     - -10.71
     - -11.57
     - -22.69
     - 1.027
     - 1.015
     - 14.70
     - 14.41

Sdd12 is near -100 dB and the differential-mode K is in the thousands, because the two halves are alike in these runs and the return's coupling is common mode only. The rows over 20 seeds at tt gave Sdd21 from 13.75 to 14.79 dB, NF at most 3.04 dB, the supply from 9.36 to 10.51 mA, the output balance at least 50.29 dB (seed 1), the mode conversion at least 51.20 dB, the bounce rejection at least 52.16 dB and the supply rejection at least 57.69 dB (seed 12 for the last three).

Outside CI, the rf testbench was run over 20 seeds at ss_hot and ff_cold on the extracted core (``signoff sim signoff/lna_diff.toml rf --corner ss_hot,ff_cold --samples 20``). Sdd21 spans 13.11 to 14.13 dB at ss_hot and 14.64 to 15.68 dB at ff_cold, so at least 1.11 dB remains to 12 dB and 2.32 dB to 18 dB, against the plan's 0.3 dB. With each winding at a Q of 10 Sdd21 reaches 16.33 dB at ff_cold. NF is at most 3.70 dB (ss_hot, seed 16). The balance is at least 50.72 and 49.53 dB and the conversion at least 51.22 and 52.24 dB, at ss_hot and ff_cold, and Scc21 stays at or below -21.46 dB over the seeds. The immunity testbench was not run over seeds at those corners on the extracted core. The power-down rows hold at every corner as in the single-ended IP: 0.55 uA off at tt (1.10 uA at ff_hot), 0.66 uA with enable at 0.35 vdd (1.57 uA at ff_hot), and all four stage currents within 1.24% of their operating point 5 us after enable rises. The enable threshold leaves at least 43.2 mV to 0.35 vdd (ss_cold) and 60.7 mV to 0.5 vdd (ff_hot).

The schematic figures of part A, with the estimated wire loads and the earlier bias point, were Sdd21 of 13.95 to 15.54 dB, NF at most 3.40 dB and a common-mode K of at least 1.042 and 1.023.

Immunity
~~~~~~~~

The immunity testbench (benches/immunity.sp and benches/diff/immunity.sp, reduced by benches/immunity_post.py) runs three AC sweeps from 2.40 to 2.48 GHz in one deck, so all three see the same mismatch seed. The first drives the input EMF alone, the second a source in series with the vss return at the board, between its 0.05 ohm and the board's ground, and the third a source at the board supply, ahead of the chip's 0.5 ohm and 1 nH. The ports are noiseless 50 ohm. Each rejection is the gain from the EMF to the output over the gain from the disturbance, the lowest in band, and the output of the variant is the differential voltage. The reduction checks that each file holds its own source at 1 V and the others at 0 V. Its known-answer test is a resistive network whose rejections are 12.04 dB and, through a 0.1 pF path from the supply, 16.15 dB at the top of the band (tests/test_immunity.py).

The single-ended IP on its extracted core (``signoff sim benches/blocks.toml immunity --corner CORNER``), against the variant over 20 seeds at tt:

.. list-table::
   :header-rows: 1

   * - Corner
     - Bounce rejection (dB)
     - Supply rejection (dB)
   * - tt, single-ended
     - 3.67
     - 23.41
   * - ss_cold, single-ended
     - 3.62
     - 23.45
   * - ss_hot, single-ended
     - 3.80
     - 23.67
   * - ff_cold, single-ended
     - 3.27
     - 22.89
   * - ff_hot, single-ended
     - 3.37
     - 23.02
   * - tt, variant, worst of 20 seeds
     - 52.23
     - 57.54

The single-ended figures are taken at their worst in band. At 2.44 GHz they read 4.0 and 23.8 dB at tt, near the 4.0 and 23.7 dB that the plan quotes. A bounce on the single-ended vss is almost as strong at the output as the signal, because M2's source and the decoupling return through it. In the variant the same bounce is a common-mode disturbance, which reaches the differential output only through the mismatch of the halves. With exact halves both rejections are above 270 dB and the reduction prints its cap of 200 dB. On the networks and bias of the earlier release the variant gave 44.1 and 50.1 dB (worst of 20 seeds at tt). The coupled pairs, the return pin and the new bias point together raise them by 8.1 and 7.4 dB.

Output balance
~~~~~~~~~~~~~~

The project's row balance holds Sdd21 over Scd21 at 2.44 GHz, the common mode at the output for a differential input, to at least 30 dB over 20 seeds at tt, and the row conversion holds Sdd21 over Sdc21 to the same. Both are taken with each winding at a Q of 10. Scd21 is Sdd21 times half the gain difference of the halves when the halves are apart, but the output pair also shorts the common mode at d2, so a slip ahead of d2 is divided by that as well. One half's interstage load at the single-ended 101 ohm instead of 118 ohm, the slip that the plan worked through, reads a balance of 45.2 dB on a copy (rf testbench at tt with k = 0.6, no seeds), against the 22.7 dB that the plan expected for single coils. A slip in one output network reaches the output directly, and the planted fault output_block (below) is one. Two other one-sided slips in the output network were tried on copies with k = 0.6 and not kept, because neither crosses 30 dB: one half's 600 ohm load at 300 ohm gave 33.8 dB, and its 4 pF block at 40 fF gave 30.05 dB. The known-answer test of the reduction is an amplifier of controlled sources whose Sdd21, Scd21, Sdc21 and Scc21 are 1, 0.1, 0.01 and 0.2, so a balance of 20 dB and a conversion of 40 dB, which tells Scd21 from Sdc21 (tests/test_rf_diff.py).

Compression of the variant
~~~~~~~~~~~~~~~~~~~~~~~~~~

``make sweep_diff`` steps a differential tone at 2.44 GHz from -37 dBm of available power in 1 dB steps (benches/diff/sweep.sp), extracted core, final circuit. Stage 1 is read differentially at both g2. It runs tt, ss_cold, ss_hot and ff_cold.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain (dB)
     - Input P1dB (dBm)
     - Stage 1 input P1dB (dBm)
   * - tt
     - 14.36
     - -17.71
     - -12.91
   * - ss_cold
     - 13.40
     - -20.02
     - -14.42
   * - ss_hot
     - 13.72
     - -17.90
     - -12.05
   * - ff_cold
     - 15.24
     - -18.87
     - -15.62

The variant keeps 2.0 dB to the specification's -22 dBm at ss_cold, and 1.0 dB to the plan's goal of -21 dBm. The schematic core of part A gave -18.16, -20.37, -18.36 and -19.31 dBm at the same corners (and -16.42 dBm at ff_hot, run once by hand), and the bias point of the third release -18.45, -20.71, -18.72 and -19.43 dBm. Each step down in stage-1 current gained input P1dB, because the gain stage, which compresses first, is driven less. The variant is 1.0 to 1.8 dB below the single-ended IP at tt, ss_cold and ff_cold and 0.9 dB above it at ss_hot (``make sweep``, extracted core), because its gain stages run at 1.9 mA against 4.3 mA, which costs more than the 3 dB that splitting the input power gains. ff_hot was not swept on the extracted core. The locked ip1db row is taken from the model (see Model of the variant).

Model of the variant
~~~~~~~~~~~~~~~~~~~~

The variant's model testbench (benches/diff/model.py, a command testbench of signoff/lna_diff.toml) simulates four block pairs alone at the corner from the decks in benches/diff/model. They are the input networks with Lcm and the input cascodes, the interstage networks, the gain cascodes with their gate resistors, and the output networks, each pair on the extracted core where it holds one. Each pair runs as a four-port sp analysis with noise at 50 ohm (p input, p output, n input, n output), and ocarina/model.py reduces it to its differential-mode two-port at 100 ohm. The port voltages and currents move to their differential and common modes by one real matrix, and the differential corner of the Y matrix and of the noise correlation is kept. That corner is exact for matched halves, and the common mode, which alone carries Lcm and the returns, does not enter it, so the block decks tie vss and vss_in to the ports' ground. The four two-ports are cascaded with their noise and set against a four-port sp run of the whole variant on the testbenches' board.

Compression comes from two stepped-tone transients at the corner, each of 16 levels of 10 cycles from -30 dBm in 2 dB steps. The input stage pair is driven in antiphase from a 100 ohm differential source, half the EMF on each side, with Lcm and 0.5 nH in each return in place, on its interstage networks with the gain stages' gates as its load and each d2 on a bias tee. The gain stage pair is then driven at each gate with its own half's stage 1 output, harmonics included, so the even harmonics, which are common mode, reach it as in the amplifier, and its second-order currents flow through vss and its return. The cascade drives the gain stage with the input stage's compressed fundamental, as the single-ended model does.

The figures below are from ``signoff sim signoff/lna_diff.toml model`` and ``rf`` at the five corners, extracted core:

.. list-table::
   :header-rows: 1

   * - Corner
     - Model Sdd21 (dB)
     - Transistor Sdd21 (dB)
     - Model NF (dB)
     - Transistor NF (dB)
     - Sdd11 difference in band
     - Sdd22 difference in band
     - Stage 1 input P1dB (dBm)
     - Gain stage output P1dB (dBm)
     - Model input P1dB (dBm)
   * - tt
     - 14.42
     - 14.37
     - 2.80
     - 2.90
     - 0.002
     - 0.003
     - -12.8
     - -2.4
     - -17.64
   * - ss_cold
     - 13.46
     - 13.43
     - 2.51
     - 2.61
     - 0.001
     - 0.002
     - -14.1
     - -5.5
     - -19.75
   * - ss_hot
     - 13.76
     - 13.74
     - 3.46
     - 3.53
     - 0.000
     - 0.003
     - -11.9
     - -3.6
     - -17.82
   * - ff_cold
     - 15.33
     - 15.26
     - 1.94
     - 2.08
     - 0.004
     - 0.002
     - -15.6
     - -2.0
     - -18.76
   * - ff_hot
     - 14.87
     - 14.74
     - 2.95
     - 3.08
     - 0.007
     - 0.003
     - -12.2
     - +0.0
     - -15.91

The model reads 0.02 to 0.13 dB above the transistors' Sdd21, within the plan's goal of 0.2 dB at every corner (the stretch row model_s21_goal), and 0.08 to 0.14 dB below their NF, as the single-ended model does. Its Sdd11 and Sdd22 differ from the transistors by a vector difference of at most 0.007 in band. The gain stage compresses first at every corner, as in the single-ended IP, and its output P1dB is lowest at ss_cold, where the model's input P1dB of -19.75 dBm leaves 2.25 dB to the specification's -22 dBm. One corner of the model takes 2 min 22 s at tt, one job on the extracted core, most of it in the two transients (66 and 61 s), and the four other corners took 2 min 12 s on four jobs.

The model against the power sweep (``make sweep_diff``, extracted core), which was run at ss_cold with 0.5 nH in each return, as the model has, and again with 1 nH:

.. list-table::
   :header-rows: 1

   * - Corner and returns
     - Sweep input P1dB (dBm)
     - Model input P1dB (dBm)
     - Model less sweep (dB)
   * - tt, 0.5 nH
     - -17.71
     - -17.64
     - +0.07
   * - ss_cold, 0.5 nH
     - -20.02
     - -19.75
     - +0.27
   * - ss_cold, 1 nH
     - -20.06
     - -19.75
     - +0.30
   * - ss_hot, 0.5 nH
     - -17.90
     - -17.82
     - +0.08
   * - ff_cold, 0.5 nH
     - -18.87
     - -18.76
     - +0.12

Every difference is within the plan's 0.5 dB. Doubling each return to 1 nH moves the sweep's input P1dB at ss_cold by only 0.03 dB, much less than the review's estimate for the third-order term of a square-law M2 (about a third more), and the cause was not traced. Stage 1 alone reads -14.42 dBm at 0.5 nH and -14.29 dBm at 1 nH there.

The planted fault interstage_unit (tests/faults/interstage_unit.patch) leaves out the second unit of each half's interstage load, so each d1 sees 237 ohm. On a copy at ss_cold the model reads an input P1dB of -22.60 dBm, Sdd21 of 18.20 dB and model_s21 of 0.02 dB (``signoff sim signoff/lna_diff.toml model --corner ss_cold``), so the fault fails the project's row ip1db_ss_cold and leaves model_s21 alone, as case 32 of the review expects.

``make views`` runs both models at the five corners and copies ten Touchstone files to build/views: ocarina_lna.CORNER.s2p at 50 ohm and ocarina_lna_diff.CORNER.s2p, the variant's differential-mode two-port, at 100 ohm. The view tests (tests/test_views.py) write a 50 ohm series resistor at 290 K and the differential pad, read their numbers back from the file and take the noise figure from 50 and from 100 ohm with the Touchstone noise formula.

Crossings of the variant
~~~~~~~~~~~~~~~~~~~~~~~~

The variant's testbenches were run once on the final circuit at the single-ended IP's four crossings, extracted core (benches/diff/crossings.toml, ``signoff sim benches/diff/crossings.toml rf tone startup package powerdown threshold --corner CROSSING --samples 0``):

.. list-table::
   :header-rows: 1

   * - Crossing
     - Sdd21 (dB)
     - NF (dB)
     - Sdd11 (dB)
     - Scc21 (dB)
     - K cm, 0.5 / 1 nH
     - Tone gain (dB)
     - Supply (mA)
     - Threshold margins (mV)
   * - ss_cold_lowrc
     - 13.42
     - 2.46
     - -11.19
     - -28.9
     - 1.021 / 1.012
     - 13.35
     - 9.41
     - 42.7 / 192.8
   * - ff_hot_highrc
     - 14.88
     - 3.23
     - -9.60
     - -19.1
     - 1.021 / 1.012
     - 14.82
     - 10.40
     - 231.8 / 60.6
   * - ff_hot_lowvdd
     - 13.50
     - 3.35
     - -10.32
     - -24.5
     - 1.026 / 1.014
     - 13.47
     - 13.20
     - 130.5 / 107.1
   * - ss_hot_lowrc
     - 13.55
     - 3.34
     - -11.62
     - -26.8
     - 1.020 / 1.011
     - 13.50
     - 13.25
     - 133.3 / 104.3

Every row of the specification and of the project holds at the crossings, apart from the rows set at tt alone, which a crossing does not judge. The power-down rows hold there too (at most 1.09 uA off, 1.56 uA at 0.35 vdd, wake-up within 0.43%), and Sdd22 is at most -11.60 dB. The variant's gain stages run at 2.6 mA a half at ss_hot_lowrc, against 5.5 mA in the single-ended gain stage, so its divider still sets vc2 at 9/10 of vdd. The power sweep and the immunity testbench over 20 seeds were run at the crossings on the schematic core of part A only, where the input P1dB was at least -18.89 dBm (ss_cold_lowrc) and the rejections at least 51.5 and 57.0 dB (ff_hot_highrc), and not again on the extracted core.

Design failures of the variant
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plain split oscillated in common mode
   With both Ls on vss the common-mode K was -0.98 at ff_cold (rf testbench, scratch copy). The common mode now returns through the 2 nH coil, as above.

A resistor for Rcm left M1 in triode
   A resistor needs about 60 ohm for common-mode K above 1, and its 0.4 V drop left M1 17 mV of Vds. The coil drops 18 mV.

Gain with the single-ended interstage load
   With the 101 ohm load of the single-ended cell and the gain stage at 1.45 mA, Sdd21 spanned 12.99 to 14.70 dB, under 1 dB from the lower limit at ss_cold. matching_diff raises the load to 118 ohm.

M3's gate at a fixed share of vdd
   The first cut biased M3 at 0.7 vdd from the divider, which left M1 0.21 V of Vds at ss_cold and 0.20 V at ss_hot. A level resistor inside the M1 replica's branch fixed the headroom but took the replica's PMOS copies short of Vsd, so M1 lost 6% of its current at ss_hot. M3 is now biased from a branch of its own.

Negative numbers in compose
   ngspice's compose read two neighbouring negative numbers as one subtraction ("-0.001 -0.001" became -0.002), in the first cut of the start-up testbench. Every value is now put in parentheses.

An open-circuit optimum in a view
   The first view of the 50 ohm series resistor wrote Gamma_opt as nan, because scikit-rf takes it from Z_opt, which is infinite for a series element, and the file could not be read back. ocarina/model.py now takes Gamma_opt from Y_opt, which is zero there. scikit-rf itself still reads a Gamma_opt of exactly 1 as nan, so the view tests read the noise parameters from the file's numbers with the Touchstone formula, and use scikit-rf for the pad only.

A balun's imbalance that improved the match
   The first balun testbench made its amplitude imbalance by lowering the n arm's ratio alone, so the 50 ohm port no longer saw a 1:2 impedance ratio, and 1 dB of imbalance read 0.09 dB more gain and 1 dB better S11 at tt. The arms' ratios now keep the sum of their squares at one, and the same imbalance costs 0.001 dB of gain.

The port order of se2gmm
   scikit-rf pairs neighbouring single-ended ports into one mixed-mode port, not the first with the third, so a first reading of a pad pair gave Sdd21 of zero. rf.mixed_mode reorders the testbench's ports (rf_inp, rf_outp, rf_inn, rf_outn) before the conversion, and the pad tests fail on any other order.

Input P1dB at the first bias point
   The first bias point left 0.24 dB to the specification's -22 dBm at ss_cold, as above, and one replica unit was moved from stage 1 to the gain stages.

The common mode amplified as much as the signal
   With single coils in each half, Scc21 read +5.6 to +8.7 dB over the corners, and the common-mode K fell to 0.68 at ff_cold with 1 nH in the vss return. The interstage and output coils are now coupled pairs, as above.

A coupled pair entered the wrong way round
   The first cut connected the n winding of each pair with its ends exchanged, so the differential mode saw L (1 - k) and the common mode L (1 + k). Sdd21 read -7.21 dB at tt, and Scc21 read +6.67 dB, exactly the figure of the single coils, which the common mode then saw again (rf testbench, tt). The pair's ports are now end1, tap1, end2 and tap2, with both windings named the same way, and the n winding's current is negated where the testbenches read M2's current through it.

Lcm on the shared vss return
   With the coupled pairs and Lcm on vss, the common-mode K was 0.30 at 0.36 GHz with 1.5 nH in the return at ff_cold, and -0.73 with 2 nH. Lcm now returns through a pin of its own, vss_in.

A resistor across Lcm
   30 ohm across Lcm gave a common-mode K of 0.90 at 5.2 GHz with 1 nH in the vss return at ff_cold, lower than without it, because it takes away the common-mode degeneration. It was not kept.

The supply over mismatch
   Two of 20 seeds at tt drew more than 11 mA at the earlier bias point. The M1 replica now takes one unit more into one finger more, as above.

A one-sided slip that the output pair hides
   One half's interstage load at 101 ohm instead of 118 ohm gave a balance of 45.2 dB, because the output pair shorts the common mode at d2 that the slip makes at g2. The planted fault of the balance row therefore sits in the output network.

The first drawn gate feeds
   The first drawing kept the g1 feed at its single-ended place in the moved reference, 36 um above the bias's bottom edge, so g1 ran the height of the bias's buses and extracted at 72.1 and 72.2 fF against its 70 fF. g2n crossed more buses than g2p and read 19.4 fF against 18.9 fF. All four feeds now lie along the bottom edge under the buses, with each head over its pin, and g1 reads 67.7 fF and g2 17.7 fF in both halves.

s1 and d1 at their estimates
   With the single-ended core's 1 um from the blocks to the guard ring and from the ring to the edge, s1 read 54.3 fF and d1 31.2 fF, over the 54 and 31 fF that the schematic carried. The ring now sits 0.5 um from the blocks and 0.3 um from the edge, d1 leaves in a 1.2 um wide stub instead of 2 um, and g1 runs 0.5 um wide where it crosses s1, which gives 53.92 and 30.75 fF.

The shared replica had no drawn place
   Part A's schematic fed both halves from one M1 replica of 5 fingers with Lcm's loss copied into its source, and from one M2 replica. The drawn input and gain cascodes, reused unchanged, each hold a replica with its source on the guard ring, so the replicas became the two halves' in parallel, and the copy of Lcm's drop moved into the gate feed (see the bias point).

Planted faults
--------------

Five slips of the single-ended IP and three of the differential variant are planted in copies of the project by signoff's fault check. The start-up device's gate tied to vss instead of kick (tests/faults/startup_gate.patch) is applied to the schematic and to the layout script alike, so the drawn core still matches and the startup row must catch it. With the core drawn, a slip in the schematic alone no longer reaches any testbench of the whole LNA, which simulates the extracted layout. The via1 array under the third degeneration unit of M2 left out of the layout script (tests/faults/degeneration_contact.patch) must fail LVS in signoff/lna_core.toml. In a copy, the first gave 0.005 mA at tt and ss_cold against the startup row's 2.75 mA, and the second gave 11 res_high_po in the layout against 10 in the schematic.

The power-down circuit has its own slip. The gate of the switch that holds kick low is wired to en instead of enb (tests/faults/kick_gate.patch), in the schematic and the layout alike. The switch then holds kick low while the amplifier is on, so the start-up circuit cannot restart the reference when enable rises. In a copy the drawn core stayed clean in DRC and LVS, and in the fault check of ``signoff run signoff/lna.toml`` the wake row read 100% at every corner against its 10%.

The fourth slip moved a figure of the model in the second release. Every supply decoupling MIM drawn 8 um wide instead of 80 um (tests/faults/decoupling_width.patch) leaves 5 pF of the 51 pF. While both coils hung on vdd, that let the supply couple the interstage and output networks, which meet only at their ports in the model, and the fault check read model_s21 at 1.38 to 2.89 dB over the five corners against its 1 dB. With the coil feeds of the third release the coils no longer share vdd at RF, and with this fault the model's S21 error reads 0.12 to 0.28 dB over the five corners and 0.22 dB at ss_hot_lowrc (model testbench, extracted core, on a copy). The fault is kept, and stands on signoff/pending as a listed miss.

The differential variant has two slips of its own. Its common-mode coil is entered as 2p instead of 2n (tests/faults/common_coil.patch), a unit slip that returns both Ls to their return almost directly, as a plain split would. When it was planted, the rf testbench of the variant read a common-mode K of -0.93 at ff_cold and -0.08 to -0.93 over the five corners. With the coupled pairs and Lcm on vss_in of the fourth release the common mode no longer needs that coil to stay stable, and on a copy of the drawn core's release the fault reads a common-mode K of 1.042 to 1.074 over the five corners (rf testbench, extracted core), so the row cm_k no longer catches it. The fault is kept and stands on signoff/pending as a listed miss. With it the supply current at tt reads 11.50 mA, because the lift in the M1 replicas' feed still copies the missing coil's drop.

The second slip is one-sided. The n half's output series MIM is drawn at the size of the interstage DC block, 15.8 um square instead of 15.25 um (tests/faults/output_block.patch), so the two output networks differ by 7% in that capacitance. On a copy the rf testbench read a balance of 26.73 to 27.16 dB over 20 seeds at tt against the row's 30 dB (26.73 to 27.17 dB on the extracted core), while every other row of the rf, package, tone and immunity testbenches held at the five corners. The bounce rejection fell to 38.5 dB and the supply rejection to 44.7 dB over the same seeds, both still above their 30 dB, and the fault check of ``signoff run signoff/lna_diff.toml`` must find the row balance missed.

The variant's drawn core has a slip of its own, a contact left out of one half. The via stack that joins g2's met3 route to the gain cascode's g2 pin is drawn at the top level for the p half only, instead of in the half cell (tests/faults/half_contact.patch), so the n half's M2 gate is cut off from its feed and its port while the p half is whole. signoff/lna_diff_core.toml must find an LVS mismatch, and its fault check reads port g2n lacking one nfet_01v8 gate, with 42 nets in the layout against 41 in the schematic.

The fifth slip moves a figure of the model in the third release. The interstage coil is fed from the output coil's supply node instead of its own (tests/faults/shared_feed.patch), so both coils return their RF current through one bypass, and the output current reaches d1 by a loop through the gain stage that no block deck of the model holds. On a copy the model testbench read model_s22 at 0.035 to 0.038 over the five corners and 0.032 at ss_hot_lowrc against its 0.03. Two other slips in the coil feeds were tried on a copy and not kept, because neither parts the model by enough for a row: the bypass MIMs drawn 7 um wide instead of 70 um moved model_s21 by 0.10 dB at tt, and the bypass MIMs returned to vdd instead of vss gave a vector difference of S22 of 0.029 at tt. The slip that the plan named first, the gain stage's replica at 1 to 10 instead of 1 to 20, was tried on the schematic core of the first release and not kept: it moved the model's input P1dB at ss_cold from -15.2 to -17.5 dBm, because the replica also sets M3's gate and so M1's headroom, which still meets the ip1db row (model testbench with --schematic, scratch copy of bias_dist).

What was not run
----------------

The model's input P1dB was compared with the power sweep at tt, ss_cold, ss_hot and ff_cold, the corners that ``make sweep`` runs, and not at ff_hot. Resistance was not extracted, so the wiring of the drawn core adds no resistance in any figure here, and the gate resistances are the hand values above. The layout's antenna and density rules were not run, since signoff leaves them out for this cell. The noise breakdown per device is from the schematic core only. The wake-up was read only at 5 us after the edge in the committed testbench, so the time at which each stage current comes within 10% is not given. The enable threshold over 20 seeds was run at tt only. The rf testbench over 20 seeds was run at ss_hot and ff_cold once outside CI, and the crossings once, as recorded above. At the crossings no mismatch was run and the model's input P1dB was not set against a power sweep. The differential variant has no model, so its ip1db and model_s21 rows stand on signoff/pending. Its power sweep on the extracted core was run at tt, ss_cold, ss_hot and ff_cold by ``make sweep_diff``, and not at ff_hot. Its operating-point headroom, its power sweep and its immunity over seeds at the crossings, and its immunity over seeds at ss_hot and ff_cold, were run on the schematic core of part A only. Its core was signed off alone and extracted with capacitance only, so no wire resistance of the drawn core enters its figures. Its noise was not broken down by device. Its testbenches were run with 0.5 nH in each return, the package testbench with 1 nH, and scratch copies of the package testbench with 1.5, 2 and 3 nH. The coupled pairs are lumped models at two loss settings, and no drawn pair was simulated, so the common-mode figures stand on the model that damps the common mode least. The bounce source of the immunity testbench sits in the vss return only, not in vss_in.
