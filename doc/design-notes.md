# Design notes

Failures met while building the stage, with their cause and the fix. Figures come from `signoff sim
signoff/brosca.toml BENCH --corner C` runs, or from the scratch sweeps named. Since the OTA was drawn, those
runs simulate its extraction, and each figure says whether it is from the schematic or the extraction.

## Cascode bias left the output devices in triode

The first bias stack gave vbnc = 0.68 V and vbpc = 1.06 V at tt. M4b then sat at 34 mV of VDS and the DC gain
was 47 dB. A long diode alone could not lift vbnc far enough, so each cascode bias is now a diode on top of a
long triode device, which adds about 0.2 V (the classic wide-swing stack). At 1.62 V and out = 1.2 V the PMOS
side has 0.42 V for M3d and M7 together, so the mirror units were made W/L = 3 and M7 W/L = 16 to bring their
vdsat near 0.11 V, and M7 was made 2 um long for its gm/gds. The lowest gain over the four output levels went
from 45 dB (ss_hot, out = 1.2 V) to 61.5 dB (ota_ol bench, ss_hot).

## Bias pin and gate line were one net

brosca_bias has separate iref and vbn ports, and a diode cannot give two nets. A 10 kOhm res_high_po now
separates the pin from the gate line of the tail and sinks.

## The follower has a second stable state at 0 V

With out and inn at 0 V the inn-side M1 is off, its sink pulls its source to ground, the cross-coupled pair
steers nothing, and the NMOS output mirror holds out at 0 V. The operating point of the open-loop bench found
this state at out = 1.2 V, and the test-mode power-up at ss_cold stayed in it.

- Attempt 1: an nfet_01v8_lvt of W/L = 0.42/4 from vdd to inn with its gate on inp. At ss_cold it lifted the
  bus only to 0.33 V, because it could not source the 0.9 uA that the NMOS mirror sinks (powerup bench).
- Attempt 2: an nfet_01v8 from vdd to out with its gate on vbnc. It freed the follower, but it conducts at
  out = 0.4 V and cut the DC gain there to 49.7 dB at tt (ota_ol bench). Removed.
- Attempt 3: the inn clamp at W/L = 2/0.5. The powerup bench now reaches vcm in 8.6 us to 10.3 us at every
  corner, and the clamp is off at inn = inp, so it costs no gain.

Without any clamp the same power-up stays at 0 V (bus at -1.15 V from vcm at ss_cold).

## Operating points on the wrong branch

The open-loop and headroom benches close the loop with an inductor at DC, and the op solver sometimes landed on
a latched state of the cross-coupled pair (alpha of 10^7 on one side) after gmin stepping. Node sets for the
servo node, the source nodes, the tail and the M1 drains put it on the right branch at every point of the
headroom sweep. The loop bench's 1 TOhm DC path across Cf was weaker than the leakage on vm at ss_cold and left
out at the rail, so it is 1 GOhm now, with its pole near 600 Hz.

## Headroom sweep missed its own centre

The first headroom script swept vcm as rounded floats and looked for 1.15 V among them, found no exact match,
and printed 0 mV. The sweep now runs in whole millivolts, and the figure is the distance to the last good
point (70 mV at ss_cold), which errs low by up to one 10 mV step.

## Source-node capacitance is set by both pairs

The plan budgets Cp at 90 fF with M2 at 35 um2. In this kit the intrinsic gate capacitance of nfet_01v8_lvt
in weak inversion is about 4 fF/um2, and M1's gate-source capacitance loads the source node as much as M2's gate
does: at 32 um2 and 16 um2 the op showed 103 fF from M1 and 66 fF from M2. The follower margin at ff_hot was
43.6 degrees with M2 at 16 um2. M2 is now 14 um2 and M1 32 um2, which gives 47.9 degrees at ff_hot (loop
bench). This costs offset, see the next note.

## Offset sigma is above 3 mV

The first cut gave 3.54 mV over 30 samples at tt (offset bench) against the 3 mV row. `make offset-budget`
shows where it comes from: a 1 mV source on each gate of the follower in turn, times the kit's threshold
mismatch over the root of the gate area. Its threshold part was 4.26 mV, and the largest shares were the PMOS
diodes M3a and M3b (2.0 and 1.8 mV), the cross-coupled pair (1.7 mV each side), the input pair (1.0 mV each
side) and each PMOS mirror unit (0.6 to 0.7 mV). The PMOS mirrors are pfet_01v8_lvt, whose threshold mismatch
is 10.9 mV um against 5.9 mV um for pfet_01v8, and pfet_01v8 would leave M1 with no VDS at ss_cold. The next
note gives the sizing that closed the row.

## Offset and speed share one budget

Every device that carries the offset also loads a node inside the follower loop, so area bought for matching
is paid for in follower margin at ff_hot, and the 0.42 V left for M3d and M7 at 1.62 V and out = 1.2 V rules
out trading inversion level for it. We swept the sizes in scratch copies of the schematic at vcm = 1.2 V with
`signoff sim` (ota_ol at ss_hot, loop at ff_hot with `--samples 0`) and `make offset-budget`. The offset
sigma column is the offset bench over 30 samples at tt. The aims were 2.5 mV of offset sigma, 4.4 MHz of UGF,
50 degrees of follower margin and 62 dB of gain.

| Attempt | Change | UGF ss_hot | Follower margin ff_hot | Gain ss_hot | Offset, threshold part | Offset sigma |
|---|---|---|---|---|---|---|
| 0 | cascoded diode branch, first-cut sizes | 4.09 MHz | 49.0 deg | 61.5 dB | 4.20 mV | |
| 1 | as 0 with mirror units 6/2 (four times the area) | 4.21 MHz | 33.0 deg | 66.4 dB | 3.23 mV | |
| 2 | as 0 with mirror units 6/1 | 4.29 MHz | 43.6 deg | 65.1 dB | 3.83 mV | |
| 3 | B = 2 with ID1 1.5 times, mirror units 4.5/1, M1 48 um2 at L = 2 um, M2 21 um2 | 4.39 MHz | 49.0 deg | 62.1 dB | 3.53 mV | |
| 4 | as 3 with M1 at 24/1 | 4.48 MHz | 56.5 deg | 61.8 dB | 3.84 mV | |
| 5 | ID1 twice, B = 2, mirror units 8/1.35, M1 48/1, M2 28 um2 | 5.84 MHz | 43.9 deg | 61.6 dB | 2.88 mV | |
| 6 | as 4 with mirror units 6/1.35, M1 as 2 x 12/1, each device written unit by unit | 4.65 MHz | 51.8 deg | 64.2 dB | 3.33 mV | 3.08 mV |
| 7 | as 6 with M1 2 x 16/1 and mirror units 7/1.6 | 4.56 MHz | 48.9 deg | 64.9 dB | 3.09 mV | 2.83 mV |
| 8 | as 6 with M1 2 x 16/1 and M2 units 6/2 | 4.64 MHz | 47.9 deg | 64.3 dB | 3.15 mV | |
| 9 | as 7 with smaller sinks (alpha down) | 4.89 MHz | 42.2 deg | 66.9 dB | 2.94 mV | |
| 10 | as 7 with larger sinks (alpha up) | 4.35 MHz | 53.0 deg | 63.6 dB | 3.20 mV | |
| 11 | as 7 with mirror units 3.5/2.2 (stronger inversion) | 3.97 MHz | 51.7 deg | 58.3 dB | 2.90 mV | |

