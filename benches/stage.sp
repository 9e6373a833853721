* BROSCA whole stage from a supply ramp, five input levels from the first frame after reset
.include harness.spice

.param vdd=1.8 vref=0.8 vcm=1.165 ramp=5u

* Frame k starts at 6.0375 us + 5k us, and frame 0 is phase 1 alone. Each level is applied half a microsecond
* before its frame.
vinsource insource 0 pwl(0 0 {ramp} 0.8 9.5u 0.8 9.501u 0.7 14.5u 0.7 14.501u 0.75 19.5u 0.75 19.501u 0.8
+ 24.5u 0.8 24.501u 0.85 29.5u 0.85 29.501u 0.9)
vrstsource rstsource 0 pwl(0 0 {ramp + 1u} 0 {ramp + 1.001u} {vdd})
vpdsource pdsource 0 0
vrefon refon 0 1
vclockgate clockgate 0 1
vtensource tensource 0 0
vts0source ts0source 0 0
vts1source ts1source 0 0

.control
tran 10n 36.2u uic
write stage.raw v(out) v(held) v(p2) v(insource) v(vref) i(vdda) i(vddd) i(vrefsupply)
.endc
.end
