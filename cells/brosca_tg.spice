* BROSCA transmission gate with its own enable inverter
.subckt brosca_tg a b en vdd vss

* pass devices, both low threshold
* At ss, 1.62 V, -40 C one gate stays under 12.4 kOhm from 0.4 V to 1.2 V, where an nfet_01v8 left a
* 27 kOhm gap near 0.8 V, and two in parallel give S3 1.6 kOhm at vcm (switch bench).
xmn a en b vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ lvt: pfet_01v8 is off near vcm at ss_cold

* enable inverter
xmin enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmip enb en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends brosca_tg
