* BROSCA noise estimate from the phase-2 loop and the phase-1 sample on vm, switch enables held static
.include ../cells/brosca_ota.spice
.include ../cells/brosca_bias.spice
.include ../cells/brosca_tg.spice
.include ../cells/brosca_caps.spice
.include ../cells/brosca_mux.spice

.param vdd=1.8 vcm=1.165 vref=0.8 phase1=0 frozen=0

* ngspice refuses a noise analysis under KLU, so the sparse solver is named here
.option sparse

* supply, bias and the bench pins
vdd vdd 0 {vdd}
iref vdd iref 0.5u
xbias iref vbn vbnc vbpc 0 vdd 0 brosca_bias
vcmsource cmsource 0 {vcm}
rcm cmsource vcm 100
vrefsource refsource 0 {vref}
rref refsource vref 100
vinsource insource 0 {vref}
rin insource vin 10k

* switch enables
* phase1=0 is phase 2 (S2 and S5 on), phase1=1 is phase 1 (S1, S3 and S4 on). frozen=1 then opens S3 alone,
* the state of the tick between p1e and p1 falling.
vp1 p1 0 {phase1 * vdd}
vp1e p1e 0 {phase1 * (1 - frozen) * vdd}
vp2 p2 0 {(1 - phase1) * vdd}
venout en_out 0 0
venvbn en_vbn 0 0

xota vcm vm out vbn vbnc vbpc vdd 0 brosca_ota
xcaps vin vref vm out p1 p1e p2 vdd 0 brosca_caps
xmux out vbn bus en_out en_vbn vdd 0 brosca_mux

* DC path across Cf, its pole near 600 Hz. It holds out at vm, so the loop is measured at out = vcm (+FS).
* It is noiseless because its current noise would add about 0.1 mV rms at the output below a few kHz, and
* the stage has no such resistor. vdcpath reads its current, which the capacitance on vm must not count.
rdc vm dcpath 1e9 noisy=0
vdcpath dcpath out 0

cload out 0 2p
rbus bus busload 1k
cbus busload 0 10p

* noise input and AC current into vm
* ngspice stops a noise analysis whose input source has no AC value. The input-referred noise is not used.
iprobe 0 vm dc 0 ac 1

* bottom plates of the array, weighted by Cs and Cf
* The charge frozen on vm is set by the voltage across the array, so phase 1 is read as v(vm, plates). v(vm)
* alone also carries the resistor noise of S1, S3 and rin through the array's capacitive divider, still
* 2 nV/rtHz at 1 GHz at tt. It moves both plates together and leaves the charge alone. The probe loads nothing.
bplates plates 0 v = (4 * v(xcaps.cs) + v(xcaps.cf)) / 5

* one capacitor unit alone, to read Cu at the corner
vunit unit 0 dc 0 ac 1
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2

.nodeset v(out)={vcm} v(vm)={vcm}

.control
set num_threads=1

* ngspice has no periodic noise analysis, so each phase is a static .noise and the script adds the two.

* phase 2
* The band starts above the pole of rdc. The phase-1 offset cancellation removes the OTA's noise far below
* the 200 kHz frame rate anyway, and the flicker left from 1 kHz up is a few percent of the total.
* noise leaves its integrated plot current, and the spectrum is the plot before it.
noise v(out) iprobe dec 20 1k 1g
setplot previous
let out_noise = onoise_spectrum
write noise.raw out_noise
set appendwrite

* phase 1
* The band starts at the 200 kHz frame rate. vm holds the same value in both phases, so the offset
* cancellation also takes out whatever moves slower than a frame, the OTA's flicker noise among it.
alterparam phase1 = 1
reset
noise v(vm, plates) iprobe dec 20 200k 1g
setplot previous
let vm_noise = onoise_spectrum
write noise.raw vm_noise

* S3 open, capacitance on vm and of one unit
* At 100 kHz the series resistance of S1 and rin is still negligible against Cs.
alterparam frozen = 1
reset
ac lin 1 100k 100k
write noise.raw v(vm) i(vdcpath) i(vunit)
.endc
.end
