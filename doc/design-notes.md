# Design notes

Failures met while building the first cut of the stage, with their cause and the fix. Figures come from
`signoff sim signoff/brosca.toml BENCH --corner C` runs on the schematic, or from the scratch sweeps named.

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

The offset bench gives 3.54 mV over 30 samples at tt (signoff run), against the 3 mV row. `make offset-budget`
shows where it comes from: a 1 mV source on each gate of the follower in turn, times the kit's threshold
mismatch over the root of the gate area. Its threshold part is 4.26 mV, and the largest shares are the PMOS
diodes M3a and M3b (2.0 and 1.8 mV), the cross-coupled pair (1.7 mV each side), the input pair (1.0 mV each
side) and each PMOS mirror unit (0.6 to 0.7 mV). The PMOS mirrors are pfet_01v8_lvt, whose threshold mismatch
is 10.9 mV um against 5.9 mV um for pfet_01v8. pfet_01v8 would leave M1 with no VDS at ss_cold. Larger lvt
mirrors, or longer ones at a lower gm/ID, lower the mirror poles or raise vdsat, and the follower margin
(47.9 degrees at ff_hot) and the gain at out = 1.2 V (61.5 dB at ss_hot) leave little room for either. The row
stays open.

## One transmission gate had a 27 kOhm gap near mid-rail

With an nfet_01v8 pass device the gate reached 27 kOhm near 0.8 V at ss_cold (switch bench), against the
20 kOhm budget. An nfet_01v8_lvt of the same size brings the worst point to 12.4 kOhm.

## ngspice .pz does not converge on the phase-2 loop

The pz bench runs .pz on the phase-2 loop in each of the 30 mismatch samples. In 4 samples it returns 20 to 75
poles, all in the left half-plane: the DC-path pole near 0.4 Hz, the dominant pole near 3.9 kHz, and the rest
from 6.5 MHz up. In 25 samples it returns about 418 poles, with 87 to 359 of them in the right half-plane at up
to 5e8 Hz, and in one sample the same pole 16 times. In a scratch copy whose bias block had an ideal resistor
in place of the res_high_po, no pole was in the right half-plane, but the same pair came back about 400
times. The resistor's internal node carries no capacitance. The pole search is not converging, so the bench
refuses a pole that repeats more than four times, and the row stays open with this reason. The loop bench's
phase margin in every sample stands in.
