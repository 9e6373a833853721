* BROSCA capacitor array and switches S1 to S6, gain Cs/Cf = 4, and the phase-1 compensation
.include brosca_caparray.spice
.include brosca_inv.spice

.subckt brosca_caps vin vref vm out p1 p1e p2 vdd vss

* Cs (4 Cu) from cs to vm, Cf (1 Cu) from cf to vm, and Ccs from comp to vss, drawn
xarray vm cs cf comp vss brosca_caparray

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
xs3dinv p1e p1e_n vdd vss brosca_inv

* phase-1 compensation, Ccs of 10.5 pF in the array cell, on out through S6
* The follower of phase 1 needs a lower crossover than the gain-of-4 loop, so this capacitor is switched onto
* out in phase 1 only and the OTA's own Cc serves phase 2. It keeps vcm from one phase 1 to the next, so out
* starts each phase 1 near vcm. S6 is four gates for about 0.7 kOhm on the PMOS alone at vcm, ss_cold, which
* keeps the zero with Ccs near 22 MHz. Its charge lands on out, never on vm.
xs6a out comp p1 vdd vss brosca_tg
xs6b out comp p1 vdd vss brosca_tg
xs6c out comp p1 vdd vss brosca_tg
xs6d out comp p1 vdd vss brosca_tg

* wire estimates
* The array's own wiring and bottom plates come with its extraction. What is left is undrawn wiring from
* the switches and the OTA to the array's ports.
cwvm vm vss 5f
cwcs cs vss 2f
cwcf cf vss 2f
cwp1e_n p1e_n vss 1f
.ends brosca_caps