Attempt 5 drew 14.9 uA at tt (stage bench), over the 12 uA row, so ID1 stops at 1.5 times. M1 at L = 1 um
(attempt 4) is the cheapest margin there is, because M1's gate-source capacitance sits on the source node.
Per degree of margin, area in the mirror units bought about 0.07 mV of threshold offset, area in M2 about
0.04 mV, and moving alpha about 0.03 mV. Doubling S3 in the caps cell gave 0.7 degrees and doubled the function
error (0.17 % to 0.34 % at tt), so S3 stays. Attempt 7 is the design: it meets the 3 mV row but not the
2.5 mV aim, and its follower margin is under the 50 degree aim on the schematic.

## B = 3 and a compensation for phase 1 alone

The mirrors had a current gain of 2 (attempt 3 above) where the specification sets 3. Going back to B = 3 puts
four gates on each diode node and spends 2(1 + B) ID1 instead of 2(1 + 2) ID1, so at 11.7 uA ID1 falls from
1.74 uA to about 1.34 uA and every weak-inversion pole falls with it. With Cc inside the OTA, a follower that
meets 45 degrees would also have pulled the OTA's UGF under 4 MHz. The follower does not need the gain-of-4
loop's speed, though, so its extra load is now switched onto out in phase 1 only (S6 and Ccs in the capacitor
block). The OTA keeps a 1.25 pF Cc, which sets its UGF and the gain-of-4 loop's crossover. The UGF margin that
this frees, and the follower margin that Ccs buys, went into area for the offset.

We swept the sizes in scratch copies of the schematic with `signoff sim ... --schematic --samples 0` (ota_ol at
ss_hot, loop at ff_hot) and `make offset-budget` (threshold part). Unless a row says otherwise, the tail and
sink units are 4.7/8 (ID1 1.34 uA at tt), M1 is 2 x 16/1 a side, M2 2 x 5.25/2, and the mirror units are 7/1.6.

| Attempt | Change | UGF ss_hot | Gain-of-4 margin ff_hot | Follower margin ff_hot | Offset, threshold part |
|---|---|---|---|---|---|
| 12 | B = 3, units 4.5/8, no Cc, Ccs 2.45 pF | 7.34 MHz | 62.4 deg | 40.9 deg | 3.04 mV |
| 13 | as 12 with Ccs 5 pF | 7.34 MHz | 62.4 deg | 54.0 deg | 3.04 mV |
| 14 | as 13 with M2 2 x 10.5/2 | 7.21 MHz | 45.7 deg | 34.9 deg | 2.51 mV |
| 15 | as 13 with mirror units 10/2.27 | 6.62 MHz | 55.3 deg | 45.1 deg | 2.75 mV |
| 16 | as 13 with M1 2 x 32/1 | 6.63 MHz | 59.2 deg | 51.5 deg | 2.96 mV |
| 17 | as 14 with Cc 0.8 pF | 5.69 MHz | 54.9 deg | 38.3 deg | 2.51 mV |
| 18 | Cc 1.25 pF, Ccs 5 pF, M1 2 x 24/1, M2 2 x 7/2, mirror units 8.5/1.93 | 4.98 MHz | 63.6 deg | 47.3 deg | 2.55 mV |
| 19 | as 18 with Ccs 7.3 pF, M1 as 4 x 12/1, drawn | 4.73 MHz | 61.5 deg | 51.2 deg | 2.54 mV |
| 20 | as 19 with mirror units 10/2.27 and Ccs 8.3 pF, drawn | 4.55 MHz | 58.4 deg | 50.2 deg | 2.43 mV |

Attempts 19 and 20 were run on the extracted OTA, and their offset sigma over 30 samples at tt (offset bench)
read 2.77 mV and 2.86 mV. The second holds one sample at 8.8 mV, and without it the same set reads 2.55 mV.
A 24-point grid between attempts 13 and 18 (Cc 1.1 or 1.25 pF, M2 5.25 or 7 um, three mirror sizes, M1 16 or
24 um) gave the trade that the table shows. Per degree of gain-of-4 margin, area in M2 bought about 0.06 mV of
threshold offset, in M1 0.05 mV and in the mirror units 0.04 mV. The gain-of-4 margin is now the limit. It is
set by the source-node pole and its zero (equations 2.9 and 2.10 of the reference, section 2.1) and by the
mirror pole on da, both near 10 MHz at 1.34 uA by a hand estimate. Ccs does not touch it, because S6 is open in phase 2.
Attempt 20 is the design. Its extracted margins, UGF and gain meet every row with room. Its offset over the
row's 30 samples, 2.87 mV (sign-off run), misses the aim of 2.6 mV for those samples; over 300 samples it is
2.36 mV, under the 2.7 mV aim of that check (below).

The supply current at tt is 11.65 uA (stage bench, extracted OTA), so less current in the cascode-bias stacks
is the lever left for more ID1. It was not tried.

## Offset sigma over 300 samples

Thirty samples give a sigma that is good to about 13 %, which is the size of the margin that the offset row
has, so `make offset-stat` runs the offset bench over 300 samples at tt on the extracted OTA, outside CI, and
writes the result below with its 95 % interval. The aim for this design is 2.7 mV.

<!-- offset-stat: begin (written by make offset-stat) -->
Offset bench at tt, 300 mismatch samples (extracted OTA): sigma 2.36 mV, 95 % interval 2.18 mV to 2.56 mV, mean -0.00 mV, largest +8.83 mV.
<!-- offset-stat: end -->

The run above (make offset-stat, 2026-12-25) meets the aim. Its samples 1 to 30 are the offset row's own, and
give 2.87 mV, the figure of the row itself: the row's 30 seeds sit about 1.6 standard errors above the 300-sample
sigma, so the row's margin under 3 mV is smaller than the design's.

## The first frame after reset is lost

Reset opens every switch, so Ccs starts from 0 V. In the first phase 1 the follower must charge out, Ccs and
vm from the supply ramp's levels to vcm, which by a hand estimate of the slew takes about 2.3 us against the
1.25 us of p1e. That
frame's output is wrong, and the stage settles from the second frame on: start-up reads 15.7 us where it read
10.7 us (stage bench, tt and ff_hot, under the 25 us row). The step bench took its -FS sample from the first
frame after reset, ran to the rail at ss_hot, and its drift fit refused the record. It now spends one frame
in test mode after reset, where p1 is held high, so Ccs is at vcm before the first sample. Holding p1 high
during reset would save the frame, but it would change the reset state of the phase logic, whose outputs are
all low in reset so that no switch or mux enable acts before the clock runs.

A one-off run of the stage at ff_hot with the extracted OTA (input levels 0.8, 0.7, 0.8, 0.9, 0.8, 0.8) read
0.801111 V after a -FS frame, 0.800868 V after a +FS frame and 0.801117 V after a mid-scale frame, all for the
same input. What one phase 1 leaves of the previous frame is therefore at most 0.25 mV at the output (0.031 %
of full scale). The stage bench's input sequence holds a frame right after a -FS frame, so its function rows
see this at every corner.

The power-down logic ended this loss: after reset, as after pd falls, the logic now holds phase 1 for one
whole frame before its first phase 2, so the first strobe after reset is correct and the start-up row reads it
(15.73 us at tt, stage bench on the extraction). The step bench's frame in test mode went with it.

## The vcm window at ff_hot and 1.62 V

