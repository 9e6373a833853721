* BROSCA OTA and bias with inp about vcm, out held at a level by a DC servo, into the next stage's 2 pF
* The including deck sets vcm, level, atvcm (1 holds out at vcm instead) and drive (a step on inp, for slew).
.include ../cells/brosca_ota.spice
.include ../cells/brosca_bias.spice

.param outlevel={atvcm > 0.5 ? vcm : level}

* supply and bias
vdd vdd 0 {vdd}
iref vdd iref 0.5u
xbias iref vbn vbnc vbpc 0 vdd 0 brosca_bias

* input at vcm with the AC drive on inp
* The step's 10 ns edges are still 20 times faster than the output can follow. With 1 ns edges the reversal at
* 5.1 us stopped the transient on 'timestep too small' at ss_cold once the bias was extracted.
vcm cm 0 {vcm}
vin inp cm dc 0 ac 1 pwl(0 0 100n 0 110n {drive} 5.1u {drive} 5.11u {-drive})

* DC servo: the inductor closes the loop at DC only, the level shift sets the output level
xdut inp inn out vbn vbnc vbpc vdd 0 brosca_ota
lservo out fb 1e12
vshift inn fb {vcm - outlevel}
cservo inn 0 1
* The cross-coupled pair gives the operating point more than one solution: start it on the right one.
.nodeset v(out)={outlevel} v(fb)={outlevel} v(inn)={vcm} v(xdut.sa)={vcm - 0.5} v(xdut.sb)={vcm - 0.5}
+ v(xdut.tail)={max(vcm - 1.05, 0.02)} v(xdut.da)={vdd - 0.6} v(xdut.db)={vdd - 0.6} v(xdut.dd)={vdd - 0.2}
+ v(xdut.dcp)={vdd - 0.2} v(xdut.dc)=0.7 v(xdut.dm)=0.2 v(xdut.dn)=0.2

* next stage
cload out 0 2p
