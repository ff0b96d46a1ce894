Balun testbench of the differential LNA
.include $ROOT/ip/lna.spice
.include $ROOT/ip/lna_diff_core.spice
.include $ROOT/ip/lna_diff.spice

* coupled pairs with the differential inductance at Q = 10
.param pair_q=1

* amplitude and phase imbalance of the balun, the n arm low and late by these
.param balun_db=0 balun_deg=0

* supply through the chip's supply network
vsupply supply 0 {vdd}
.include $ROOT/benches/diff/board.spice

* 50 ohm single-ended source, noiseless, its EMF split by an ideal lossless balun
* the arms' ratios keep the sum of their squares at one, so an imbalance moves no power between the port and
* the arms; balanced, each arm takes v/sqrt(2), a 1:2 impedance ratio
* each arm's current returns to the input through an F source
vemf emf 0 dc 0 ac 1
rsource emf balun_in 50 noisy=0
eplus arm_p 0 balun_in 0 {1/sqrt(1 + pow(10, -balun_db/10))}
eminus arm_n 0 balun_in 0 {-pow(10, -balun_db/20)/sqrt(1 + pow(10, -balun_db/10))}
vsense_p arm_p drive_p 0
vsense_n arm_n drive_n 0
fplus balun_in 0 vsense_p {1/sqrt(1 + pow(10, -balun_db/10))}
fminus balun_in 0 vsense_n {-pow(10, -balun_db/20)/sqrt(1 + pow(10, -balun_db/10))}

* the phase imbalance as a longer n arm, a lossless 50 ohm line
tdelay drive_n 0 rf_inn 0 z0=50 td={balun_deg/360/2.44e9}
vdirect drive_p rf_inp 0

* 100 ohm differential load
rload_p rf_outp 0 50 noisy=0
rload_n rf_outn 0 50 noisy=0

xlna rf_inp rf_inn rf_outp rf_outn vdd vss vss_in enable lna_diff

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

* gain, input match and output common mode in band
ac lin 81 2.40g 2.48g
let output = v(rf_outp) - v(rf_outn)
let common = (v(rf_outp) + v(rf_outn))/2
let input = v(balun_in)
let current = (v(emf) - v(balun_in))/50
wrdata balun.txt output common input current

* noise of the differential output referred to the EMF
noise v(rf_outp, rf_outn) vemf lin 81 2.0g 2.8g
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
