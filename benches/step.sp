* BROSCA full-scale steps: phase 2 after a -FS and after a +FS sample, each stretched by holding the clock
.include harness.spice

.param vdd=1.8 vref=0.8 vcm=1.2 ramp=2u

* -FS (out 0.4 V) in the first frame, +FS (out 1.2 V) in the second
vinsource insource 0 pwl(0 0 {ramp} 0.7 12u 0.7 12.001u 0.9)

* Clock held low for 32 periods from tick 14 of each frame. The late part of each stretched phase 2 holds
* only the drift from leakage on vm, which the script fits with a line and takes out.
vclockgate clockgate 0 pwl(0 1 7.6u 1 7.601u 0 17.6u 0 17.601u 1 22.6u 1 22.601u 0 32.6u 0 32.601u 1)
vtensource tensource 0 0
vts0source ts0source 0 0
vts1source ts1source 0 0

.control
tran 10n 33u uic
write step.raw v(out) v(p2)
.endc
.end
