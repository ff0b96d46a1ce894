Gain stage testbench
.param cycles=20 levels=35 pstart=-20
.csparam cycles={cycles} levels={levels} pstart={pstart}

* supply through the chip's supply network
vsupply supply 0 {vdd}
.include $ROOT/benches/board.spice

* damped decoupling, standing in for the top level's own
cdecouple vdd vdecouple 20p
rdecouple vdecouple vss 1

* 50 ohm ports into the interstage network and out of rf_out
vport1 drive 0 dc 0 ac 1 portnum 1 z0 50
cblock tone d1 1n
vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50

* step the available power by 1 dB every few cycles, transient only
btone tone drive v = 0.63246*pow(10, (pstart + min(floor(time*2.44g/cycles), levels-1))/20)*sin(2*pi*2.44g*time)

* bias of both stages, enabled, with g1 and vc1 left on their own feeds
xreference vdd vss vbp vdd vss bias_ref
xdistribution vdd vss vbp g1 g2 vc1 vc2 vss bias_dist

* gate resistance of the drawn M2, as at the top level
rgate g2_network g2 7

xmatch d1 g2_network d2 rf_out vdd vss matching
xgain g2 d2 vc2 vss gain_cascode

.control
set num_threads=1

* take the stage current in the output coil
op
let i2 = l.xmatch.xl2.lcoil#branch*1e3
echo "i2_ma = $&i2"

* small-signal gain at the band centre
sp lin 1 2.44g 2.44g
let gain = db(S_2_1)
echo "gain_db = $&gain"

* run the stepped tone on a grid of 64 points a cycle
echo stepping the tone over $&levels levels from $&pstart dBm available
let tstop = levels*cycles/2.44e9
save v(rf_out)
tran 6.403689p $&tstop 0 6.403689p
linearize v(rf_out)

* take the fundamental over the last 12 whole cycles of each level
let points = 64
let window = 12*points
let phase = 2*pi*vector(window)/points
let pout = vector(levels)
let pin = vector(levels)
let k = 0
while k < levels
  let last = (k+1)*cycles*points - 1
  let first = last - window + 1
  let seg = v(rf_out)[first,last]
  let re = mean(seg*cos(phase))
  let im = mean(seg*sin(phase))
  let amp = 2*sqrt(re^2 + im^2)
  let pout[k] = 10*log10(amp^2/(2*50)/1m)
  let pin[k] = pstart + k
  let k = k + 1
end
let gain = pout - pin
print pin pout gain

* interpolate where the gain first falls 1 dB below the lowest level's
let target = gain[0] - 1
let found = 0
let k = 1
while k < levels
  if found eq 0
    if gain[k] le target
      let frac = (gain[k-1] - target)/(gain[k-1] - gain[k])
      let op1db = pout[k-1] + frac*(pout[k] - pout[k-1])
      let found = 1
    end
  end
  let k = k + 1
end
if found eq 1
  echo "op1db_dbm = $&op1db"
else
  echo no 1 dB compression within the stepped levels
end
.endc
.end
