* BROSCA Gm-enhanced symmetrical OTA (Castello), single-ended, cascoded output
.subckt brosca_ota inp inn out vbn vbnc vbpc vdd vss

* input pair, weak inversion
* gm/ID 24 /V at 0.0625 uA/um, L = 2 um (tt table); WL 32 um2 for 1.4 mV of pair offset
xm1a da inp sa vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ ID1 near 1.1 uA
xm1b db inn sb vss sky130_fd_pr__nfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ inn on the direct-mirror side

* cross-coupled pair
* n2 = 1.18 at L = 2 um, VSB 0.3 V (tt table). M1 sits above weak inversion (gm/ID 24 /V, not 1/UT), so
* gms1 falls short of ID1/UT and ID1/ID2 = 5/4 rather than 1.6/n2 puts alpha near 1.6 (alpha bench).
* WL held to 14 um2: its gate and the M1 gate make Cp near 170 fF, which sets the source-node pole (alpha - 1) gm2/Cp
xm2a sa sb tail vss sky130_fd_pr__nfet_01v8_lvt w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58
xm2b sb sa tail vss sky130_fd_pr__nfet_01v8_lvt w=7 l=2 nf=1 ad=2.03 as=2.03 pd=14.58 ps=14.58

* tail 2 ID2 and sinks ID1 - ID2, one unit each of the bias mirror
* eight tail units against one sink unit a side give ID1/ID2 = 5/4 as a ratio of repeated devices
xm5a tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for matching and vdsat 0.12 V
xm5b tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5c tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5d tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5e tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5f tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5g tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm5h tail vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm6a sa vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1% sink mismatch moves alpha 1%
xm6b sb vbn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS mirrors, B = 3 as three repeated units
* pfet_01v8_lvt: its diode takes 0.76 V at 0.5 uA/um, ss_cold, where pfet_01v8 takes 1.2 V and starves M1
* W/L = 3 keeps the units near weak inversion, so 0.17 V of VSD holds them in saturation at 1.2 V out
* mirror pole: gm/ID 12.2 /V and 3.4 fF/um of gate at 0.37 uA/um (tt table), so 13 uS on about 50 fF, 43 MHz
xm3a da da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm3c1 dc da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm3c2 dc da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm3c3 dc da vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm3b db db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm3d1 dd db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm3d2 dd db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm3d3 dd db vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* NMOS output mirror, 3 uA
* gm/ID 16.6 /V and 10.4 fF/um at 0.55 uA/um, L = 2 um (tt table): 55 uS on about 125 fF, 70 MHz
xm4a dc dc vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ vdsat near 0.12 V
xm4b dn dc vss vss sky130_fd_pr__nfet_01v8 w=6 l=2 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58

* output cascodes, they carry the DC gain
xm7 out vbpc dd vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=2 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ wide for 0.11 V vdsat, long for gm/gds at 0.2 V VSD
xm8 out vbnc dn vss sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gm/gds near 170

* start-up clamp
* The follower has a second stable state with inn and out near 0 V, where the inn-side M1 is off and the
* enhanced Gm has reversed sign. This device lifts inn toward inp minus a threshold and is off at inn = inp.
* W/L = 4, because it must outpull the 0.9 uA that the NMOS mirror sinks in that state at ss_cold.
xm9 vdd inp inn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* compensation at the output, 1.25 pF: UGF near 4.7 MHz into the next stage's 2 pF, follower margin near 50 degrees
xcc out vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* wire estimates
cwsa sa vss 2f
cwsb sb vss 2f
cwtail tail vss 1f
cwda da vss 2f
cwdb db vss 2f
cwdc dc vss 2f
cwdd dd vss 1f
cwdn dn vss 1f
cwout out vss 3f
.ends brosca_ota