The fourth attempt at the fast, hot corner with the low supply worked. The wider input pair of attempt 19 has
a lower VGS, so the window at ss_cold moved down to 1080 mV to 1326 mV, while at ff_hot and 1.62 V it is
821 mV to 1225 mV (headroom bench on the extracted OTA). Both hold vcm = 1.165 V, with 85 mV at ss_cold and
60 mV at ff_hot and 1.62 V, so vcm moved there from 1.2 V. The window at ff_hot reaches below the old 850 mV
end of the headroom search, so the search now starts at 650 mV. The open-loop bench's fourth output level was
written as 1.2 V in its control block, so it ignored the vcm pin. It now follows the pin.

## The offset figure moves with the drawing

The offset bench deals its fixed seeds to the devices of the netlist, and the extracted netlist lists them in
the order that Magic writes, which follows the drawing, so moving devices deals the same seeds to other
devices. For the design of attempt 7 with the doubled tail (see the vcm window note), the 30-sample sigma at
tt read 2.83 mV on the schematic, 2.33 mV on the first drawing, and 2.98 mV on the committed drawing, which
has the same devices placed and wired differently (offset bench, extracted OTA). A drawing that differs from
the committed one only in the size of Cc read the same 2.98 mV to the last digit. Near relatives read 2.89 mV
(mirror units 6/1.35), 3.07 mV (sinks 6.5 um) and 2.92 mV (M1 at L = 0.8 um). The spread is the 13 % that a
30-sample sigma carries, and the sigma we expect of the design is near 2.8 mV: under the 3 mV row, but not at
the 2.5 mV aim. The row is met on the committed drawing by 0.02 mV, and a change that moves devices can move
it by 0.5 mV either way.

## Unequal mirror drains gave 5 mV of systematic offset

In the first cut M3c drove the NMOS diode M4a directly, while M3d sat under the cascode M7. At tt M3c had
0.5 V of VSD and M3d 0.2 V, and M4a and M4b differed the same way, so the two paths to the output did not
carry equal currents: -5.0 mV of systematic offset. The diode side is now cascoded like the output side (M7a
from dcp to dc, M8a from dc to dm, M4a's gate on dc), which brought the systematic part to -0.17 mV on the
schematic at vcm = 1.2 V (scratch run of the offset bench), at no cost in current.

## A split device is not the same transistor

The drawing splits each matched device into units (M1 and M2 into two, M7 into four). In this kit the
threshold has a term in 1/W, so two 3.5 um units of M2 are not one 7 um M2: splitting M2 alone cost 6 % of
UGF, M7 1.4 % and M1 0.6 % (extracted netlists rerun in ngspice with devices merged back). The schematic now
writes every device unit by unit as it is drawn, and the sizes of the table above were swept that way from
attempt 6 on.

## Wiring took the follower margin under its row

The first drawing passed DRC and LVS, but on its extraction the follower margin at ff_hot was 43.7 degrees,
against 48.9 on the schematic and the 45 degree row (loop bench, `--samples 0`). Removing capacitors from
the extracted netlist in a scratch copy split the loss: device geometry 0.9 degrees, capacitance to the rails
1.4, couplings between signal nets 2.7. Per fF, sb to ground cost 0.08 degrees, sa to ground 0.03, sa to sb
0.21, sb to da 0.19 and da to db 0.11. The drawing was changed so that the pair's sources and drains leave
the rows on short li strips, sb rises straight to the cross pair's gate line, sa and sb and da and db never
run side by side, and the diffusions of different nets in the pair, cross pair and mirror rows are 2 um apart.
sa fell from 28.9 fF to 13.6 fF, sb from 23.3 fF to 10.4 fF, da-db from 5.1 fF to 1.5 fF, and the margin
rose to 45.2 degrees at ff_hot (extracted, with the doubled tail). The li strips add resistance that a
capacitance-only extraction does not see. Raising Cc to 26 um gave 46.0 degrees but cut the UGF to 4.44 MHz
and the vcm headroom to 55 mV, and M1 at L = 0.8 um gave 46.9 degrees at the cost of offset, so both were
left out.

## The tail set the low edge of the vcm window

With the headroom bench judging every OTA row, the window at ss_cold was 1150 mV to 1315 mV, so vcm = 1.2 V
had exactly the 50 mV that the row asks. Below 1.15 V the tail units leave saturation and the UGF falls fast
(3.81 MHz at vcm = 1.13 V against 4.74 MHz at 1.2 V, ota_ol with `--at vcm=`). The bias diode and the tail and
sink units were doubled in W at the same currents, which lowers the tail's vdsat: the window became 1140 mV
to 1313 mV (60 mV of headroom, scratch run on the extracted OTA) and the UGF at ss_hot rose by 3.6 %. Moving
vcm to 1.22 V instead gave 80 mV but cut the gain at out = vcm to 61.8 dB at ss_hot, so vcm stays at 1.2 V.

## Extraction wrote pair units source first

On the extracted OTA the alpha bench gave a mismatch sigma of 0.052 at tt against 0.015 on the schematic.
Magic writes some units with drain and source swapped, and the pair finder grouped devices by ordered drain
and source, so it summed the transconductance of one unit of M1 or M2 only. It now groups by gate and the
unordered pair of channel nets and orients each group by its role (the shared net of the cross-coupled pair
is the source of M2, an M2 drain the source of M1). The headroom bench's mirror finder got the same fix.
tests/test_bench_scripts.py covers both with units written either way round.

## Crossings of process, supply and passives

Each block's shortest bench was run once, outside CI, at the crossings that the specification's ranges allow
and the locked corners do not hold: slow and cold at 1.98 V, fast and hot at 1.62 V, and the passives set
against the transistors (slow devices with low resistance and capacitance, fast devices with high). `make
crossings` runs them (`brosca/crossings.py`, configuration `benches/crossings.toml` for the passives) and
writes `build/crossings/table.md`. The figures below are from that run on 2026-12-26, with every analog leaf
drawn and extracted and the phase logic from its gate netlist, without mismatch samples. The run also takes the
drawn leaves' own benches (bias, inv, caparray) at the two supply crossings; their configurations hold no
crossed passives. The benches that run the phase logic (step, stage and powerup) were run again at the four
crossings with the logic's cells as drawn and the present logic (`signoff sim` of each, the same day), and
the droop, output error, supply current, settling and start-up figures are theirs. The other benches do not
simulate the logic.

| Crossing | Gain | UGF | Follower margin | vcm headroom | Droop | Output error | Supply current |
|---|---|---|---|---|---|---|---|
| ss_cold at 1.98 V | 73.2 dB | 4.90 MHz | 70.1 deg | 91 mV | 0.0030 % | 0.23 % | 10.91 uA |
| ff_hot at 1.62 V | 62.7 dB | 4.72 MHz | 57.5 deg | 60 mV | 0.042 % | 0.53 % | 12.51 uA, over |
| ss_cold, res and cap low | 71.0 dB | 5.15 MHz | 65.2 deg | 97 mV | 0.0059 % | 0.28 % | 10.66 uA |
| ff_hot, res and cap high | 67.2 dB | 4.51 MHz | 62.7 deg | 326 mV | 0.0064 % | 0.40 % | 12.91 uA, over |

Every other row held at every crossing: the gain-of-4 margin (60.4 degrees or more), the follower's margin
without the next stage (53.3 or more), the test-mode margin (74.0 or more), the four margins without the MIM
plate coupling (59.9, 56.2, 51.8 and 73.7 degrees or more), settling (0.000023 % or less), S3 (1.55 kOhm or
less), one switch (12.4 kOhm or less), start-up (15.7 us), test-mode start-up (10.1 us or less), and at the
supply crossings the bias outputs against the schematic (0.00003 mV or less), the inverter's delay (64.7 ps or
less) and Cs/Cf (3.99998). The output error is the value that the next stage's switch holds, and Ccs is
10.5 pF ("Out read where the next stage takes it").

