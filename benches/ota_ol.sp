* BROSCA OTA open loop into 2 pF, four output levels
.include ota_servo.spice

.param vdd=1.8 vcm=1.165 level=0.8 atvcm=0 drive=0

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
