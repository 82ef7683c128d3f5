* leiharvestgate mirror copy ratio
* gmin and abstol sit below the default 1 pA floors, because the copies are picoamps.
.option num_threads=1 gmin=1e-15 abstol=1e-16 method=gear

* TAIL FED AS THE STRING FEEDS IT
vdd vin 0 1.1
itail vin tail 12p
visns isns 0 0.6
xdut vin tail isns 0 mirror

.control
save v(tail) i(visns)
tran 100u 100m 0 1m uic
meas tran i0 avg i(visns) from=80m to=100m
let a = -i0/12p
echo "mirror_a = $&a"
.endc
.end
