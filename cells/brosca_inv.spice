* BROSCA inverter that makes p1e_n for the S3 dummy's enable
.subckt brosca_inv a y vdd vss

* the same devices as the enable inverter of brosca_tg, so the dummy's edge follows S3's
xmn y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp y a vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS width for even edges
.ends brosca_inv
