* BROSCA bias mirror: vbn from the reference current, and the two cascode biases
.subckt brosca_bias iref vbn vbnc vbpc vdd vss

* reference diode, 0.5 uA
* W/L = 1 for a low vdsat in the tail units. At ss_cold the tail still sits near triode (VDS 93 mV at
* vcm = 1.165 V and 1.62 V, operating point of the pz bench), and the vcm window's low edge there is set by
* the UGF.
* Kept as one W 8 device and drawn as one finger beside xmb2. Two W 4 units get another threshold from the
* kit's narrow-width shift, which moved vbn and raised the tail and sink currents by about 10 %.
xmb1 iref iref vss vss sky130_fd_pr__nfet_01v8 w=8 l=8 nf=1 ad=3.68 as=3.68 pd=16.92 ps=16.92

* gate line to the OTA
* Separates the pin from the 480 um2 of tail and sink gates, so mux kickback is filtered.
xrb iref vbn vss sky130_fd_pr__res_high_po_0p35 l=10

* PMOS cascode bias, 0.25 uA
* The triode device under the diode adds about 0.2 V, so the mirror units under M7 keep 0.2 V of VSD.
xmb2 vbpc iref vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 nf=1 ad=1.84 as=1.84 pd=8.92 ps=8.92
xmp1a px vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1932 as=0.1932 pd=1.76 ps=1.76
xmp1b vbpc vbpc px vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1932 as=0.1932 pd=1.76 ps=1.76

* NMOS cascode bias, a copy of the PMOS stack into a long NMOS stack
* vbnc leaves M4b about 0.19 V of VDS against its 0.12 V vdsat
xmp2a py vbpc vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1932 as=0.1932 pd=1.76 ps=1.76
xmp2b vbnc vbpc py vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2 nf=1 ad=0.1932 as=0.1932 pd=1.76 ps=1.76
xmn3b vbnc vbnc nx vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1932 as=0.1932 pd=1.76 ps=1.76
xmn3a nx vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1932 as=0.1932 pd=1.76 ps=1.76
.ends brosca_bias