- At ss_cold and 1.98 V the headroom window runs from 1074 mV to past 1615 mV, the end of the search, so only
  its low edge is known; at ff_hot with high passives it is 839 mV to 1587 mV (headroom bench in the same
  run). The sign-off run gives the same margins as before the leaves were drawn, 85 mV at ss_cold and 60 mV
  at ff_hot and 1.62 V.
- At ff_hot and 1.62 V the window used to close on vcm = 1.2 V (9 mV, before B = 3). It is now 60 mV about
  vcm = 1.165 V, and the project row cm_headroom_fast_low_supply holds it ("The vcm window at ff_hot and
  1.62 V").
- The supply current row holds at typical only, where it is 11.89 uA (stage bench at tt). At the fast, hot
  crossings the stage draws 12.51 uA and 12.91 uA with the same 0.5 uA reference; this stands in
  signoff/pending as crossing_supply_current. With the logic as it was before its three clock gates, and its
  cells as drawn too, they read 12.79 uA and 13.29 uA, and with its cells as plain subcircuits 12.21 uA and
  12.59 uA. The power-down benches are not among the crossings' benches.

## The headroom search at the crossings

The first crossings run of the B = 3 design gave no headroom figure at two crossings at 1.98 V. At ss_cold
every grid point from vcm to 1615 mV, the end of the search, met the rows, and the search refused a window
whose edge it had not found. At ff_hot with high resistance and capacitance the operating point of the
open-loop deck failed at the grid's last point (gmin stepping, source stepping and the transient operating
point all failed), and one failed point voided the whole batch. Fix, in the headroom bench: a side that meets
the rows to the end of the search no longer voids the figure when the other edge is nearer than that end,
since the margin is the distance to the nearer edge; it still fails when the unknown edge could be the nearer
one. A batch where ngspice fails is run again a point at a time, and a point that fails alone misses every
row under its own code (0, no result from ngspice), so a failure can narrow the window and never widen it.
The sign-off corners read as before: 85 mV at ss_cold (1080 mV to 1326 mV) and 60 mV at ff_hot and 1.62 V
(821 mV to 1225 mV), headroom bench at each corner after the change.

## The settling figure carried the droop

The step bench read the output at the end of a real phase 2 against the output at the end of a 10 us
stretch, so its figure held the drift from leakage on vm as well as the settling. The two are now apart: a
line is fitted to the late part of each stretched phase 2, where only the drift is left, and extrapolated back
to the nominal end. The distance from the output to that line is the settling figure (row settling), and the
line's slope over one phase 2 of 2.81 us is the droop (project row droop, at most 0.1 % of full scale, which
the function rows see at the strobe). At tt on the extracted OTA: settling 6.3e-6 % and droop 0.0049 % (step
bench).

## One transmission gate had a 27 kOhm gap near mid-rail

With an nfet_01v8 pass device the gate reached 27 kOhm near 0.8 V at ss_cold (switch bench), against the
20 kOhm budget. An nfet_01v8_lvt of the same size brings the worst point to 12.4 kOhm.

## ngspice .pz does not converge on the phase-2 loop

The pz bench ran .pz on the phase-2 loop in each of the 30 mismatch samples, and refused a list that ngspice
gave up on, a list with more poles than the matrix has rows less its source branches, and a pole that repeats.
ngspice prints poles as s in rad/s. On the first cut, 4 samples gave 20 to 75 poles, all in the left
half-plane (the DC-path pole near 0.4 rad/s, the dominant pole near 3.9e3 rad/s, the rest from 6.5e6 rad/s
up); 25 gave about 418 poles with 87 to 359 in the right half-plane at up to 5e8 rad/s, and one the same pole
16 times. On the design before B = 3 (pz bench at tt, extracted OTA) 27 samples returned more poles than the 541
that the matrix allows, 2 stopped on the iteration limit, and one returned 539 poles of which 448 lie in the right
half-plane up to 3.8e8 rad/s, the same rounding noise. Three attempts to give .pz a circuit it can solve:

- Attempt 1: the loop alone, without the mux, the off switches and the bus, driven by a current into vm. In
  30 samples 21 stopped on the iteration limit and 9 returned more poles than the matrix allows.
- Attempt 2: the pivot and conductance options (pivrel, pivtol, gmin) changed. .pz ignores the pivot options and
  refuses the KLU solver, and the lists did not improve.
- Attempt 3: a scratch copy of the kit's models with rbodymod = 0, which removes the body-resistor network
  (about four extra poles a device, from 3e11 to 5e15 rad/s). The search still failed.

What defeats the root search is the spread of the poles (ten decades, from the body networks) together with
the OTA's repeated equal units, whose poles coincide.

Fix: the pz bench no longer asks ngspice for the poles. It writes three AC sweeps to a binary raw file, 1 A of
AC into out, then into the source nodes sa and sb, each the driving-point impedance of that node from 0.1 Hz to
10 GHz at 40 points a decade, and brosca/measure/poles.py fits a rational function to each with the AAA
algorithm (Nakatsukasa, Sete and Trefethen, "The AAA algorithm for rational approximation"). The poles of a
driving-point impedance are the network's natural frequencies, so the three fits must agree. The rules, and
why:

- The response and its mirror at negative frequency are fitted together, so the fit is close to real and its
  complex poles come in pairs. The weight of a pole is read at both signs of frequency: read at positive
  frequencies only, the lower pole of a weak right-half-plane pair in a test case looked unresolved and the
  pair counted once.
- The loosest AAA tolerance whose largest pointwise error is under 1e-4 is taken. The tightest tolerance that
  converged was tried first: on out, the fit then reaches the rounding of the AC solution and places tens of
  poles near the axis between 0.1 and 700 Hz, some with weights well above the fit's error.
- A pole counts inside the swept band only, and only where its own term reaches 100 times the fit's error.
- A pole counts when two of the three nodes place it within 2 %. A pole that one node alone places is printed
  with its node and not counted.
- A right-half-plane pole that the nodes agree on is a candidate. The deck runs again with 201 linear points
  across the candidate's resonance (or from a third to three times a real pole), each node's coarse and fine
  points are fitted together, and the candidate counts only if those fits again agree on a right-half-plane
  pole within 10 % of it; otherwise it is printed as rejected with the pole that the fits do agree on. The
  other pole of a pair goes with its conjugate. A pair of Q above 10 is judged on its finer sweep alone (see
  "The pole check near the stability edge"). With the planted fault both real poles were confirmed in
  every sample (sign-off faults check and the pz bench on a patched copy, 30 samples). In the 30 samples at tt (pz bench, --samples 30, extracted OTA) 41 such poles
  were printed, every one from the out fit, between 60 and 4300 rad/s with real parts under 220 rad/s, most
  without their conjugate: the rounding that the rule is there for.

Results, pz bench at tt on the extracted OTA: sample 0 has no right-half-plane pole; the closed-loop pair sits at
-1.08e7 +- 1.05e7j rad/s, agreed by all three nodes. Over the 30 mismatch samples the pair is agreed in every
sample, its real part -1.11e7 to -1.06e7 rad/s and its damping 0.70 to 0.74; rhp_poles is 0 in all 30, and
the row is met.

