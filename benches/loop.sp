* BROSCA loop gain at the summing node, phase 2, phase 1 and test mode
.include ../cells/brosca_ota.spice
.include ../cells/brosca_bias.spice
.include ../cells/brosca_tg.spice
.include ../cells/brosca_caps.spice
.include ../cells/brosca_mux.spice

.param vdd=1.8 vcm=1.165 vref=0.8 phase1=0 bus_on=0 next_stage=1 vac=1 iac=0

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

* switch enables held static
vp1 p1 0 {phase1 * vdd}
vp1e p1e 0 {phase1 * vdd}
vp2 p2 0 {(1 - phase1) * vdd}
venout en_out 0 {bus_on * vdd}
venvbn en_vbn 0 0

xota vcm vmota out vbn vbnc vbpc vdd 0 brosca_ota
xcaps vin vref vm out p1 p1e p2 vdd 0 brosca_caps
xmux out vbn bus en_out en_vbn vdd 0 brosca_mux

* break at vm: vm returns the loop, vmota drives the OTA
vinj vmota vm dc 0 ac {vac}
iinj 0 vm dc 0 ac {iac}

* DC path for the floating summing node of phase 2, its pole near 600 Hz, far below the band
rdc vm out 1e9

* loads: next stage, and the bus with its 1 kOhm and 10 pF
* The next stage's switch is open in phase 1, so the follower also runs without its 2 pF.
cload out 0 {max(next_stage * 2p, 1e-18)}
rbus bus busload 1k
cbus busload 0 10p

.nodeset v(out)={vcm} v(vm)={vcm} v(vmota)={vcm} v(xota.sa)={vcm - 0.5} v(xota.sb)={vcm - 0.5}
+ v(xota.tail)={max(vcm - 1.05, 0.02)} v(xota.da)={vdd - 0.6} v(xota.db)={vdd - 0.6} v(xota.dd)={vdd - 0.2}
+ v(xota.dcp)={vdd - 0.2} v(xota.dc)=0.7 v(xota.dm)=0.2 v(xota.dn)=0.2

.control
set appendwrite
* runs in this order, voltage then current injection each: phase 2, phase 1, test mode, and phase 1 without
* the next stage
foreach state 0 1 2 3
  if $state = 0
    alterparam phase1 = 0
    alterparam bus_on = 0
    alterparam next_stage = 1
  end
  if $state = 1
    alterparam phase1 = 1
    alterparam bus_on = 0
    alterparam next_stage = 1
  end
  if $state = 2
    alterparam phase1 = 1
    alterparam bus_on = 1
    alterparam next_stage = 1
  end
  if $state = 3
    alterparam phase1 = 1
    alterparam bus_on = 0
    alterparam next_stage = 0
  end
  alterparam vac = 1
  alterparam iac = 0
  reset
  ac dec 40 100 1g
  write loop.raw v(vm) v(vmota) i(vinj)
  alterparam vac = 0
  alterparam iac = 1
  reset
  ac dec 40 100 1g
  write loop.raw v(vm) v(vmota) i(vinj)
end
.endc
.end
