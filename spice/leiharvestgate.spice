* leiharvestgate top level

.subckt leiharvestgate VIN VSS RSEL VOUT FIRE

* BLOCKS
xstack VIN RSEL TAIL VSS stack
xmirror VIN TAIL ISNS VSS mirror
xsncd VIN ISNS RST OUT1 OUT2 VSS sncd
xcomparator VIN OUT1 OUT2 RST BOOST DRV FIRE VSS comparator
xgate VIN DRV BOOST VOUT VSS gate

* ESTIMATED WIRE LOADS
* Short abutting routes are about 0.1 fF/um of metal 1 or 2. TAIL and ISNS run inside
* the drawn stack, mirror and latch, whose extracted netlists carry them.
cout1 OUT1 VSS 3f
cout2 OUT2 VSS 3f
crst RST VSS 4f
cboost BOOST VSS 8f
cdrv DRV VSS 8f
cfire FIRE VSS 10f
crsel RSEL VSS 5f

.ends
