* leiharvestgate model run: noise at the latch decision node, referred to the sense current
* gmin and abstol sit below the default 1 pA floors, because the string runs at picoamps.
* The sparse solver is chosen because KLU breaks .noise.
.option gmin=1e-15 abstol=1e-16 method=gear sparse
.param vlevel=1.0 rs=0

* STRING, MIRROR AND LATCH BELOW THE TRIP
* The operating point is steered to the reset state, OUT1 high and OUT2 low. The test
* current sits beside the mirror's copy, so the string's and mirror's noise is referred to it too.
vvin vin 0 dc {vlevel}
itest isns 0 dc 0 ac 1
vrsel rsel 0 {rs*vlevel}
vrst rst 0 0
xstack vin rsel tail 0 stack
xmirror vin tail isns 0 mirror
xlatch vin isns rst out1 out2 0 sncd
cout1 out1 0 3f
cout2 out2 0 3f
.nodeset v(out1)={vlevel} v(out2)=0

.control
foreach range 0 1
  if $range = 1
    alterparam vlevel=@VNOISE_H@
    alterparam rs=1
  else
    alterparam vlevel=@VNOISE_L@
    alterparam rs=0
  end
  reset
  op
  echo "noise_op $range $&v(out1) $&v(out2) $&v(isns)"
  ac dec 10 1e-3 1e4
  let gain = mag(v(out1))
  wrdata gain_$range gain
  noise v(out1) itest dec 10 1e-3 1e4
  setplot noise1
  wrdata noise_$range inoise_spectrum
  destroy all
end
.endc
.end
