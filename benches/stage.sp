* BROSCA whole stage from a supply ramp, a warm-up frame then five input levels
.include harness.spice

.param vdd=1.8 vref=0.8 vcm=1.165 ramp=5u

* Frame k starts at 6.0375 us + 5k us. Each level is applied in the phase 2 before its frame.
vinsource insource 0 pwl(0 0 {ramp} 0.8 9.5u 0.8 9.501u 0.7 14.5u 0.7 14.501u 0.75 19.5u 0.75 19.501u 0.8
+ 24.5u 0.8 24.501u 0.85 29.5u 0.85 29.501u 0.9)
vclockgate clockgate 0 1
vtensource tensource 0 0
vts0source ts0source 0 0
vts1source ts1source 0 0

.control
tran 10n 36.2u uic
write stage.raw v(out) v(held) v(p2) v(insource) v(vref) i(vdda) i(vddd)
.endc
.end
