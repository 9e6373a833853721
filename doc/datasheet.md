# BROSCA datasheet

BROSCA is a switched-capacitor amplifier with a non-inverting gain of 4 for the receive-power monitor of an
optical-transceiver controller, in SKY130 with 1.8 V devices. It samples vin against vref once a frame at
200 kHz and gives out = vref + 4 (vin - vref), valid at the falling edge of p2, into the 2 pF input of the next
stage. The OTA's offset is cancelled in every frame. Its amplifier is Castello's Gm-enhanced symmetrical OTA,
which reaches about 4.9 MHz into 2 pF at typical on a supply current of 11.9 uA for the whole stage.

![Stage transfer and error](stage_transfer.png)

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdda, vssa | supply | analog supply, 1.62 V to 1.98 V |
| vddd, vssd | supply | phase logic supply, at the level of vdda |
| vin | input | signal, 0.7 V to 0.9 V for the full output range, from a source of up to 10 kOhm |
| vref | input | output common mode, 0.8 V |
| vcm | input | OTA input common mode, 1.165 V |
| iref | input | bias reference current, 0.5 uA into the pin |
| out | output | 0.4 V to 1.2 V, valid at the falling edge of p2 |
| p2 | output | phase-2 strobe, buffered |
| bus | inout | analog test bus, released unless test mode selects out or vbn |
| clk | input | 3.2 MHz clock, 16 ticks a frame |
| rst_n | input | asynchronous reset, active low. Hold it low after power-up until vdda and vddd are within their range. |
| test_en, test_sel0, test_sel1 | input | test mode and bus selection, sampled once a frame at tick 15 |
| pd | input | power-down, active high, sampled once a frame at tick 15 |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.62 V to 1.98 V, both supplies |
| Temperature | -40 C to 85 C |
| Clock | 3.2 MHz, frame 5 us (200 kHz) |
| Load on out | 2 pF |
| Load on bus | 10 pF through 1 kOhm |
| Corners judged | tt 1.8 V 27 C; ss 1.62 V -40 C; ss 1.62 V 85 C; ff 1.98 V 85 C, with the kit's resistors and capacitors moved with the transistors |

## Timing

The frame has 16 ticks of the 3.2 MHz clock. Phase 1 (sampling, the OTA as a follower) is high for ticks 0 to 4,
and p1e, which opens S3 one tick before the input switches, for ticks 0 to 3. Phase 2 (amplifying) is high for
ticks 6 to 14, which is 2.81 us. Ticks 5 and 15 are gaps. After reset the first frame starts one clock after
rst_n rises. A reset is needed after power-up, because without one the flip-flops start in any state: p1 and p2,
or both bus enables, can then be high together until the next frame boundary, and a logic that starts asleep
while pd is high keeps that state until pd falls. A reset released before vdda is within its range fails: the
first strobes after it are wrong. In test mode the logic holds phase 1, so out follows vcm plus the OTA offset,
and the mux puts out (test_sel 01) or vbn (test_sel 10) on the bus. A change of test mode or selection takes
effect at the next frame boundary, and a change from one bus source to the other passes through one frame with
the bus released.

pd, from the controller's logic on vddd, is taken at the end of tick 15 like test_en, so a phase 2 that has
started always ends on its own p2 edge. From the next frame every phase and bus enable is low, a kit clock gate
stops the clock of every flip-flop, the reference diode is shorted to vssa with the bias mirror's three outputs
at their off rails, and out is pulled to vssa. The reference current may keep running, and then flows to vssa.
While the stage is off, pd is taken on every clock edge, and the first edge that finds pd low starts the next
frame. After pd falls, and after reset, the logic holds phase 1 for one whole frame before its first phase 2, so
the bias, the follower and Ccs settle and the first p2 strobe is a correct reading when both supplies were within
their range before rst_n rose. The first p2 then falls 31.5 ticks (9.8 us) after pd. A reset that comes while pd
is high leaves the stage off without a phase pulse. The clock must run while pd rises and falls.

