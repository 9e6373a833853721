* BROSCA power-down: entered inside a phase 2, its current with the reference on and off, then woken by pd alone
.include harness.spice

.param vdd=1.8 vref=0.8 vcm=1.165 ramp=5u

* Frame k starts at 6.0375 us + 5k us. +FS in frame 1 and -FS in frame 2, whose phase 2 is 0.42 us old when pd
* rises at 18.33 us. pd falls at 42.5 us, between clock edges, and the two frames after the wake sample 0.75 V
* and 0.85 V.
vinsource insource 0 pwl(0 0 {ramp} 0.9 14.5u 0.9 14.501u 0.7 30u 0.7 30.001u 0.75 51u 0.75 51.001u 0.85)
vpdsource pdsource 0 pwl(0 0 18.33u 0 18.331u {vdd} 42.5u {vdd} 42.501u 0)

* reference off from 31.1 us to 41.1 us, inside the power-down
vrefon refon 0 pwl(0 1 31.1u 1 31.101u 0 41.1u 0 41.101u 1)

vrstsource rstsource 0 pwl(0 0 {ramp + 1u} 0 {ramp + 1.001u} {vdd})
vclockgate clockgate 0 1
vtensource tensource 0 0
vts0source ts0source 0 0
vts1source ts1source 0 0

.control
tran 10n 58.4u uic
write powerdown.raw v(out) v(held) v(p2) v(insource) v(vref) v(pdsource) v(rstsource) v(refon) v(xstage.sleep)
+ i(vdda) i(vddd)
.endc
.end
