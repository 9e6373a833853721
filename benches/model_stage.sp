* BROSCA model agreement: the whole stage at six input levels, each entering half a microsecond before its frame
.include harness.spice

.param vdd=1.8 vref=0.8 vcm=1.165 ramp=5u
.param level1=0.7 level2=0.73 level3=0.79 level4=0.81 level5=0.87 level6=0.9

vinsource insource 0 pwl(0 0 5u {vref} 9.5u {vref} 9.501u {level1} 14.5u {level1} 14.501u {level2}
+ 19.5u {level2} 19.501u {level3} 24.5u {level3} 24.501u {level4} 29.5u {level4} 29.501u {level5}
+ 34.5u {level5} 34.501u {level6})
vrstsource rstsource 0 pwl(0 0 {ramp + 1u} 0 {ramp + 1.001u} {vdd})
vpdsource pdsource 0 0
vrefon refon 0 1
vclockgate clockgate 0 1
vtensource tensource 0 0
vts0source ts0source 0 0
vts1source ts1source 0 0

.control
tran 10n 41.2375u uic
write stage.raw v(out) v(p2) v(insource) v(vref)
.endc
.end
