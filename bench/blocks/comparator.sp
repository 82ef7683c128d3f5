* leiharvestgate comparator decision, sampled release, one-shot and reset, behind the real latch
* gmin and abstol sit below the default 1 pA floors, because the latch and the first stage run at picoamps.
* trtol is 0.1, not the default 7. With 7 the integrator accepts a millisecond step across
* the DEC snap in which the reset latch lands in its other state, a reset with no release.
* rshunt puts 1e16 Ohm from every node to ground, 0.1 fA per volt, because without it the
* run stops with timestep too small as DEC snaps at fast_hot. 1e14 (10 fA per volt) pulled
* the latch's VB from 0.32 to 0.25 V at ss 0 C and its fire level from 1.26 to 1.05 V.
.option num_threads=1 gmin=1e-15 abstol=1e-16 method=gear trtol=0.1 rshunt=1e16

* SUPPLY
* VIN ramps from 0 V at 0.5 V/s, waits at 1.1 V for the idle reading, then ramps on.
* A sticky flag set by FIRED lowers the ramp by dropv, as the hand-over would. The
* 10 nF on VIN makes that a fall of about 7 mV/us through the sampled level. A
* second run without the drop times the one-shot, which a release would cut short.
.param dropv=0.25
vramp ramp 0 pwl(0 0 2.2 1.1 2.5 1.1 4.2 1.95)
bsup vsrc 0 v = v(ramp) - {dropv}*v(flag)
rsup vsrc vin 1k
cvin vin 0 10n
vlatch vin vinlatch 0
vcmp vin vincmp 0
bflag 0 flag i = 1n*(1 + tanh((v(xdut.fired) - 0.6)/0.05))*(1 + tanh((0.9 - v(flag))/0.02))/4
cflag flag 0 20f
rflag flag 0 1e12

* SENSE CURRENT AS THE MIRROR SINKS IT
* It rises by e every 0.12 s, as the string does on a 0.5 V/s ramp, from 0.3 pA at 2.2 s,
* when VIN reaches 1.1 V. It follows time and not VIN, so the drop after FIRED leaves the
* latch swapped and the swap is always seen.
vbench top 0 2
bsense top gsrc i = min(0.3p*exp((time - 2.2)/0.12), 10n)
xmd gsrc gsrc 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmc isns gsrc 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcr isnsref gsrc 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* LATCH, COMPARATOR AND LOADS
xsncd vinlatch isns rst out1 out2 0 sncd

* REFERENCE LATCH
* FIRED turns the latch off through RST, often before OUT1 and OUT2 have crossed, so
* the swap is timed on an equal latch with the same sense current and no RST.
vref vin vinref 0
xsncdref vinref isnsref 0 out1ref out2ref 0 sncd
xdut vincmp out1 out2 rst boost drv fire 0 comparator
cfire fire 0 1p
cdrv drv 0 50f
cboost boost 0 20f

.control
save v(vin) v(out1) v(out2) v(out1ref) v(out2ref) v(xdut.fired) v(xdut.s) v(boost) v(drv) v(fire) v(rst) v(xdut.reset) v(xdut.dec) i(vlatch) i(vcmp)
tran 100u 3.6 0 1m uic
let ivin = i(vlatch) + i(vcmp)
meas tran iq avg i(vcmp) from=2.4 to=2.5
meas tran tswap when v(out1ref)=v(out2ref) td=1.5 cross=1
meas tran tfired when v(xdut.fired)=0.55 rise=1
meas tran tboost when v(boost)=0.55 rise=1
meas tran tboostend when v(boost)=0.55 fall=1
meas tran tfall when v(xdut.fired)=0.55 fall=1
meas tran treset when v(xdut.reset)=0.55 td=$&tfall fall=1
let tbefore = tfired - 100u
meas tran fmax max v(fire) from=0 to=$&tbefore
* The last 10 us before FIRED hold the snap of DEC, a charge of femtocoulombs.
let tsnap = tfired - 10u
meas tran iramp max ivin from=0.01 to=$&tsnap
meas tran vfire find v(vin) at=$&tswap
meas tran ireset avg ivin from=$&tfall to=$&treset
* VIN is read at FIRED's crossing itself, since $&tfired would round it by up to 10 us,
* when the bench has begun to lower VIN.
meas tran vsampled find v(vin) when v(xdut.fired)=0.55 rise=1
let tlate = tfired + 5u
* S equals VIN up to the fire, and ngspice interpolates a crossing from the last point
* before td, so VIN less S is lifted by 1 V before tlate.
let above = v(vin) - v(xdut.s) + (time lt tlate)
meas tran tcross when above=0 td=$&tlate fall=1
meas tran tdrv when v(drv)=0.55 fall=1
* A time passed as $& keeps six digits, about 10 us at 3 s, and a measured time seven,
* so S is read at the crossing itself and the delay is measured as one interval.
meas tran sheld find v(xdut.s) when above=0 td=$&tlate fall=1
meas tran tdelay trig above val=0 td=$&tlate fall=1 targ v(drv) val=0.55 td=$&tlate fall=1
* VIN's slope through S, over 5 mV either side
let upper = sheld + 5m
let lower = sheld - 5m
meas tran tspan trig v(vin) val=$&upper td=$&tlate fall=1 targ v(vin) val=$&lower td=$&tlate fall=1
if tswap > 0 and tfired > 0 and tboost > 0 and treset > tfall and tdrv > tfired and tcross > tfired
  let cmp_iq_pa = 1e12*iq
  let cmp_decision_us = 1e6*(tfired - tswap)
  let rst_ms = 1e3*(treset - tfall)
  let cmp_ramp_max_na = 1e9*iramp
  let startup_fire_mv = 1e3*fmax
  let cmp_swap_v = vfire
  let cmp_reset_pc = 1e12*ireset*(treset - tfall)
  let sampler_ratio = sheld/vsampled
  let cmp_release_delay_us = 1e6*tdelay
  let cmp_release_slope_mv_us = 1e-2/tspan*1e-3
  echo "sampler_ratio = $&sampler_ratio"
  echo "cmp_release_delay_us = $&cmp_release_delay_us"
  echo "cmp_release_slope_mv_us = $&cmp_release_slope_mv_us"
  echo "cmp_iq_pa = $&cmp_iq_pa"
  echo "cmp_decision_us = $&cmp_decision_us"
  echo "rst_ms = $&rst_ms"
  echo "cmp_ramp_max_na = $&cmp_ramp_max_na"
  echo "startup_fire_mv = $&startup_fire_mv"
  echo "cmp_swap_v = $&cmp_swap_v"
  echo "cmp_reset_pc = $&cmp_reset_pc"
else
  echo "comparator: a swap, fire, release or reset edge is missing"
  quit 1
end

* ONE-SHOT WITHOUT A RELEASE
let tstop = tfired + 1m
set stop = $&tstop
alterparam dropv=0
reset
tran 100u $stop 0 1m uic
let tboost = -1
let tboostend = -1
meas tran tboost when v(boost)=0.55 rise=1
meas tran tboostend when v(boost)=0.55 fall=1
if tboost > 0 and tboostend > tboost
  let oneshot_us = 1e6*(tboostend - tboost)
  echo "oneshot_us = $&oneshot_us"
else
  echo "comparator: the one-shot has no end within 1 ms of the fire"
  quit 1
end
.endc
.end