The fit was checked against the physics with DC current forced into both source nodes, which lowers ID1 and
with it alpha (alpha from an operating-point print of gms1 and gm2 in the same loop). Runs at tt, sample 0:

| forced current | alpha | right-half-plane poles | rightmost pole, rad/s |
|---|---|---|---|
| 0 | 1.66 | 0 | -3.9e3 (the DC path across Cf) |
| 0.2 uA | 1.43 | 0 | -3.8e6 |
| 0.35 uA | 1.25 | 0 | -1.5e6 |
| 0.45 uA | 1.13 | 2 | 1.7e6 +- 1.38e7j |
| 0.6 uA | 0.95 | 2 | 6.9e6 +- 1.12e7j |
| 0.8 uA | 0.71 | 2 | 6.0e6 and 2.3e7, both real |

The closed-loop pair walks right as alpha falls and crosses the axis between alpha 1.25 and 1.13, above 1: the
source-node pole, (alpha - 1) gm2 / Cp, drops into the loop's band before it crosses zero itself. This is the
margin behind the specification's lower bound of 1.2 on alpha. The 0.8 uA case is the planted fault
alpha_below_one (a patch of the bench deck), which the pole fit must catch on row rhp_poles_mismatch.


## The slew run stopped on the starved OTA

With B = 3 the planted fault bias_diode_width (the bias diode ten times too wide) no longer failed the
nonlinearity row: at ss_hot the model bench's slew transient on the starved OTA stopped on 'timestep too
small' at the 1 ns input edge, the bench exited, and the row had no value there instead of a miss (sign-off
faults check, 2026-12-25). The transient used the trapezoidal rule at reltol 1e-6; reltol 1e-4 did not help
in ngspice's HSPICE mode, which sign-off selects. Fix: the slew transient runs with Gear integration. On the
design itself the slew at tt moved from 1.62857 to 1.62856 V/us falling and not at all rising, and the
nonlinearity and model agreement at tt are unchanged (model bench at tt); with the fault the row now reads
41.2 % at ss_hot and 38.7 to 41.0 % at the other corners (model bench on a patched copy).

## The model read a third of the charge that S3 leaves on vm

The model bench first took the charge of S3 and its dummy from the capacitor block alone, with out held at vcm
by a source. That gave -1.16 mV on the output scale, and the model's settled output then sat a constant 0.8 mV
above the transistors' at all six levels (agreement 0.10 % of full scale at tt, model bench). With the OTA on
out, as in the stage, the same step of vm is -62 uV, or -0.33 mV on the output scale, because a source takes
the channel charge of the out side in a way that the OTA's output does not. The injection run now has the OTA
and its bias on out and the phase logic on the switches, and the ratios come from small signals on the
capacitor block alone. Agreement at tt is 0.0067 % (model bench, extracted OTA).

The rest of the error between the two came out as the model predicts: the finite gain of the OTA moves vm by
93 uV between out = 1.2 V and out = 0.8 V in both the transistors and the DC transfer, which is 0.49 mV on the
output through Ct/Cf = 5.23.

## Cascode bias slips stay under the nonlinearity row

The planted fault of the model bench was meant to be a slip in an output cascode's bias that cuts the gain at
one end of the range. We ran these slips through the model bench's OTA transfer and the model's ramp, outside
the sign-off command, on the extracted OTA:

| Slip | Corners run | Worst nonlinearity |
|---|---|---|
| PMOS copy into the NMOS cascode stack 4.2 um wide (ten times its current) | ss_cold, ss_hot, ff_hot | 0.21 % |
| bottom device of the NMOS cascode stack diode-connected | ss_cold, ss_hot, ff_hot | 0.21 % |
| PMOS cascode bias sink 40 um wide | ss_cold, ss_hot (ff_hot stopped on its time step) | 0.19 % |
| PMOS cascode bias stack as pfet_01v8 | ss_cold, ss_hot (ff_hot did not simulate) | 0.12 % |
| M8 gated from vbpc | ss_cold, ss_hot, ff_hot | 0.20 % |

The same runs without a slip give 0.004 % to 0.011 %. None reaches the 0.3 % row. Losing a cascode leaves the mirror device's own output resistance, so the gain
at the bad end falls from about 70 dB to about 49 dB and no further, and the best-fit line takes up most of
the bend. The DC transfer of the diode-connected stack has 49 dB at out = 0.4 V, under the dc_gain row, which
is held at that level; this was read from the transfer and not run on the ota_ol bench. The planted model
fault is therefore a decimal slip in the width of the bias diode (80 um for 8 um), which starves the OTA so
that it neither slews nor settles in phase 2. The model then reads 32 % to 35 % at the four corners (fault
bias_diode_width of the sign-off run).

## The ramp sampled its input a tick late

The model testbench first took each frame's input where p1 falls. The charge on vm is frozen one tick
earlier, where p1e falls and S3 opens, so on a ramp the recorded input was 0.125 mV ahead of the one the
output follows, and the frame after the ramp's end, where the input stops, stood 0.5 mV off the line. The
model bench read 0.060 % nonlinearity at tt from that one frame. The input is now taken where p1e falls, and
the same parameters give 0.003 % (model testbench run by hand on the tt parameters of a sign-off run).

## Drawing the leaves

The bias mirror, the transmission gate, the S3 dummy's inverter and the capacitor array are now drawn, each by
its own script in `layout/`, and every bench simulates their extraction (capacitance only). Each leaf signs off
in a configuration of its own with one row on that block (`signoff run signoff/brosca_bias.toml`,
`brosca_tg.toml`, `brosca_caparray.toml`). What moved, and why:

- **The reference diode stays one device.** The first drawing split the 8/8 diode into two 4/8 units on either
  side of the 4/8 device that feeds the PMOS cascode stack. The kit's model gives a 4 um wide device another
  threshold than an 8 um one, so vbn moved and the OTA's 4.7 um tail and sink units mirrored about 10 % more
  current: the stage drew 12.79 uA at tt against the 12 uA row (stage bench with the split schematic, every
  other leaf extracted). The diode is drawn as one 8 um finger again, with the 4/8 device beside it, and the
  stage draws 11.67 uA at tt (stage bench, bias extracted).
- **The open S3 couples out to vm.** Each drawn gate holds 0.33 fF from a to b, and in phase 2 the two gates of
  S3 put 0.66 fF from out onto vm beside Cf. The gain falls by that share of Cf (0.24 %), and the output at
  vin = vref moves by 0.24 % of vcm - vref (0.9 mV), since out sat at vcm when S3 opened. The first drawing of
  the gate had 0.91 fF; li along the strips, with a and b leaving at opposite edges, brought it to 0.33 fF. At tt
  the stage's worst error went from 0.12 % to 0.37 % (stage bench, the gate's schematic against its
  extraction), inside the 1 % row. The real-number model did not know this coupling and read 0.9 mV below the
  transistors at every level (agreement 0.117 % at tt, model bench). Its capacitor run now also holds phase 1
  with S3 open, so out reaches vm only across S3 while vref moves Cf's plate through S4, which gives the
  coupling against Cf (0.0024 at tt). The model adds it to the charge on vm, and agreement at tt is back to
  0.0063 % (model bench).
