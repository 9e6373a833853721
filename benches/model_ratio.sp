* BROSCA model parameters: capacitor block with its enables static, small signals on out and on the plates
* Phase 2 gives Cs and Cf against the whole of vm. Holding phase 1 with S3 open, out reaches vm only through
* the open S3 while vref moves Cf's plate through S4, which gives the coupling of S3 against Cf.
.include ../cells/brosca_tg.spice
.include ../cells/brosca_caps.spice

.param vdd=1.8 vcm=1.165 vref=0.8 hold=0

vdd vdd 0 {vdd}
vp1 p1 0 {hold * vdd}
vp1e p1e 0 0
vp2 p2 0 {(1 - hold) * vdd}
vin vin 0 {vref}
vref vref 0 dc {vref} ac 0
vout out 0 dc {vcm} ac 1
xcaps vin vref vm out p1 p1e p2 vdd 0 brosca_caps

* vm floats with every switch on it open: a leak far below the band gives it a DC level
rleak vm cm 1e15
vcm cm 0 {vcm}

* one unit alone, for Cu
xunit unit 0 sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
vunit unit 0 dc 0 ac 1

.control
ac lin 1 1e5 1e5
write ratio_out.raw v(vm) i(vunit)
alter vout ac = 0
alter vref ac = 1
ac lin 1 1e5 1e5
write ratio_plate.raw v(vm)
alterparam hold = 1
reset
ac lin 1 1e5 1e5
write ratio_hold_out.raw v(vm)
alter vout ac = 0
alter vref ac = 1
ac lin 1 1e5 1e5
write ratio_hold_plate.raw v(vm)
.endc
.end
