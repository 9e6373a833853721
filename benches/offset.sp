* BROSCA offset: test-mode bus reading, then one gain frame with vin at vref
.include harness.spice

.param vdd=1.8 vref=0.8 vcm=1.165 ramp=2u

vinsource insource 0 pwl(0 0 {ramp} {vref})
vrstsource rstsource 0 pwl(0 0 {ramp + 1u} 0 {ramp + 1.001u} {vdd})
vpdsource pdsource 0 0
vrefon refon 0 1
vclockgate clockgate 0 1

* test mode with the OTA output on the bus from reset, left at the tick 15 near 7.7 us
vtensource tensource 0 pwl(0 0 {ramp} {vdd} 6u {vdd} 6.001u 0)
vts0source ts0source 0 pwl(0 0 {ramp} {vdd})
vts1source ts1source 0 0

.control
tran 10n 13u uic
write offset.raw v(bus) v(vcm) v(xstage.vm) v(p2)
.endc
.end
