* leiharvestgate model run: gate-source voltage of each string device against the string current
* gmin and abstol sit below the default 1 pA floors, because the string runs at picoamps.
.option gmin=1e-15 abstol=1e-16 method=gear
.param rs=0 visns=0.6

* STRING: STACK OVER THE MIRROR INPUT DIODE
* The string current is read at the mirror diode, since the RSEL switches' well leaks
* from VIN beside the string. The copy drain sits where the latch holds ISNS at its trip. VIN runs past its
* operating range so that range H reaches 100 pA at ss 0 C.
vforce vin 0 pwl(0 0 2.6 2.6)
vrsel rsel 0 pwl(0 0 2.6 {2.6*rs})
vsin vin top 0
xstack top rsel upper 0 stack
vdiode upper tail 0
xmirror top tail isns 0 mirror
visns isns 0 {visns}

.control
save v(vin) v(xstack.n2) v(xstack.n1) v(tail) i(vsin) i(vdiode) i(visns)
alterparam visns=@VISNS@
foreach t @TEMPS@
  foreach range 0 1
    alterparam rs=$range
    reset
    option temp=$t
    tran 2m 2.6 0 5m uic
    meas tran most max i(vdiode)
    foreach current 1e-12 2e-12 5e-12 1e-11 2e-11 5e-11 1e-10
      if $current > most
        continue
      end
      meas tran top find v(vin) when i(vdiode)=$current rise=1
      meas tran upper find v(xstack.n2) when i(vdiode)=$current rise=1
      meas tran lower find v(xstack.n1) when i(vdiode)=$current rise=1
      meas tran diode find v(tail) when i(vdiode)=$current rise=1
      meas tran copy find i(visns) when i(vdiode)=$current rise=1
      meas tran supply find i(vsin) when i(vdiode)=$current rise=1
      echo "string $range $t $current $&top $&upper $&lower $&diode $&copy $&supply"
    end
  end
end
.endc
.end
