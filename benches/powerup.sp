* BROSCA power-up in test mode from out, vm and bus at 0 V
.include harness.spice

.param vdd=1.8 vref=0.8 vcm=1.165 ramp=5u

vinsource insource 0 pwl(0 0 {ramp} {vref})
vrstsource rstsource 0 pwl(0 0 {ramp + 1u} 0 {ramp + 1.001u} {vdd})
vpdsource pdsource 0 0
vrefon refon 0 1
vclockgate clockgate 0 1
vtensource tensource 0 pwl(0 0 {ramp} {vdd})
vts0source ts0source 0 pwl(0 0 {ramp} {vdd})
vts1source ts1source 0 0

.control
tran 10n 25u uic
write powerup.raw v(bus) v(vcm) v(out)
.endc
.end