- **An input edge during the stretched phase 2 bent the drift line.** The step bench moved vin at 17 us, inside
  the first stretched phase 2. Through the open S1 its edge reached Cs and put a 19 uV blip on out at ss_cold,
  above the 8 uV that the drift fit allows, so settling and droop gave no figure (step bench, only with the
  gate extracted). The input now moves after that phase 2 has ended and before the next phase 1.
- **The slew run stopped at ss_cold.** With the bias extracted, the model bench's slew transient stopped on
  'timestep too small' at node iref when the input reversed at 5.1 us, with the output at the rail; with the
  bias schematic, or without the extraction's few aF on the stacks' inner nodes, it ran (scratch runs of the
  bench's deck under signoff's start-up file). The input step of that run now has 10 ns edges in place of
  1 ns, still twenty times faster than the output moves, and the run completes at all four corners. The slew
  at tt moved from 1.60319 to 1.60322 V/us rising (model bench).
- **Magic counts metal 4 over metal 3 under each MIM.** The kit's Magic rules put the MIM top plate on a plane
  above every metal, so the metal-4 strap over a MIM is extracted as coupled to the metal-3 bottom plate across
  the whole MIM, at 84 aF/um2, on top of the MIM device itself. That adds 10.5 fF to each 0.27 pF unit of Cs and
  Cf (the ratio does not move), 344 fF to the 8.6 pF of Ccs and 52.5 fF to the OTA's Cc. signoff refuses a
  corrected netlist of the array, because what is left is under half of Magic's wiring capacitance. The
  loop_mim bench takes the coupling out of the netlist and runs the loop bench again. At ff_hot the margins
  read 59.5, 50.4 and 71.1 degrees against 60.1, 51.7 and 71.5 with it (loop_mim and loop benches), and the
  OTA's UGF at ss_hot rises from 4.53 to 4.57 MHz (ota_ol bench on a corrected netlist of the OTA, scratch run).
  The item stands in `signoff/pending` as a fault of the extraction.
- **The phase logic netlist comes from Yosys.** `write_spice` writes the subcircuit once blackbox stubs give
  each kit cell's pins in the order of its own subcircuit and each cell's supply pins are tied to two added
  ports (`rtl/brosca_phases_spice.tcl`). It gives the same 32 cells on the same nets as the converter it
  replaces. With the planted p1e_late slip the two merged outputs are joined by a 0 V source, so the netlist
  still builds.

## The pole check near the stability edge

Every figure in this section and the next is from the extraction (every analog leaf drawn). With DC current forced into both source nodes the gain-of-4 loop's closed-loop pair walks right and crosses
the axis with a Q of 50 or more. There the pz bench's confirmation failed in two ways. Its refit of the coarse
and fine points together could move a right-half-plane pair onto the axis: at tt with 0.40 uA forced, on the
OTA before the other leaves were drawn, the coarse fits placed the pair at +1.07e5 +- 1.41e7j rad/s, the refit
at -727 rad/s, and rhp_poles read 0, while a kicked transient of the same deck grew and latched. On the drawn
leaves the same refit stopped with "no fit meets the error limit" at 0.404, 0.405 and 0.406 uA (pz bench's
script on scratch runs of the pz deck with the forcing written in).

Fix: a pair whose Q is above 10, on either side of the axis, is judged on the finer sweep alone. We sweep
8 real parts either side of its frequency (at least 2 % of it) with 201 points. The side of the axis is the
direction in which each node's response turns through the resonance: a pole term r/(jw - p) runs once round
a circle, clockwise for a left-half-plane pole and counterclockwise for a right-half-plane one, whatever r is.
The value comes from a one-pole fit of the same points over a smooth background, whose real part is half the
-3 dB width of the peak. The two must agree at two nodes or more. A peak narrower than four points of the
sweep is swept again around itself, at most three sweeps in all, and a pair that no sweep decides fails the
bench with its reason. Real poles and pairs of lower Q keep the refit, which the planted fault
alpha_below_one still trips (two real poles at 6.0e6 and 2.3e7 rad/s).

The mended bench against kicked transients of the same deck at tt (10 fC into out, growth of the peak-to-peak
envelope from 5 us to 12 us, steps of at most 2 ns):

| Forced current | Pair's real part, pz bench | Growth in the transient |
|---|---|---|
| 0.402 uA | -6.30e4 rad/s | -6.1e4 /s |
| 0.403 uA | -3.44e4 rad/s | -3.0e4 /s |
| 0.404 uA | -2.54e3 rad/s | +1.0e3 to +2.3e3 /s |
| 0.405 uA | +2.94e4 rad/s | +3.6e4 /s |
| 0.406 uA | +6.13e4 rad/s | +7.0e4 /s |
| 0.407 uA | +9.33e4 rad/s | +1.05e5 /s |

The two agree on the sign at five of the six points and on the rate to about 1e4 /s. At 0.404 uA the pair sits
within 2e-4 of its frequency from the axis, and the transient grows slowly (+1.0e3 /s with a 1 fC kick,
+2.3e3 /s with 10 fC) where the AC sweep places it just left. Both put the crossing between 0.403 and 0.405 uA.

The forced-current table in steps of 0.01 uA near the crossing (pz deck with the forcing written in, run by the
edge bench's own point function, the pair's real part in rad/s from the finer sweep or, far from the axis,
from the coarse fits):

| Forced current | tt: alpha, pair | ss_hot: alpha, pair | ff_hot: alpha, pair |
|---|---|---|---|
| 0.34 uA | | | 1.235, -9.70e5 |
| 0.35 uA | | | 1.224, -6.96e5 |
| 0.36 uA | | 1.207, -9.71e5 | 1.213, -4.21e5 |
| 0.37 uA | 1.226, -1.08e6 | 1.196, -6.86e5 | 1.202, -1.43e5 |
| 0.38 uA | 1.214, -7.62e5 | 1.184, -3.99e5 | 1.191, +1.36e5 |
| 0.39 uA | 1.202, -4.47e5 | 1.173, -1.10e5 | 1.180, +4.18e5 |
| 0.40 uA | 1.190, -1.30e5 | 1.161, +1.81e5 | 1.169, +7.01e5 |
| 0.41 uA | 1.178, +1.89e5 | 1.150, +4.73e5 | |
| 0.42 uA | 1.166, +5.11e5 | 1.139, +7.67e5 | |
| 0.43 uA | 1.154, +8.35e5 | | |

The pair moves right by about 3.2e5 rad/s for each 0.01 uA, steadily through the axis, and the bench counts two
right-half-plane poles exactly where its real part turns positive.

## The stability edge at every corner

The edge bench (`brosca/bench/edge.py`) runs the pz deck with a forcing into sa and sb and bisects it, ten
halvings from 0 to 0.8 uA, for the forcing at which the pz bench first counts a right-half-plane pole. alpha
comes from an operating-point print of the pairs in the same run. The guard is alpha without forcing over
alpha at the stable end of the last bracket, and the project row asks for 1.25.

At ss_cold the first cut reported a guard of -0.0003: from 0.40 to 0.482 uA the operating point had landed on a
branch where the inp side of the cross-coupled pair is off and sa sits at 4.5 V, and the pz sweeps of that
state count no right-half-plane pole. A continuation in ngspice, an op after each alter of the forcing in steps
of 0.02 uA, followed the balanced branch to 0.26 uA and then jumped to the other one. The bench now takes the node voltages of the deck's .nodeset from the unforced run at the
same corner, which finds the balanced branch at every forcing tried, and it fails a point whose two sides'
alpha differ by more than 5 %.

