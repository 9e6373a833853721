* BROSCA Gm-enhanced symmetrical OTA (Castello), single-ended, cascoded output
.subckt brosca_ota inp inn out vbn vbnc vbpc vdd vss

* Devices are listed unit by unit, as they are drawn: the kit's threshold depends on the width of each
* unit, so one 10.5 um device and two 5.25 um units are not the same transistor.

* input pair, four units a side, weak inversion
* gm/ID 27 /V at 1.34 uA a side (tt). L = 1 um keeps M1's share of the source-node capacitance small;
* 48 um2 a side holds the pair's share of the offset near 1 mV.
xm1a1 da inp sa vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm1a2 da inp sa vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm1a3 da inp sa vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm1a4 da inp sa vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm1b1 db inn sb vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm1b2 db inn sb vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm1b3 db inn sb vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm1b4 db inn sb vss sky130_fd_pr__nfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58

* cross-coupled pair, two units a side
* ID1/ID2 = 5/4 puts alpha near 1.66 at tt and 1.74 at ss_cold (alpha bench). 28 um2 a side: this pair
* carries the largest share of the offset, and its gate capacitance sets the source-node pole, which
* bounds the gain-of-4 loop's margin.
xm2a1 sa sb tail vss sky130_fd_pr__nfet_01v8_lvt w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xm2a2 sa sb tail vss sky130_fd_pr__nfet_01v8_lvt w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xm2b1 sb sa tail vss sky130_fd_pr__nfet_01v8_lvt w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xm2b2 sb sa tail vss sky130_fd_pr__nfet_01v8_lvt w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58

* tail 2 ID2 and sinks ID1 - ID2, units of the bias mirror
* Eight tail units against one sink unit a side give ID1/ID2 = 5/4 as a ratio of repeated devices. A unit is
* 0.59 of the bias diode, 0.29 uA.
xm5a tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4.7 l=8 nf=1 ad=1.363 as=1.363 pd=9.98 ps=9.98 $ long for matching
xm5b tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4.7 l=8 nf=1 ad=1.363 as=1.363 pd=9.98 ps=9.98
xm5c tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4.7 l=8 nf=1 ad=1.363 as=1.363 pd=9.98 ps=9.98
xm5d tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4.7 l=8 nf=1 ad=1.363 as=1.363 pd=9.98 ps=9.98
xm5e tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4.7 l=8 nf=1 ad=1.363 as=1.363 pd=9.98 ps=9.98
xm5f tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4.7 l=8 nf=1 ad=1.363 as=1.363 pd=9.98 ps=9.98
xm5g tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4.7 l=8 nf=1 ad=1.363 as=1.363 pd=9.98 ps=9.98
xm5h tail vbn vss vss sky130_fd_pr__nfet_01v8 w=4.7 l=8 nf=1 ad=1.363 as=1.363 pd=9.98 ps=9.98
xm6a sa vbn vss vss sky130_fd_pr__nfet_01v8 w=4.7 l=8 nf=1 ad=1.363 as=1.363 pd=9.98 ps=9.98 $ 1% sink mismatch moves alpha 1%
xm6b sb vbn vss vss sky130_fd_pr__nfet_01v8 w=4.7 l=8 nf=1 ad=1.363 as=1.363 pd=9.98 ps=9.98

* PMOS mirrors, B = 3: one diode unit and three output units of the same size a side
* pfet_01v8_lvt: its diode takes 0.76 V at ss_cold, where pfet_01v8 takes 1.2 V and starves M1.
* W/L = 4.4 keeps the units near moderate inversion (gm/ID 13 /V), so 0.17 V of VSD holds them in
* saturation under M7. 23 um2 a unit: the diodes are the second share of the offset. The output units
* sit at lower VSD than the diode and carry 0.92 of its current, so the working ratio is near 2.75.
xm3a da da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2.27 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3c1 dcp da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2.27 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3c2 dcp da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2.27 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3c3 dcp da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2.27 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3b db db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2.27 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3d1 dd db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2.27 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3d2 dd db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2.27 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xm3d3 dd db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=2.27 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* NMOS output mirror, 3.7 uA
* The diode side is cascoded like the output, so M3c and M3d, and M4a and M4b, work at equal drain
* voltages. Without it the two sides differ by 0.3 V of VSD and the OTA carries 5 mV of systematic offset.
xm7a1 dc vbpc dcp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7a2 dc vbpc dcp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7a3 dc vbpc dcp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7a4 dc vbpc dcp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm8a dc vbnc dm vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm4a dm dc vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ vdsat near 0.1 V
xm4b dn dc vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* output cascodes, they carry the DC gain
xm7b1 out vbpc dd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 32 um wide for 0.1 V vdsat
xm7b2 out vbpc dd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7b3 out vbpc dd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm7b4 out vbpc dd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm8b out vbnc dn vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/gds near 150

* start-up clamp
* The follower has a second stable state with inn and out near 0 V, where the inn-side M1 is off and the
* enhanced Gm has reversed sign. This device lifts inn toward inp minus a threshold and is off at inn = inp.
* W/L = 4, because it must outpull the current that the NMOS mirror sinks in that state at ss_cold.
xm9 vdd inp inn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* compensation at the output, 1.25 pF: with the next stage's 2 pF it puts the UGF near 5 MHz at ss_hot and the
* gain-of-4 loop's crossover under the source-node pole. The phase-1 follower gets more in the capacitor block.
xcc out vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

.ends brosca_ota
