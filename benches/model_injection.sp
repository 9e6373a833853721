* BROSCA model parameters: capacitor block and its OTA, clocked by the phase logic, vin at vref
.include ../cells/brosca_ota.spice
.include ../cells/brosca_bias.spice
.include ../cells/brosca_tg.spice
.include ../cells/brosca_caps.spice

.param vdd=1.8 vcm=1.165 vref=0.8

vdd vdd 0 {vdd}
iref vdd iref 0.5u
xbias iref vbn vbnc vbpc 0 vdd 0 brosca_bias
vcm cm 0 {vcm}
xdut cm vm out vbn vbnc vbpc vdd 0 brosca_ota
cload out 0 2p

* clock, reset and the phase logic with its wire estimates
vclockpulse clockpulse 0 pulse(0 1 100n 1n 1n 155.25n 312.5n)
bclock clocksource 0 v = {vdd} * v(clockpulse)
rclk clocksource clk 1k
vrst rstsource 0 pwl(0 0 400n 0 401n {vdd})
rrst rstsource rst_n 1k
xphases clk rst_n 0 0 0 0 p1 p1e p2 en_out en_vbn sleep vdd 0 brosca_phases
cwp1 p1 0 5f
cwp1e p1e 0 5f
cwp2 p2 0 5f

vinsource insource 0 {vref}
rin insource vin 10k
vrefpin vref 0 {vref}
xcaps vin vref vm out p1 p1e p2 vdd 0 brosca_caps
.nodeset v(out)={vcm} v(vm)={vcm} v(xdut.sa)={vcm - 0.5} v(xdut.sb)={vcm - 0.5}
+ v(xdut.tail)={max(vcm - 1.05, 0.02)} v(xdut.da)={vdd - 0.6} v(xdut.db)={vdd - 0.6} v(xdut.dd)={vdd - 0.2}
+ v(xdut.dcp)={vdd - 0.2} v(xdut.dc)=0.7 v(xdut.dm)=0.2 v(xdut.dn)=0.2

.control
option reltol=1e-5
tran 10n 7.1u
write injection.raw v(vm) v(p1) v(p1e)
.endc
.end
