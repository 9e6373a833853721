* BROSCA S3 dummy's enable: brosca_inv driving the enable of one transmission gate
.include ../cells/brosca_inv.spice
.include ../cells/brosca_tg.spice

.param vdd=1.8 vcm=1.165

vdd vdd 0 {vdd}

* p1e with 100 ps edges
vp1e p1e 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 3n 0 3.1n {vdd})
xinv p1e p1e_n vdd 0 brosca_inv

* the S3 dummy, both ends on vm
vvm vm 0 {vcm}
xs3d vm vm p1e_n vdd 0 brosca_tg

.control
tran 1p 5n
let half = v(vdd)[0] / 2
meas tran rise_s trig v(p1e) val=$&half fall=1 targ v(p1e_n) val=$&half rise=1
meas tran fall_s trig v(p1e) val=$&half rise=1 targ v(p1e_n) val=$&half fall=1
let delay_rise_ps = rise_s * 1e12
let delay_fall_ps = fall_s * 1e12
let delay_max_ps = (delay_rise_ps + delay_fall_ps + abs(delay_rise_ps - delay_fall_ps)) / 2
print delay_rise_ps delay_fall_ps delay_max_ps
.endc
.end
