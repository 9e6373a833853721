* BROSCA capacitor array: Cs/Cf, the unit and the parasitics to ground, one AC point per drive
.include ../cells/brosca_caparray.spice

.param vdd=1.8 vcm=1.165 vref=0.8

* Every node sits on a source, so vm is a virtual ground and each drive sees only its own plate. The
* drive moves from one source to the next between runs.
vvm vm 0 {vcm} ac 0
vcs cs 0 {vref} ac 1
vcf cf 0 {vref} ac 0
vcomp comp 0 {vdd / 2} ac 0
vvss vss 0 0
xdut vm cs cf comp vss brosca_caparray

.control
* cs, cf, vm and comp driven in turn: plots ac1 to ac4
ac lin 1 100k 100k
alter @vcs[acmag] = 0
alter @vcf[acmag] = 1
ac lin 1 100k 100k
alter @vcf[acmag] = 0
alter @vvm[acmag] = 1
ac lin 1 100k 100k
alter @vvm[acmag] = 0
alter @vcomp[acmag] = 1
ac lin 1 100k 100k

let omega = 2 * pi * 100e3
let cs_ff = mag(ac1.vvm#branch) / omega * 1e15
let cf_ff = mag(ac2.vvm#branch) / omega * 1e15
let ratio = cs_ff / cf_ff
let cu_ff = cf_ff

* each driven plate to every node but vm, and vm to every node but cs and cf (vss and the substrate)
let cs_bottom_ff = mag(ac1.vcs#branch + ac1.vvm#branch) / omega * 1e15
let cf_bottom_ff = mag(ac2.vcf#branch + ac2.vvm#branch) / omega * 1e15
let vm_vss_ff = mag(ac3.vvm#branch + ac3.vcs#branch + ac3.vcf#branch) / omega * 1e15
let ccs_pf = mag(ac4.vcomp#branch) / omega * 1e12
print ratio
print cu_ff
print cs_ff
print cf_ff
print cs_bottom_ff
print cf_bottom_ff
print vm_vss_ff
print ccs_pf
.endc
.end
