* BROSCA capacitor array and switches S1 to S6, gain Cs/Cf = 4, and the phase-1 compensation
.subckt brosca_caps vin vref vm out p1 p1e p2 vdd vss

* Cs, four units of 0.25 pF, top plates on vm
* Cu = 0.25 pF puts the sampled noise near 0.3 mV rms at the output
xcs1 vm cs sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcs2 vm cs sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcs3 vm cs sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcs4 vm cs sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2

* Cf, one unit
xcf vm cf sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2

* array dummies, both plates grounded
xcd1 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcd2 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcd3 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcd4 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2

* input side: S1 samples vin in phase 1, S2 puts vref on Cs in phase 2
xs1 vin cs p1 vdd vss brosca_tg
xs2 vref cs p2 vdd vss brosca_tg

* feedback side: S4 holds Cf at vref in phase 1, S5 closes it around the OTA in phase 2
xs4 cf vref p1 vdd vss brosca_tg
xs5 cf out p2 vdd vss brosca_tg

* S3, unity follower in phase 1, two units for about 1.8 kOhm on the PMOS alone at vcm, ss_cold
* It opens on p1e, a tick before S1 and S4, so the charge on vm is frozen first.
xs3a vm out p1e vdd vss brosca_tg
xs3b vm out p1e vdd vss brosca_tg

* S3 dummy, half of S3, closes as S3 opens and takes back the channel charge
xs3d vm vm p1e_n vdd vss brosca_tg
xmdn p1e_n p1e vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmdp p1e_n p1e vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* phase-1 compensation, 8.3 pF on out through S6 (2.07 pF a unit at tt)
* The follower of phase 1 needs a lower crossover than the gain-of-4 loop, so this capacitor is switched onto
* out in phase 1 only and the OTA's own Cc serves phase 2. It keeps vcm from one phase 1 to the next, so out
* starts each phase 1 near vcm. S6 is four gates for about 0.7 kOhm on the PMOS alone at vcm, ss_cold, which
* keeps the zero with Ccs near 30 MHz. Its charge lands on out, never on vm.
xs6a out comp p1 vdd vss brosca_tg
xs6b out comp p1 vdd vss brosca_tg
xs6c out comp p1 vdd vss brosca_tg
xs6d out comp p1 vdd vss brosca_tg
xccs1 comp vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xccs2 comp vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xccs3 comp vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32
xccs4 comp vss sky130_fd_pr__cap_mim_m3_1 w=32 l=32

* wire and bottom-plate estimates
* The MIM model has no bottom-plate capacitance: about 6 fF a unit of M3 over substrate is added here.
cwvm vm vss 5f
cwcs cs vss 26f
cwcf cf vss 8f
cwp1e_n p1e_n vss 1f
cwcomp comp vss 10f
.ends brosca_caps
