* leiharvestgate latch trip current at three temperatures, and its reset after a release
* gmin and abstol sit below the default 1 pA floors, because the trip current is picoamps.
.option num_threads=1 gmin=1e-15 abstol=1e-16 method=gear
.param vfire=1.2 tfire=2.4 trst=1m rlow=10k rhigh=1e12

* TRIP CURRENT: SENSE CURRENT AS THE MIRROR SINKS IT
* VIN steps up at once and the reference settles for 1 s before the ramp.
vdd vin 0 pwl(0 0 1m 1.1)
isns isns 0 pwl(0 0 1 0 3 200p)
vrst rst 0 0
xdut vin isns rst out1 out2 0 sncd

* RESET: STRING, MIRROR AND LATCH FROM A FORCED VIN
* VIN ramps at 0.5 V/s to 1% above the fire level, holds 5 ms, falls to 88% of the
* fire level in 20 us and holds. RST comes from a bench source through 10 kOhm
* with its designed length once VIN has fallen.
vforce vsrc 0 pwl(0 0 {tfire} {1.01*vfire} {tfire+5m} {1.01*vfire} {tfire+5.02m} {0.88*vfire})
rforce vsrc svin 1k
vreset rsrc 0 pwl(0 0 {tfire+5.02m} 0 {tfire+5.021m} {0.88*vfire} {tfire+5.02m+trst} {0.88*vfire} {tfire+5.021m+trst} 0)
rreset rsrc srst 10k
xstack svin rsel stail 0 stack
xmirror svin stail sisns 0 mirror
xlatch svin sisns srst sout1 sout2 0 sncd
rsel_low rsel 0 {rlow}
rsel_high rsel svin {rhigh}
cout1 sout1 0 3f
cout2 sout2 0 3f
bswap swap 0 v = min(v(sout2), v(svin)) - v(sout1)

.control
save v(out1) v(out2) v(xdut.vb) v(svin) v(swap) v(srst)

* The first run of each range finds the swap on the ramp; the second falls to 88%
* of that level and times how long the latch stays reset after RST ends. The latch counts
* as swapped once OUT1 is 50 mV below OUT2, and one still swapped as RST ends holds 0 ms.
* OUT2 can sit above VIN for milliseconds after the fall, so the swap takes the lower of the two.
foreach range 0 1
  if $range = 1
    alterparam rlow=1e12
    alterparam rhigh=10k
    alterparam vfire=2.0
    alterparam tfire=4
    let tfire = 4
  else
    alterparam vfire=1.5
    alterparam tfire=3
    let tfire = 3
  end
  reset
  tran 1m $&tfire 0 5m uic
  meas tran tswap when v(swap)=0 rise=1 td=1
  if tswap > 0
    meas tran vswap find v(svin) at=$&tswap
    set level = $&vswap
    let tramp = 2*1.01*vswap
    let tfall = tramp + 5.02m
    let tfree = tfall + 1m
    let tend = tfree + 150m
    set tfall = $&tfall
    set tfree = $&tfree
    set tend = $&tend
    alterparam vfire=$&vswap
    alterparam tfire=$&tramp
    reset
    delete all
    tran 100u $tend 0 1m uic
    meas tran swapped find v(swap) at=$tfall
    meas tran swapfree find v(swap) at=$tfree
    let treswap = -1
    meas tran treswap when v(swap)=50m rise=1 td=$tfree
    if swapfree > 50m
      let hold = 0
    else
      if treswap > 0
        let hold = 1e3*(treswap - $tfree)
      else
        let hold = 1e3*($tend - $tfree)
      end
    end
    if $range = 1
      echo "latch_level_h_v = $level"
      echo "latch_swapped_h_v = $&swapped"
      echo "latch_reset_hold_h_ms = $&hold"
    else
      echo "latch_level_l_v = $level"
      echo "latch_swapped_l_v = $&swapped"
      echo "latch_reset_hold_l_ms = $&hold"
    end
  else
    echo "latch: no swap on the ramp of range $range"
    quit 1
  end
end

* Trip current at three temperatures, last because it sets the temperature
foreach t 0 27 70
  reset
  option temp=$t
  tran 1m 3 0 5m uic
  meas tran tt when v(out1)=v(out2) td=1 cross=1
  let it = 1e12*(tt - 1)*200p/2
  meas tran vb find v(xdut.vb) at=1
  echo "latch_it_pa_t$t = $&it"
  set it_$t = $&it
  echo "latch_vb_v_t$t = $&vb"
end
let slope_cold = 100*ln($it_27/$it_0)/27
let slope_hot = 100*ln($it_70/$it_27)/43
echo "latch_it_slope_cold_pct_k = $&slope_cold"
echo "latch_it_slope_hot_pct_k = $&slope_hot"
.endc
.end
