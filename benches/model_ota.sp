* BROSCA model parameters: OTA and bias, out held by a DC servo, for the transfer, the response and the slew
.include ota_servo.spice

.param vdd=1.8 vcm=1.165 level=0.3 atvcm=0 drive=0.15

.control
option reltol=1e-6
* vshift = vcm - out: out from 0.3 V to 1.35 V
dc vshift 0.865 -0.185 -0.025
write transfer.raw v(out) v(inp) v(inn)
alterparam level = 0.8
reset
ac dec 50 1e3 1g
write response.raw v(out) v(inp) i(vin)
alterparam level = 0.4
reset
* Gear integration: with the trapezoidal rule the 1 ns input edge stopped the transient on 'timestep too small'
* with the OTA starved (fault bias_diode_width, ss_hot), at reltol 1e-6 and at 1e-4 alike
option method=gear
tran 2n 10.1u
write slew.raw v(out)
.endc
.end
