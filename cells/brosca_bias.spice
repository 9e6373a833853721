* BROSCA bias mirror: vbn from the reference current, and the two cascode biases
.subckt brosca_bias iref vbn vbnc vbpc pd vdd vss

* reference diode, 0.5 uA
* W/L = 1 for a low vdsat in the tail units. At ss_cold the tail still sits near triode (VDS 93 mV at
* vcm = 1.165 V and 1.62 V, operating point of the pz bench), and the vcm window's low edge there is set by
* the UGF.
* Kept as one W 8 device and drawn as one finger beside xmb2. Two W 4 units get another threshold from the
* kit's narrow-width shift, which moved vbn and raised the tail and sink currents by about 10 %.
xmb1 iref iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=3.68 as=3.68 pd=16.92 ps=16.92

* gate line to the OTA
* The resistor separates the pin from the 480 um2 of tail and sink gates, so mux kickback is filtered.
xrb iref vbn vss sky130_fd_pr__res_high_po_0p35 l=10

* PMOS cascode bias, 0.25 uA
* The triode device under the diode adds about 0.2 V, so the mirror units under M7 keep 0.2 V of VSD.
* Its gate is on vbn, which xmoffn pulls to vss in power-down.
xmb2 vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.84 as=1.84 pd=8.92 ps=8.92
xmp1a px vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1932 as=0.1932 pd=1.76 ps=1.76
xmp1b vbpc vbpc px vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1932 as=0.1932 pd=1.76 ps=1.76

* NMOS cascode bias, 0.11 uA, a half copy of the PMOS stack into a long NMOS stack
* vbnc leaves M4b about 0.19 V of VDS against its 0.12 V vdsat
* vbnc loads only about 0.1 pF, so this stack runs on half the current of the vbpc one. It copies vbpc
* through four PMOS units in series where xmp1 has two, and feeds four l = 8 NMOS units where two were.
* Four l = 2 units pass only 0.47 of xmp1's current, so the last one is 1.88 long, which holds vbnc within
* 2 mV of the two-unit stack at every corner.
* The NMOS units stay at l = 8. Longer ones fall in another model bin whose threshold tracks the corners
* differently, and two l = 16 units under two l = 4 PMOS put vbnc 12 to 29 mV low.
* An inner strip is shared by two units, so each side gets half of it, as in the extraction.
xmp2a py1 vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.0966 as=0.0966 pd=0.88 ps=0.88
xmp2b py2 vbpc py1 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.0966 as=0.0966 pd=0.88 ps=0.88
xmp2c py3 vbpc py2 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.0966 as=0.0966 pd=0.88 ps=0.88
xmp2d vbnc vbpc py3 vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1.88 nf=1 ad=0.1932 as=0.0966 pd=1.76 ps=0.88
xmn3d vbnc vbnc nx3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1932 as=0.0966 pd=1.76 ps=0.88
xmn3c nx3 vbnc nx2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.0966 as=0.1932 pd=0.88 ps=1.76
xmn3b nx2 vbnc nx1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1932 as=0.0966 pd=1.76 ps=0.88
xmn3a nx1 vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.0966 as=0.1932 pd=0.88 ps=1.76

* power-down: the diode, vbn and vbnc to vss, vbpc to vdd
* The diode is shorted rather than cut from vbn, because a series switch that carries no DC current stopped
* transients on 'timestep too small' at iref. A reference kept running flows to vss through xmoffr.
xmoffr iref pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1932 as=0.1932 pd=1.76 ps=1.76
xmoffn vbn pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1932 as=0.1932 pd=1.76 ps=1.76
xmoffc vbnc pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1932 as=0.1932 pd=1.76 ps=1.76
xmoffp vbpc pdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1932 as=0.1932 pd=1.76 ps=1.76
xmpdn pdb pd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1932 as=0.1932 pd=1.76 ps=1.76
xmpdp pdb pd vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.3864 as=0.3864 pd=2.68 ps=2.68
.ends brosca_bias
