* BROSCA phase-2 loop, poles by pole-zero analysis of driving-point impedances
.include ../cells/brosca_ota.spice
.include ../cells/brosca_bias.spice
.include ../cells/brosca_tg.spice
.include ../cells/brosca_caps.spice
.include ../cells/brosca_mux.spice

.param vdd=1.8 vcm=1.165 vref=0.8
* DC forced into both source nodes, which lowers alpha; the stability-edge bench sets it
.param iforce=0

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

* 1 A of AC into one node at a time, so each sweep gives that node's driving-point impedance in ohms
iout 0 out dc 0 ac 0
isa 0 xota.sa dc {iforce} ac 0
isb 0 xota.sb dc {iforce} ac 0

* node sets on the branch where both sides of the cross-coupled pair conduct (design notes, "Operating points on
* the wrong branch")
.nodeset v(out)={vcm} v(vm)={vcm}
+ v(xota.sa)={vcm - 0.5} v(xota.sb)={vcm - 0.5} v(xota.tail)={vcm - 1.05} v(xota.da)={vdd - 0.6} v(xota.db)={vdd - 0.6}
+ v(xota.dc)=0.7 v(xota.dcp)={vdd - 0.2} v(xota.dd)={vdd - 0.2} v(xota.dm)=0.2 v(xota.dn)=0.2

.control
set filetype=binary
set appendwrite
op
print v(out) v(xota.sa) v(xota.sb)
* one sweep for each node, the other two sources at zero
alter @iout[acmag] = 1
ac dec 40 0.1 10g
write pz.raw v(out)
alter @iout[acmag] = 0
alter @isa[acmag] = 1
ac dec 40 0.1 10g
write pz.raw v(xota.sa)
alter @isa[acmag] = 0
alter @isb[acmag] = 1
ac dec 40 0.1 10g
write pz.raw v(xota.sb)
.endc
.end