out is valid at the falling edge of p2, where the next stage opens its sampling switch. S5 opens about 0.2 ns
before the port falls, and together with the next stage's own switch it moves out as they open, by about
2 mV at 1.2 V. At 0.4 V and 0.6 V out holds within 0.8 mV (0.1 % of full scale) of its value at the edge for
40 to 100 ns, but at 1.2 V, and at 0.8 V or 1.0 V at some corners, for no more than 0.1 ns (stage bench at
every corner, figure hold_ns: 0.054 ns at tt, 0.034 ns at ff_hot). The next stage must therefore open its switch on the falling edge
of p2 itself, and the function rows judge the value that such a switch holds.

## Figures

Every figure below is from the tree of this datasheet. Typical is tt, 1.8 V, 27 C, and worst is the worst of
the four corners above (and of 30 fixed-seed mismatch samples where a row has them). The source says what
was simulated. "Extraction" is every analog leaf (OTA, bias mirror, switches, the S3 dummy's inverter and the
capacitor array) from its drawing, capacitance only, with the wiring between the leaves as estimated loads,
and the phase logic, where it runs, from its gate netlist, with each kit cell extracted from the kit's own
layout and 1 fF of wire for each cell input on a net. The other sources are the real-number
model with parameters from block runs at the same corner, the routed layout of the logic, and the drawing.
"Sign-off" is `signoff run signoff/brosca.toml` (and `signoff run` of each leaf's configuration for the leaf
rows), which CI repeats on every landing. "Noise runs" are `signoff sim signoff/brosca.toml noise --corner C`
at each corner, because no row uses that bench and the sign-off run leaves it out. The extraction counts
metal 4 over each MIM as coupling to its bottom plate, about 4 % of the MIM, which the design notes describe
("Drawing the leaves").

### Transfer

