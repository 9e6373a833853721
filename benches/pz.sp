* BROSCA phase-2 loop, poles by pole-zero analysis
.include ../cells/brosca_ota.spice
.include ../cells/brosca_bias.spice
.include ../cells/brosca_tg.spice
.include ../cells/brosca_caps.spice
.include ../cells/brosca_mux.spice

.param vdd=1.8 vcm=1.165 vref=0.8

* supply, bias and the bench pins
vdd vdd 0 {vdd}
iref vdd iref 0.5u
xbias iref vbn vbnc vbpc vdd 0 brosca_bias
vcmsource cmsource 0 {vcm}
rcm cmsource vcm 100
vrefsource refsource 0 {vref}
rref refsource vref 100
vinsource insource 0 {vref}
rin insource vin 10k

* phase 2 held static, mux off
vp1 p1 0 0
vp1e p1e 0 0
vp2 p2 0 {vdd}
venout en_out 0 0
venvbn en_vbn 0 0

xota vcm vm out vbn vbnc vbpc vdd 0 brosca_ota
xcaps vin vref vm out p1 p1e p2 vdd 0 brosca_caps
xmux out vbn bus en_out en_vbn vdd 0 brosca_mux

* DC path across Cf, its pole near 600 Hz, far below the band
rdc vm out 1e9

cload out 0 2p
rbus bus busload 1k
cbus busload 0 10p

.nodeset v(out)={vcm} v(vm)={vcm}

.control
op
* operating point kept for comparison with the loop bench, and its vector list for the source branches
print all > op.txt
display
pz vin 0 out 0 vol pol
print all
* the equation count, less the branches, bounds how many poles the circuit can have
rusage equations
.endc
.end
