* leiharvestgate model run: latch trip current against VIN and temperature
* gmin and abstol sit below the default 1 pA floors, and trtol and rshunt are the cycle
* bench's, because the latch and its reference run at picoamps.
.option gmin=1e-15 abstol=1e-16 method=gear trtol=0.1 rshunt=1e16
.param start=1.5 held=0

* VIN AND SENSE CURRENT
* For the idle current VIN steps from 0.8 to 1.6 V and holds each step 1.5 s with no sense
* current. For the trip VIN ramps at 0.5 V/s, as on the cycle bench, because the latch's reference lags a ramp
* at 0 C and a settled reference trips lower. The sense current rises by e every 0.2 s,
* as the string's does, from the start time chosen for each level.
vramp ramp 0 pwl(0 0 4 {2*(1 - held)})
vsteps steps ramp pwl(0 0 1m {0.8*held} 1.5 {0.8*held} 1.501 {1.0*held} 3 {1.0*held} 3.001 {1.2*held}
+ 4.5 {1.2*held} 4.501 {1.4*held} 6 {1.4*held} 6.001 {1.6*held})
vdd steps vin 0
bsense isns 0 i = (time > start)*1p*exp((time - start)/0.2)
vrst rst 0 0
xdut vin isns rst out1 out2 0 sncd
cout1 out1 0 3f
cout2 out2 0 3f

.control
save v(vin) v(out1) v(out2) v(isns) i(vdd)
foreach t @TEMPS@
  alterparam held=1
  alterparam start=100
  reset
  option temp=$t
  tran 1m 7.5 0 5m uic
  foreach step 1 2 3 4 5
    let from = 1.5*$step - 0.5
    let to = 1.5*$step
    meas tran level avg v(vin) from=$&from to=$&to
    meas tran supply avg i(vdd) from=$&from to=$&to
    let own = supply
    echo "steady $t $&level $&own"
  end
  alterparam held=0
  foreach level @LEVELS@
    let begin = 2*$level - 0.75
    let end = begin + 1.5
    let before = begin - 0.1
    set start = $&begin
    set stop = $&end
    set before = $&before
    alterparam start=$start
    reset
    option temp=$t
    tran 1m $stop 0 5m uic
    meas tran tswap when v(out1)=v(out2) td=$start cross=1
    let trip = 1p*exp((tswap - $start)/0.2)
    meas tran vtrip find v(vin) at=$&tswap
    meas tran node find v(isns) at=$&tswap
    meas tran drawn avg i(vdd) from=$before to=$start
    let own = drawn
    echo "trip $t $&vtrip $&trip $&node $&own"
  end
end
.endc
.end