| Figure | Condition | Limit | Typical | Worst | Source, run |
|---|---|---|---|---|---|
| Closed-loop gain | six levels from -FS to +FS | | 3.9860 (-0.35 %) | | extraction, sign-off (model bench's transistor stage) |
| Closed-loop gain | best line over a full-scale ramp | | 3.9857 (-0.36 %) | 3.9834 (-0.42 %) at ff_hot | model, sign-off (model bench) |
| Output at vin = vref | six levels, best line | | 0.8015 V (+1.5 mV) | | extraction, sign-off (model bench) |
| Output error against vref + 4 (vin - vref) | five levels from the first frame after reset, the value held by the next stage's switch | at most 1 % of 0.8 V | 0.41 % | 0.42 % at ff_hot | extraction, sign-off (stage bench) |
| Nonlinearity after gain and offset correction | full-scale ramp, 101 frames | at most 0.3 % of 0.8 V | 0.0037 % | 0.0079 % at ss_hot | model, sign-off (model bench) |
| Model against transistors, settled output | six levels from -FS to +FS | at most 0.3 % of 0.8 V | 0.0083 % | | model and extraction, sign-off (model bench) |
| Settling of a full-scale step at the end of phase 2 | from vcm to -FS and to +FS | at most 0.1 % | 0.0000018 % | 0.000015 % at ss_cold | extraction, sign-off (step bench) |
| Droop over one phase 2 | leakage on vm | at most 0.1 % | 0.0043 % | 0.0086 % at ss_hot | extraction, sign-off (step bench) |
| Start-up, supply ramp to the first correct output | 5 us ramp, the first strobe after reset | at most 25 us | 15.7 us | 15.7 us | extraction, sign-off (stage bench) |
| Start-up in test mode from 0 V | | at most 25 us | 9.2 us | 10.2 us at ss_cold | extraction, sign-off (powerup bench) |

Most of the gain error and the output's offset at vin = vref come from the two gates of S3. Open in phase 2,
they couple out to vm by 0.66 fF beside Cf, which lowers the gain by 0.24 % and, since out sat at vcm when S3
opened, lifts the output by 0.24 % of vcm - vref (0.9 mV).

### Noise (estimate)

ngspice has no periodic noise analysis, so the input-referred noise is an estimate from two .noise analyses:
the phase-2 loop at out, divided by the gain of 4, and the phase-1 follower read across the capacitors, whose
value when S3 opens is the charge that phase 2 moves onto Cf. The two are taken as uncorrelated and added in
power. The kT/C formula for the charge frozen on vm, kT Ct / Cs^2 at the input, is printed beside them as a
cross-check and is part of the phase-1 figure.

| Figure | tt | ss_cold | ss_hot | ff_hot | Source, run |
|---|---|---|---|---|---|
| Input-referred noise, rms | 223 uV | 165 uV | 245 uV | 275 uV | extraction, noise runs |
| Phase-2 loop part | 152 uV | 115 uV | 171 uV | 185 uV | extraction, noise runs |
| Phase-1 sampled part | 164 uV | 118 uV | 175 uV | 204 uV | extraction, noise runs |
| kT/C formula alone | 73 uV | 61 uV | 75 uV | 85 uV | extraction, noise runs |
| Output noise, rms | 0.89 mV | 0.66 mV | 0.98 mV | 1.10 mV | extraction, noise runs |

At typical the output noise is 0.11 % of the 0.8 V full scale.

### OTA

| Figure | Condition | Limit | Typical | Worst | Source, run |
|---|---|---|---|---|---|
| DC gain | lowest of out = 0.4 V, vref, 1.2 V, vcm; 2 pF | at least 60 dB | 70.5 dB | 66.8 dB at ss_hot | extraction, sign-off (ota_ol bench) |
| Unity-gain frequency | 2 pF | at least 4 MHz (6 MHz stretch) | 4.91 MHz | 4.53 MHz at ss_hot | extraction, sign-off (ota_ol bench) |
| Slew rate, rising and falling | 2 pF, input step with 10 ns edges | | 1.60 and 1.63 V/us | 1.38 V/us falling at ss_cold | extraction, sign-off (model bench's block run) |
| alpha, each side | | 1.2 to 2 | 1.66 | 1.60 to 1.74 | extraction, sign-off (alpha bench) |
| alpha, 30 samples at each corner | | 1.2 to 2 | | 1.59 to 1.78 | extraction, sign-off (alpha bench) |
| vcm headroom | ss, 1.62 V, -40 C | at least 50 mV | | 85 mV | extraction, sign-off (headroom bench) |
| vcm headroom, every row of the OTA | ff, 1.62 V, 85 C (project row) | at least 50 mV | | 60 mV | extraction, sign-off (headroom bench) |
| Phase margin, gain-of-4 loop | | at least 55 degrees | 64.3 degrees | 60.1 degrees at ff_hot | extraction, sign-off (loop bench) |
| Phase margin, gain-of-4 loop, 30 samples | tt | at least 45 degrees | | 63.2 degrees | extraction, sign-off (loop bench) |
| Phase margin, phase-1 follower | 2 pF, vm and Ccs | at least 45 degrees | 63.3 degrees | 56.9 degrees at ff_hot | extraction, sign-off (loop bench) |
| Phase margin, phase-1 follower without the next stage | its switch open, vm and Ccs | at least 45 degrees (project row) | 60.2 degrees | 52.5 degrees at ff_hot | extraction, sign-off (loop bench) |
| Phase margin, test-mode follower | bus 1 kOhm, 10 pF | at least 45 degrees | 76.8 degrees | 72.8 degrees at ff_hot | extraction, sign-off (loop bench) |
| The four margins without the MIM plate coupling | gain-of-4 loop, phase-1 follower with and without the next stage, test-mode follower | 55, 45, 45, 45 degrees (project rows) | 63.9, 62.3, 59.0, 76.6 degrees | 59.6, 55.7, 51.0, 72.5 degrees at ff_hot | extraction with that coupling taken out, sign-off (loop_mim bench) |
| Input offset sigma, untrimmed | 30 samples, read on the bus | at most 3 mV (2 mV stretch) | 2.30 mV | | extraction, sign-off (offset bench) |
| Input offset sigma, untrimmed | 300 samples at tt, drawn OTA, the other leaves as schematics | | 2.36 mV, 95 % interval 2.18 to 2.56 mV | | extraction of the OTA, `make offset-stat` (not repeated with the leaves drawn) |
| Bus reading against the gain-loop offset | 30 samples | at most 0.3 mV | | 0.10 mV | extraction, sign-off (offset bench) |
| Right-half-plane poles of the gain-of-4 loop | 30 samples, poles fitted to the driving-point impedances of out, sa and sb | none | 0 | 0 | extraction, sign-off (pz bench) |
| Stability guard, alpha over alpha at the stability edge | current forced into sa and sb until the gain-of-4 loop counts a right-half-plane pole | at least 1.25 (project row) | 1.40 | 1.34 at ff_hot | extraction, sign-off (edge bench) |
| Closed-loop pole pair of the gain-of-4 loop | 30 samples, out's fit | | -1.11e7 +- 9.88e6j rad/s (damping 0.75), nominal | real part -1.13e7 to -1.08e7 rad/s, damping 0.72 to 0.78 | extraction, sign-off (pz bench logs); nominal from `signoff sim ... pz --corner tt --samples 0` |

### Stability edge and the enhanced transconductance

The gain-of-4 loop turns unstable before alpha reaches 1. As alpha falls, the source-node pole,
(alpha - 1) gm2 / Cp, drops into the loop's band and the closed-loop pair crosses the axis near alpha 1.2. The
edge bench forces DC current into both source nodes, which lowers ID1 and alpha, and bisects for the forcing at
which the pz bench first counts a right-half-plane pole. The enhancement itself shows in the transconductance
with out held at vcm, against B gm1 / (alpha - 1) (Enz, "Gain and Bandwidth Enhancement", section 2.1,
equation 2.8), with gm1 and alpha of each side and B the mirror's working current ratio from the same
operating point.

| Corner | Edge, forced current | alpha at the edge | Guard | Gm at 1 kHz | B | B gm1 / (alpha - 1) | Ratio |
|---|---|---|---|---|---|---|---|
| tt | 0.404 uA | 1.185 | 1.40 | 143.7 uS | 2.775 | 152.6 uS | 0.94 |
| ss_cold | 0.449 uA | 1.147 | 1.52 | 137.3 uS | 2.689 | 142.2 uS | 0.97 |
| ss_hot | 0.394 uA | 1.169 | 1.38 | 143.4 uS | 2.841 | 148.1 uS | 0.97 |
| ff_hot | 0.374 uA | 1.196 | 1.34 | 141.8 uS | 2.825 | 154.5 uS | 0.92 |

Extraction; edge bench and alpha bench of the sign-off run. The guard is alpha without forcing over alpha at
the edge.

The pz bench fits poles to the driving-point impedances of out, sa and sb and counts a pole that two nodes
place. A right-half-plane candidate, and any pair of Q above 10 on either side of the axis, is judged again on
a finer sweep across it. For such a pair the side of the axis is the direction in which the response turns
through the resonance (counterclockwise for a right-half-plane pole) and its real part is half the -3 dB width
of the peak. A pair that the finer sweeps cannot place on one side fails the bench.

### Power-down

| Figure | Condition | Limit | Typical | Worst | Source, run |
|---|---|---|---|---|---|
| Current from vdda and vddd in power-down | clock running, reference current on | at most 100 nA at typical (project row) | 50.3 nA | 201 nA at ff_hot | extraction and logic netlist, sign-off (powerdown bench; the other corners from its logs) |
| Current from vdda and vddd in power-down | clock running, reference current off | at most 100 nA at typical (project row) | 48.9 nA | 198 nA at ff_hot | extraction and logic netlist, sign-off (powerdown bench) |
| Wake-up, pd falling to the first correct output | pd falls between clock edges | at most 25 us (project row) | 9.79 us | 9.79 us | extraction and logic netlist, sign-off (powerdown bench) |
| Wake-up, reset released after pd fell, to the first correct output | | at most 25 us (project row) | 9.98 us | 9.98 us | extraction and logic netlist, sign-off (powerdown_test bench) |
| Samples more than 1 % of full scale wrong | pd rising 0.42 us into a -FS phase 2, and from test mode with a reset while asleep | none (project rows) | 0 | 0 | extraction and logic netlist, sign-off (powerdown and powerdown_test benches) |

Most of the power-down current at typical is the clock: the input of the closed clock gate draws about 46 nA
on a running 3.2 MHz clock. At ff_hot the leakage of the devices and cells adds the rest. The wake-up is set by the logic, which spends one whole frame in phase 1 before the first phase 2.

### Supply, switches and logic

| Figure | Condition | Limit | Typical | Worst | Source, run |
|---|---|---|---|---|---|
| Supply current, both supplies | test mode off, bias and logic included | at most 12 uA at typical | 11.89 uA (10.97 analog with the 0.5 uA reference, 0.91 logic) | 12.91 uA at ff_hot, high RC | extraction, sign-off (stage bench); worst from the stage bench at the crossings (design notes, crossings) |
| S3 on-resistance at vcm | ss, 1.62 V, -40 C | at most 2 kOhm | | 1.50 kOhm | extraction, sign-off (switch bench) |
| One switch from 0.4 V to 1.2 V | | at most 20 kOhm | 2.99 kOhm | 12.4 kOhm at ss_cold | extraction, sign-off (switch bench) |
| Delay of the S3 dummy's inverter | into the dummy's enable, larger edge | at most 250 ps (project row) | 59.2 ps | 88.7 ps at ss_cold | extraction, sign-off of brosca_tg (inv bench) |
| Bias outputs against the schematic | vbn, vbnc and vbpc, 0.5 uA in | at most 3 mV (project row) | | 0.00003 mV | extraction, sign-off of brosca_bias (bias bench) |
| Cs/Cf of the drawn array | | 3.995 to 4.005 (project row) | 4.0000 | 4.0000 | extraction, sign-off of brosca_caparray (caparray bench) |
| Failed checks of the logic testbench | RTL and model in Icarus | none | 0 | | model, sign-off (logic bench) |
| Unknown outputs after reset | | none | 0 | | RTL, sign-off (logic bench) |
| Routing violations | stock OpenROAD flow, sky130hd | none | 0 | | routed layout, sign-off (flow bench) |
| Worst setup and hold slack | slow and fast Liberty, 3.2 MHz, 5 % derate | at least 0 | | 249 ns and 0.12 ns | routed layout, sign-off (flow bench) |

### Area

| Block | Area | Source |
|---|---|---|
| OTA core with Cc | 7427 um2 | drawing (`make layout`), sign-off of brosca_ota |
| Capacitor array: Cs, Cf and 20 dummies in a 5 by 5 grid, with Ccs (4 units of 36 um by 36 um, 10.5 pF) beside it | 11242 um2 | drawing, sign-off of brosca_caparray |
| Bias mirror | 746 um2 | drawing, sign-off of brosca_bias |
| Switches, mux and out's power-down switch, 14 transmission gates | 241 um2 (17.2 um2 a gate) | drawing, sign-off of brosca_tg |
| S3 dummy's inverter | 4.1 um2 | drawing, sign-off of brosca_tg |
| Drawn analog leaves together | 19660 um2 | sum of the drawings |
| Phase logic | 752 um2 of cells in a 3600 um2 floorplan | routed layout, flow bench |
| Whole stage | about 0.023 mm2 before the wiring between the blocks | the sum of the rows above |

## Plots

![OTA gain and phase at typical](ota_response.png)

![Full-scale step of the stage at typical](stage_step.png)

![Drawn OTA](brosca_ota_layout.png)

![Drawn capacitor array, with Ccs on the right](brosca_caparray_layout.png)

![Drawn bias mirror](brosca_bias_layout.png)

![Drawn transmission gate](brosca_tg_layout.png)

![Drawn inverter of the S3 dummy](brosca_inv_layout.png)

The plots are drawn by `make plots` (brosca/plots.py) from the sign-off runs at typical, and the pictures of the
drawn blocks by `make layout-plot`.
