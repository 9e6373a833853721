* BROSCA receive-power monitor stage: gain of 4, sampled at 200 kHz
.include brosca_ota.spice
.include brosca_bias.spice
.include brosca_tg.spice
.include brosca_caps.spice
.include brosca_mux.spice

.subckt brosca_stage vdda vssa vddd vssd vin vref vcm iref out bus clk rst_n test_en test_sel0 test_sel1 pd p2

* analog core
xbias iref vbn vbnc vbpc sleep vdda vssa brosca_bias
xota vcm vm out vbn vbnc vbpc vdda vssa brosca_ota
xcaps vin vref vm out p1 p1e p2i vdda vssa brosca_caps
xmux out vbn bus en_out en_vbn vdda vssa brosca_mux

* out to vssa in power-down, where the OTA leaves it floating
xpdout out vssa sleep vdda vssa brosca_tg

* phase logic on the digital supply
xphases clk rst_n test_en test_sel0 test_sel1 pd p1 p1e p2i en_out en_vbn sleep vddd vssd brosca_phases

* p2 to the next stage, buffered so its wiring does not load the S2 and S5 enables
* out is valid at the falling edge of p2.
xbufp2 p2i vssd vssd vddd vddd p2 sky130_fd_sc_hd__buf_2

* wire estimates
cwvm vm vssa 10f
cwout out vssa 10f
cwp1 p1 vssd 5f
cwp1e p1e vssd 5f
cwp2i p2i vssd 5f
cwsleep sleep vssd 5f
.ends brosca_stage