| Corner | Edge, forced current | alpha at the edge | Guard |
|---|---|---|---|
| tt | 0.404 uA | 1.185 | 1.40 |
| ss_cold | 0.449 uA | 1.147 | 1.52 |
| ss_hot | 0.394 uA | 1.169 | 1.38 |
| ff_hot | 0.374 uA | 1.196 | 1.34 |

(Edge bench at each corner, extraction.) The edge lies between alpha 1.15 and 1.20, so the specification's
lower bound of 1.2 on alpha does not by itself keep the loop stable, and the design's alpha of 1.60 or more
does, with the least guard at ff_hot.

## Out read where the next stage takes it

Every figure in this section is from the extraction with the phase logic's gate netlist. The stage bench read out 5 ns before the falling edge of p2, where the datasheet defines it. S5 opens about
0.2 ns before the port falls, so out moves in between, and a next stage that samples at the edge takes another
value. The bench now loads out with the next stage as it is: the 2 pF behind a brosca_tg that the p2 port
drives, from a supply of its own, and judges the value held on that 2 pF 10 ns after the edge. At tt the held
value differs from out 5 ns before the edge by -0.33 to +1.23 mV over the five levels, and the worst error
against vref + 4 (vin - vref) went from 0.37 % to 0.33 % (stage bench). The step bench still reads out itself,
because its rows are about settling, and so does the model bench's transistor stage, since the model's
agreement row compares settled outputs.

Out holds within 0.8 mV (0.1 % of full scale) of its value at the edge for 40 to 100 ns at 0.4 V and 0.6 V,
and for no more than 0.1 ns at 1.2 V at every corner (stage bench, the hold_ns figure is the least of the five
levels). At the top of the range the charge of S5 and of the next stage's own switch moves out by about 2 mV as
they open. The next stage must therefore open its switch on the falling edge of p2 itself, as the bench's does.
A p2 port that fell before S5 opens would give the next stage some hold time; we have not changed the logic
for it.

The first sign-off run after the fourth loop state was added read the vcm headroom at ff_hot and 1.62 V as
50 mV, against 60 mV before. The headroom bench repeats the loop deck's states at each vcm of a batch, and only
the new state set next_stage, so every point after the first ran the phase-2 loop without its 2 pF and read
its margin near 30 degrees. Every state now sets every parameter that a state alters, a test checks that, and
the headroom reads 60 mV again (headroom bench at both of its corners).

The same sign-off run stopped the model bench at tt: its transistor stage read frame ends through the stage
bench's frame function, which had been renamed and now needs the held node that the model's deck does not
write. The model bench now finds the frame ends from the p2 strobe itself, a known-answer test covers it, and
its agreement reads 0.0060 % (model bench at tt).

With the next stage's switch open in phase 1, the phase-1 follower drives Ccs, Cc and the summing node without
the 2 pF that the locked follower row counts. With Ccs at 8.3 pF its margin at ff_hot fell from 51.7 to
45.9 degrees, and to 44.1 degrees without Magic's MIM plate coupling (loop and loop_mim decks at ff_hot with
the 2 pF taken out, scratch runs). The loop bench now runs that state as well (figure pm_follower_open_deg,
project rows phase_margin_follower_open and phase_margin_follower_open_mim). Ccs grew to four units of 36 um
(10.5 pF), which restores the load that the follower had with the next stage. At ff_hot the margins now read
56.9 degrees with the 2 pF and 52.5 without, and 55.7 and 51.0 without the plate coupling (loop and loop_mim
benches at every corner, extraction). The array's area went from 9522 to 11242 um2. S6's zero with Ccs moves
from about 30 MHz to about 22 MHz, still far above the follower's 2 MHz crossover.

## Power-down

Every figure in this section is from the extraction of the analog leaves with the phase logic's gate netlist,
its kit cells as drawn, unless it says otherwise. pd is taken at the end of tick 15, so the phase 2 in progress ends on its own edge.
On that edge every phase and bus enable falls and sleep rises. sleep shorts the reference diode and pulls vbn
to vssa, pulls vbpc to vdda and vbnc to vssa, and closes a brosca_tg from out to vssa. A reference current that
the controller keeps running flows to vssa through the diode's short and is not drawn from vdda or vddd. The
vbpc stack's NMOS had its gate on iref, where with the diode cut instead of shorted it would still have sunk
0.25 uA through the vbpc pull-up (0.243 uA in the bias bench with the first drawing). Its gate is now on vbn,
with the same DC voltage, and with the diode shorted no gate is left on a live reference.

In the logic a kit clock gate (dlclkp), the run gate, passes the clock to the counter and to a phase gate while
sleep and pd are not both high. The phase gate opens for the edges that move p1, p1e or p2, and a frame gate fed
from it for the edge at the end of tick 15 only, which clocks sleep, the phase-1 flag and the bus enables. While
asleep the counter stays at tick 15 and only the run gate's clock input sees the free clock. The run gate's
latch takes pd on every clock, so the first edge that finds pd low passes and is the frame boundary that wakes
the stage. A phase-1 flag, set by reset and by pd, keeps p1 and p1e high through the first frame after reset or
wake-up. From pd falling the first p2 falls 31.5 ticks later.

The wake-up is set by the bias lines. vbn recharges its 480 um2 of tail and sink gates from the 0.5 uA
reference, and vbpc must come down from vdda through the 0.25 uA of its stack onto about 1.1 pF of cascode
gates. In a wake-up run at ss_cold (extracted OTA and capacitors, the bias mirror as the schematic of its
first drawing, with the diode cut rather than shorted, the phases from ideal sources, scratch) vbn settled about 1.5 us after the wake edge and vbpc about 3 us after it, and
out reached vcm about 5 us after it, 1.5 us before p1e fell. The whole frame of phase 1 is therefore needed,
and the stacks can't be made much slower (next section). The benches read:

| Corner | Wake-up from pd (us) | Wake-up from reset (us) | Power-down current, reference on / off (nA) |
|---|---|---|---|
| tt | 9.79 | 9.98 | 50.3 / 48.9 |
| ss_cold | 9.79 | 9.98 | 43.2 / 42.0 |
| ss_hot | 9.79 | 9.98 | 47.9 / 46.3 |
| ff_hot | 9.79 | 9.98 | 201 / 198 |

(powerdown and powerdown_test benches of the sign-off run, the current from their logs away from tt). Every
sample at a p2 edge was a correct reading, including the one whose phase 2 pd arrived in. In power-down about
46 nA of the current at tt is the closed run gate's input on the running clock (the extracted dlclkp alone in
ngspice, scratch), and at ff_hot leakage adds about 150 nA. The rows hold the 100 nA at typical only.

The first drawing of the power-down switches placed them from the resistor, so they stayed where they were
when a planted fault drew the diode at another length. Under the 6 um diode of bias_diode_length, xmb2 then
moved onto them and shorted pdb to vss, so LVS failed on the short instead of on the length that the fault
plants. The switches and their risers now move with xmb2, and DRC and LVS were run with the diode at 8, 6 and
0.8 um (brosca_bias configuration on each patched drawing).

The model bench's injection run reads the step on vm at p1e's fall in the first frame after reset, and ended
at 2.1 us. That frame now holds p1e high, so the run now goes on into the second frame (7.1 us).

