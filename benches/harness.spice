* BROSCA whole-stage harness: ramped supplies, bench pins through their source impedance, loads
* The deck sets ramp, vdd, vref and vcm, and drives insource, clockgate, rstsource, tensource, ts0source, ts1source,
* pdsource and refon (1 while the reference runs).
.include ../cells/brosca_stage.spice

* supplies and the bench reference current ramp up together from 0 V
vdda vdda 0 pwl(0 0 {ramp} {vdd})
vddd vddd 0 pwl(0 0 {ramp} {vdd})

* bench reference current from a supply of its own, so the stage's two supplies can be read apart from it
vrefsupply refsupply 0 pwl(0 0 {ramp} {vdd})
bref refsupply iref i = 0.5u * min(time / {ramp}, 1) * v(refon)

* reference pins through 100 Ohm, the signal through 10 kOhm
vrefsource refsource 0 pwl(0 0 {ramp} {vref})
rref refsource vref 100
vcmsource cmsource 0 pwl(0 0 {ramp} {vcm})
rcm cmsource vcm 100
rin insource vin 10k

* 3.2 MHz clock from 0.1 us after the ramp, 1 ns edges, held low where clockgate is 0, through 1 kOhm
vclockpulse clockpulse 0 pulse(0 1 {ramp + 0.1u} 1n 1n 155.25n 312.5n)
bclock clocksource 0 v = {vdd} * v(clockpulse) * v(clockgate)
rclk clocksource clk 1k

* digital pins through 1 kOhm
rrst rstsource rst_n 1k
rten tensource test_en 1k
rts0 ts0source test_sel0 1k
rts1 ts1source test_sel1 1k
rpd pdsource pd 1k

xstage vdda 0 vddd 0 vin vref vcm iref out bus clk rst_n test_en test_sel0 test_sel1 pd p2 brosca_stage

* next stage: its 2 pF behind its sampling switch, closed while p2 is high
* The switch has a supply of its own, so its inverter is not counted in the stage's current. brosca_tg comes in
* through the stage's own includes.
vnext next 0 pwl(0 0 {ramp} {vdd})
xsample out held p2 next 0 brosca_tg
cload held 0 2p

* test bus and the strobe's wiring
rbus bus busload 1k
cbus busload 0 10p
cstrobe p2 0 20f
