* leiharvestgate regulating string I-V and temperature slope
* gmin and abstol sit below the default 1 pA floors, because the string runs at picoamps.
.option num_threads=1 gmin=1e-15 abstol=1e-16 method=gear
.param rs=0

* STRING: STACK OVER THE MIRROR INPUT DIODE
vforce vin 0 pwl(0 0 2 2)
vrsel rsel 0 pwl(0 0 2 {2*rs})
vsin vin top 0
xstack top rsel tail 0 stack
xmirror top tail isns 0 mirror
visns isns 0 0.6

.control
save v(vin) i(vsin)
* Level at 12 pA, the fire current at tt 27 C, and the slope between 3 and 30 pA
foreach t 0 27 70
  foreach range 0 1
    alterparam rs=$range
    reset
    option temp=$t
    tran 2m 2 0 5m uic
    meas tran v12 find v(vin) when i(vsin)=12p rise=1
    meas tran v3 find v(vin) when i(vsin)=3p rise=1
    meas tran v30 find v(vin) when i(vsin)=30p rise=1
    let slope = 1000*(v30 - v3)
    if $range = 1
      echo "string_h_v_12pa_t$t = $&v12"
      echo "string_h_mv_per_decade_t$t = $&slope"
    else
      echo "string_l_v_12pa_t$t = $&v12"
      echo "string_l_mv_per_decade_t$t = $&slope"
    end
  end
end
.endc
.end
