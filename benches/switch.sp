* BROSCA switch on-resistance: S3 at vm = vcm, and one transmission gate over the output range
.include ../cells/brosca_tg.spice

.param vdd=1.8 vcm=1.165

vdd vdd 0 {vdd}
ven en 0 {vdd}

* S3 as drawn in the capacitor block: two gates in parallel, 1 uA forced through at vm = vcm
vvm vm 0 {vcm}
xs3a vm s3out en vdd 0 brosca_tg
xs3b vm s3out en vdd 0 brosca_tg
is3 0 s3out 1u

* one gate, its resistance from 0.4 V to 1.2 V
vsignal signal 0 0.8
xtg signal tgout en vdd 0 brosca_tg
itg 0 tgout 1u

.control
op
let s3_ron_kohm = (v(s3out) - v(vm)) / 1u / 1e3
print s3_ron_kohm
dc vsignal 0.4 1.2 0.01
let ron = (v(tgout) - v(signal)) / 1u / 1e3
let tg_ron_max_kohm = vecmax(ron)
print tg_ron_max_kohm
.endc
.end
