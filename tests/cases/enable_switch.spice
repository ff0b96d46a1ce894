* Stand-in LNA whose stage currents switch at set fractions of vdd

.subckt coil a b l=1n
lcoil a b {l}
.ends coil

.subckt input_stage vdd enable
bstage vdd feed i={current1} * (0.5 + 0.5 * tanh((v(enable) - {threshold1} * {vdd}) / 2m))
xls feed 0 coil l=0.35n
.ends input_stage

.subckt output_stage vdd enable
bstage vdd feed i={current2} * (0.5 + 0.5 * tanh((v(enable) - {threshold2} * {vdd}) / 2m))
xl2 feed 0 coil l=7.5n
.ends output_stage

.subckt lna rf_in rf_out vdd vss vss_in enable
xinput vdd enable input_stage
xmatching vdd enable output_stage
.ends lna