The first drawing cut vbn from the reference diode with a series NMOS (xmcut) between iref and the gate line's
resistor, as the plan has it. The first sign-off run with power-down met every row, but the fault
bias_diode_width no longer gave a nonlinearity figure at ff_hot: with its short diode the model bench's slew
transient stopped 20 ps after its start on 'timestep too small, trouble with node iref'. With a 1 kOhm
resistor in the switch's place the deck ran. Resizing the switch only moved the failure: at W 1 and L 0.5 the
fault ran, and the second sign-off run then stopped the same transient at ss_cold without any fault. A series
switch with no DC current through it sits at VDS = 0, where the device model gave Newton no steady step. The
bias mirror now has no series switch: xmoffr shorts the diode to vssa in power-down, so vbn's line and the
diode both sit at 0 V, and the reference, if it runs, flows to vssa. The model bench's transient runs again
at ss_cold (nonlinearity 0.0026 %), and the fault reads 74.3 % of nonlinearity at ff_hot (scratch runs of
the patched tree). With the diode shorted, the vbpc stack's NMOS left on iref is harmless, so the planted fault
of the power-down part is the frame counter's low bit left on the free clock, which reads 126.3 nA of
power-down current at tt against 50.3 nA (powerdown bench on the patched tree).

## Supply current against its aim

The stage drew 11.69 uA at tt, 0.60 uA of it in the logic, and the plan aims at 11.3 uA with power-down
built, taken from the logic and the two cascode-bias stacks without slowing the wake-up. Three attempts:

1. Both stacks on half their current (the bias mirror's vdd current from 0.467 to 0.208 uA at tt, op of the
   bias alone). vbpc then needs twice as long to come down from vdda, and in the wake-up run at ss_cold above
   out reached vcm only as p1e fell, with no margin. vbnc also fell by 40 mV. Not kept.
2. The vbnc stack alone on half its current (0.113 uA), with four l = 8 units in each of its legs so that vbnc
   stays within 2 mV of its old value at every corner. Longer single devices fall in another model bin and
   missed by up to 29 mV. vbnc drives only about 0.1 pF, so it settles 0.15 to 0.2 us later on wake-up, still
   before vbpc. Kept, and the bias mirror was redrawn (746 um2, from 783).
3. The logic with the two new flip-flops and the clock gates, counting in Gray code so that one counter bit
   moves a tick, with the frame-boundary registers on the second gate: 586 nA against 612 nA for the old
   logic (logic netlist alone in ngspice at tt, scratch). A counter of two 2-bit Johnson counters drew 611 nA.
   Seven flip-flops must see every tick, at about 41 nA each with their clock pins, which with the gates and
   the sleep flip-flop makes a floor near 400 nA.

With the logic's cells simulated as drawn, the stage draws 11.89 uA at tt (stage bench, 10.97 uA analog with
the reference, 0.91 uA logic, next section), so the aim is missed by 0.59 uA. The rest is the OTA's 10.1 uA
and the 0.5 uA reference, which set its speed.

## The logic's cells as drawn

The stage benches simulated the phase logic's kit cells as the kit's plain subcircuits, which have no junction
areas and no wiring, and so left out most of the capacitance that the logic switches at 3.2 MHz. `make logic`
now extracts each kit cell that the gate netlist uses, and the p2 buffer, from the kit's own Magic layout with
junction areas and every coupling capacitance, and adds 1 fF of wire for each cell input on a net, the mean of
the routed phase logic's SPEF (flow bench: 0.2 to 3 fF on a net with one load, 12.8 fF on the net with
eleven). With the logic as it was, the stage then drew 12.19 uA at tt, over its 12 uA, with 1.21 uA in the
logic against 0.58 uA before, and 127.9 nA in power-down against its 100 nA (stage and powerdown benches at tt).

Nearly all of the logic's current is clock. On a running 3.2 MHz clock an extracted dfrtp_1 whose data stays
still draws about 77 nA, a closed dlclkp about 46 nA and an open one about 84 nA (cells alone in ngspice at tt,
scratch). Seven flip-flops and the frame gate saw every edge, and the sleep flip-flop and the run gate's input
saw the clock in power-down too. The logic now gives each flip-flop only the edges where it may change. The run
gate stays closed while sleep and pd are both high, and the sleep flip-flop is on the frame clock, so in
power-down only the run gate's input sees the clock. A phase gate opens for the five edges a frame that move a
phase, and the frame gate is fed from it. The counter's low bit toggles on every edge, and its rise clocks the
three upper bits, in Gray code, at half rate. Logic netlist alone in ngspice at tt, as extracted with its wire
loads, running and asleep (scratch):

| Logic | Running | Asleep |
|---|---|---|
| Two gates, Gray counter on clk_run, sleep on the free clock (before) | 1.200 uA | 121 nA |
| Run gate closed by sleep and pd, sleep on the frame clock, phase gate | 1.024 uA | 50 nA |
| The same with a binary ripple counter | 1.086 uA | 50 nA |
| Low bit on clk_run, upper bits at half rate | 0.950 uA | 50 nA |
| The frame gate fed from the phase gate (kept) | 0.900 uA | 50 nA |
| A second ripple stage for the top two bits | 1.044 uA | 50 nA |

The ripple counters lost more in their decoders, which see every bit of a carry move in turn, than they saved
in clock. Of the 0.900 uA the low bit's flip-flop takes 206 nA, the run gate 135 nA, the phase gate 93 nA and
the upper bits 178 nA. The stage bench now reads 11.89 uA at tt, 10.97 uA analog with the reference and
0.91 uA logic, and the function error at tt moved from 0.33 % to 0.41 % with the cells as drawn. At the
crossing of ff_hot and 1.62 V the output error is 0.53 % with the new logic against 0.44 % with the old, both
with the cells as drawn (stage bench). The wake-up is
one clock shorter, because the edge that finds pd low is itself the frame boundary. The routed clock tree and
the flow's hold buffers are still not simulated (next section).

## The model bench held reset without an edge

The first sign-off run with the half-rate counter gave no nonlinearity or model agreement figure: the model
bench's ramp run in Icarus stopped on its 900 s guard at every corner. The bench held rst_n low from time 0,
which is no event, and the counter's upper bits are clocked by the low bit, which stands still in reset, so the
RTL never cleared them and no p2 came. The kit's cell models, and the logic bench, which pulses rst_n, did not
show it. rst_n now starts high and falls at 1 ns, and rises where it did, and the ramp run takes 16 s at tt.

## The clock tree of the gated logic

With two clock gates the flow's clock-tree step balanced the free clock of the sleep flip-flop against the
gated clocks, and put 23 clkbuf_8, among them a delay chain on the free clock, into a design of 11
flip-flops. At 3.2 MHz the tree needs no balancing, and those buffers would draw more than the logic itself.
The flow runs the tree with clkbuf_1 alone, no insertion delay and no delay buffers.

The counter's half-rate clock starts at low_reg's output. Declared as a clock generated from low_reg's clock
pin, it hung OpenSTA, and both as a clock generated from the clk port and as a clock of its own it crashed
the flow's CTS step (signal 11). The
constraints therefore declare it only once the tree is built, as a clock generated from the clk port at
low_reg's output, which OpenSTA times through the run gate and low_reg. The flow bench reads 12 clkbuf_1, no
routing violation, and 249.0 ns of setup and 0.122 ns of hold slack. The simulated logic is still the Yosys
netlist without a tree and without the flow's hold buffers (11 clkdlybuf4s15_1 and 4 dlygate4sd3_1), so
their current is not counted in the stage's figures yet.
