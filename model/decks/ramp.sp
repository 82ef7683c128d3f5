* leiharvestgate model run: transistor fire level on a forced VIN ramp
* gmin and abstol sit below the default 1 pA floors, and trtol and rshunt are the idle
* bench's, because the latch and the first stage run at picoamps.
.option gmin=1e-15 abstol=1e-16 method=gear trtol=0.1 rshunt=1e16
.param vtop=1.5 ttop=3 rlow=10k rhigh=1e12

* FORCED VIN THROUGH 1 KOHM, 0.5 V/S
vforce store 0 pwl(0 0 {ttop} {vtop})
rforce store vsense 1k
vsin vsense vin 0

* DUT
xdut vin 0 rsel out fire leiharvestgate
rsel_low rsel 0 {rlow}
rsel_high rsel vin {rhigh}
cfire fire 0 1p
cload out 0 3.3n
rload out 0 47k

.control
save v(vin) v(fire) i(vsin)

* The level is read 1 ms before FIRE starts to rise, because the closing gate then
* pulls VIN down through the source resistance.
foreach t @TEMPS@
  foreach range 0 1
    if $range = 1
      alterparam rlow=1e12
      alterparam rhigh=10k
      alterparam vtop=2.0
      alterparam ttop=4
      let ttop = 4
    else
      alterparam rlow=10k
      alterparam rhigh=1e12
      alterparam vtop=1.5
      alterparam ttop=3
      let ttop = 3
    end
    reset
    option temp=$t
    delete all
    stop when v(fire) > 0.5
    tran 1m $&ttop 0 5m uic
    let tfire = -1
    meas tran tfire when v(fire)=0.05 rise=1
    if tfire > 0
      let tbefore = tfire - 1m
      meas tran level find v(vin) at=$&tbefore
      echo "ramp $range $t $&level"
      if $t = @CORNER_TEMP@
        let current = i(vsin)
        wrdata ramp_$range v(vin) current
      end
    else
      echo "ramp $range $t none"
    end
    destroy all
  end
end
.endc
.end
