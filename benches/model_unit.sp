model_unit: charge of one boost unit and of 1 fF of wire load at the corner

* A 1 V ramp over 1 ns through each capacitor, so the current in uA is C in fF.
vramp ramp 0 pwl(0 0 0.1n 0 1.1n 1 2n 1)
vunit ramp unit_top 0
xunit unit_top 0 cap_cmim w=1.15u l=1.15u
vwire ramp wire_top 0
xwire wire_top 0 cparasitic c=1f

.tran 5p 2n
.control
run
meas tran iunit avg i(vunit) from=0.3n to=0.9n
meas tran iwire avg i(vwire) from=0.3n to=0.9n
let unit_ff = 1e6*iunit
let wire_ff = 1e6*iwire
echo "unit_ff $&unit_ff" > figures.txt
echo "wire_ff $&wire_ff" >> figures.txt
rusage all
.endc
.end
