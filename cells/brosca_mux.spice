* BROSCA analog test mux onto the bus
.subckt brosca_mux out vbn bus en_out en_vbn vdd vss
xtout out bus en_out vdd vss brosca_tg
xtvbn vbn bus en_vbn vdd vss brosca_tg
cwbus bus vss 5f
.ends brosca_mux
