* BROSCA full-scale steps: phase 2 after a -FS and after a +FS sample, each stretched by holding the clock
.include harness.spice

.param vdd=1.8 vref=0.8 vcm=1.165 ramp=2u

vrstsource rstsource 0 pwl(0 0 {ramp + 1u} 0 {ramp + 1.001u} {vdd})
vpdsource pdsource 0 0
vrefon refon 0 1
vtensource tensource 0 0
vts0source ts0source 0 0
vts1source ts1source 0 0

* -FS (out 0.4 V) in the first frame, +FS (out 1.2 V) in the second
* The input moves between the first stretched phase 2 and the next phase 1. Moved inside phase 2, its edge
* reaches Cs through the open S1 and puts a 19 uV blip into the drift that the script fits.
vinsource insource 0 pwl(0 0 {ramp} 0.7 22.8u 0.7 22.801u 0.9)

* Clock held low for 32 periods from tick 14 of each frame. The late part of each stretched phase 2 holds
* only the drift from leakage on vm, which the script fits with a line and takes out.
vclockgate clockgate 0 pwl(0 1 12.6u 1 12.601u 0 22.6u 0 22.601u 1 27.6u 1 27.601u 0 37.6u 0 37.601u 1)

.control
tran 10n 38u uic
write step.raw v(out) v(p2)
.endc
.end
