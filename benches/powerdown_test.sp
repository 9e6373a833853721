* BROSCA power-down from test mode, reset pulsed while asleep, then woken by a reset with pd low
.include harness.spice

.param vdd=1.8 vref=0.8 vcm=1.165 ramp=5u

* Test mode with out on the bus from reset. pd rises in tick 3 of frame 1, inside p1e, and the stage sleeps from
* the end of that frame. The first reset pulse comes with pd still high, so the stage goes back to sleep; pd
* falls while the second is held, and the two frames after its release sample 0.9 V and 0.75 V.
vtensource tensource 0 pwl(0 0 {ramp} {vdd} 22u {vdd} 22.001u 0)
vts0source ts0source 0 pwl(0 0 {ramp} {vdd})
vts1source ts1source 0 0
vpdsource pdsource 0 pwl(0 0 12.13u 0 12.131u {vdd} 26u {vdd} 26.001u 0)
vrstsource rstsource 0 pwl(0 0 {ramp + 1u} 0 {ramp + 1.001u} {vdd} 20u {vdd} 20.001u 0 21u 0 21.001u {vdd}
+ 25u {vdd} 25.001u 0 27u 0 27.001u {vdd})
vinsource insource 0 pwl(0 0 {ramp} 0.9 35.5u 0.9 35.501u 0.75)

vrefon refon 0 1
vclockgate clockgate 0 1

.control
tran 10n 42.4u uic
write powerdown_test.raw v(out) v(held) v(p2) v(insource) v(vref) v(pdsource) v(rstsource) v(xstage.sleep)
+ v(xstage.p1) v(bus)
.endc
.end
