* BROSCA OTA open loop into 2 pF, four output levels
.include ../cells/brosca_ota.spice
.include ../cells/brosca_bias.spice

.param vdd=1.8 vcm=1.165 level=0.8 atvcm=0
.param outlevel={atvcm > 0.5 ? vcm : level}

* supply and bias
vdd vdd 0 {vdd}
iref vdd iref 0.5u
xbias iref vbn vbnc vbpc vdd 0 brosca_bias

* input at vcm with the AC drive on inp
vcm cm 0 {vcm}
vin inp cm dc 0 ac 1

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

.control
set appendwrite
* levels in this order: 0.4 V, vref, 1.2 V, vcm
foreach value 0.4 0.8 1.2
  alterparam level = $value
  reset
  ac dec 50 0.01 1g
  write ota_ol.raw v(out) v(inp)
end
alterparam atvcm = 1
reset
ac dec 50 0.01 1g
write ota_ol.raw v(out) v(inp)
.endc
.end
