* BROSCA capacitor array: Cs, Cf and their dummies, and the phase-1 compensation Ccs
.subckt brosca_caparray vm cs cf comp vss

* Cs, four units of 0.25 pF, top plates on vm
* Cu = 0.25 pF puts the sampled noise near 0.3 mV rms at the output
xcs1 vm cs sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcs2 vm cs sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcs3 vm cs sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcs4 vm cs sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2

* Cf, one unit, at the centre of the array
xcf vm cf sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2

* dummies, both plates on vss: four between the active units and a ring of sixteen around them
* No two active units are side by side, so every top plate sees a dummy plate across each gap and the
* fringe between units does not enter Cs/Cf.
xcd1 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcd2 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcd3 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcd4 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcd5 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcd6 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcd7 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcd8 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcd9 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcd10 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcd11 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcd12 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcd13 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcd14 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcd15 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcd16 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcd17 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcd18 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcd19 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2
xcd20 vss vss sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2

* Ccs, phase-1 compensation on comp, 10.5 pF (2.62 pF a unit at tt)
xccs1 comp vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xccs2 comp vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xccs3 comp vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36
xccs4 comp vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36
.ends brosca_caparray
