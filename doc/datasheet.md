# BROSCA datasheet

BROSCA is a switched-capacitor amplifier with a non-inverting gain of 4 for the receive-power monitor of an
optical-transceiver controller, in SKY130 with 1.8 V devices. It samples vin against vref once a frame at
200 kHz and gives out = vref + 4 (vin - vref), valid at the falling edge of p2, into the 2 pF input of the next
stage. The OTA's offset is cancelled in every frame. Its amplifier is Castello's Gm-enhanced symmetrical OTA,
which reaches about 4.9 MHz into 2 pF at typical on a supply current of 11.6 uA for the whole stage.

![Stage transfer and error](stage_transfer.png)

## Pins

| Pin | Direction | Description |
|---|---|---|
| vdda, vssa | supply | analog supply, 1.62 V to 1.98 V |
| vddd, vssd | supply | phase logic supply, at the level of vdda |
| vin | input | signal, 0.7 V to 0.9 V for the full output range, from a source of up to 10 kOhm |
| vref | input | output common mode, 0.8 V |
| vcm | input | OTA input common mode, 1.2 V |
| iref | input | bias reference current, 0.5 uA into the pin |
| out | output | 0.4 V to 1.2 V, valid at the falling edge of p2 |
| p2 | output | phase-2 strobe, buffered |
| bus | inout | analog test bus, released unless test mode selects out or vbn |
| clk | input | 3.2 MHz clock, 16 ticks a frame |
| rst_n | input | asynchronous reset, active low |
| test_en, test_sel0, test_sel1 | input | test mode and bus selection, sampled once a frame at tick 15 |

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

The frame has 16 ticks of the 3.2 MHz clock. Phase 1 (sampling, the OTA as a follower) is high for ticks 0
to 4, and p1e, which opens S3 one tick before the input switches, for ticks 0 to 3. Phase 2 (amplifying) is
high for ticks 6 to 14, which is 2.81 us. Ticks 5 and 15 are gaps. After reset the first frame starts one
clock after rst_n rises. In test mode the logic holds phase 1, so out follows vcm plus the OTA offset, and the
mux puts out (test_sel 01) or vbn (test_sel 10) on the bus. A change of test mode or selection takes effect at
the next frame boundary, and a change from one bus source to the other passes through one frame with the bus
released.

## Figures

Every figure below is from the tree of this datasheet. Typical is tt, 1.8 V, 27 C, and worst is the worst of
the four corners above (and of 30 fixed-seed mismatch samples where a row has them). The source says what
was simulated: the schematic with the drawn OTA's extraction in it (capacitance only), the schematic alone,
the real-number model with parameters from block runs at the same corner, the routed layout of the logic, or
the drawing. "Sign-off" is `signoff run signoff/brosca.toml` (and `signoff run signoff/brosca_ota.toml` for
the OTA alone), which CI repeats on every landing. "Noise runs" are `signoff sim signoff/brosca.toml noise
--corner C` at each corner, because no row uses that bench and the sign-off run leaves it out.

### Transfer

| Figure | Condition | Limit | Typical | Worst | Source, run |
|---|---|---|---|---|---|
| Closed-loop gain | six levels from -FS to +FS | | 3.9953 (-0.12 %) | | extraction, sign-off (model bench's transistor stage) |
| Closed-loop gain | best line over a full-scale ramp | | 3.9951 (-0.12 %) | 3.9944 (-0.14 %) at ff_hot | model, sign-off (model bench) |
| Output at vin = vref | six levels, interpolated | | 0.8008 V (+0.84 mV) | | extraction, sign-off (model bench) |
| Output error against vref + 4 (vin - vref) | five levels, after a warm-up frame | at most 1 % of 0.8 V | 0.16 % | 0.49 % at ff_hot | extraction, sign-off (stage bench) |
| Nonlinearity after gain and offset correction | full-scale ramp, 101 frames | at most 0.3 % of 0.8 V | 0.0030 % | 0.011 % at ss_hot | model, sign-off (model bench) |
| Model against transistors, settled output | six levels from -FS to +FS | at most 0.3 % of 0.8 V | 0.0067 % | | model and extraction, sign-off (model bench) |
| Settling of a full-scale step at the end of phase 2 | from vcm to -FS and to +FS | at most 0.1 % | 0.00027 % | 0.00027 % at tt | extraction, sign-off (step bench) |
| Droop over one phase 2 | leakage on vm | at most 0.1 % | 0.0049 % | 0.0088 % at ss_hot | extraction, sign-off (step bench) |
| Start-up, supply ramp to the first correct output | 5 us ramp | at most 25 us | 10.7 us | 10.7 us | extraction, sign-off (stage bench) |
| Start-up in test mode from 0 V | | at most 25 us | 8.3 us | 8.9 us at ss_cold | extraction, sign-off (powerup bench) |

### Noise (estimate)

ngspice has no periodic noise analysis, so the input-referred noise is an estimate from two .noise analyses:
the phase-2 loop at out, divided by the gain of 4, and the phase-1 follower read across the capacitors, whose
value when S3 opens is the charge that phase 2 moves onto Cf. The two are taken as uncorrelated and added in
power. The kT/C formula for the charge frozen on vm, kT Ct / Cs^2 at the input, is printed beside them as a
cross-check and is part of the phase-1 figure.

| Figure | tt | ss_cold | ss_hot | ff_hot | Source, run |
|---|---|---|---|---|---|
| Input-referred noise, rms | 270 uV | 191 uV | 294 uV | 332 uV | extraction, noise runs |
| Phase-2 loop part | 116 uV | 92 uV | 129 uV | 137 uV | extraction, noise runs |
| Phase-1 sampled part | 243 uV | 167 uV | 264 uV | 302 uV | extraction, noise runs |
| kT/C formula alone | 71 uV | 59 uV | 72 uV | 82 uV | extraction, noise runs |
| Output noise, rms | 1.08 mV | 0.76 mV | 1.18 mV | 1.33 mV | extraction, noise runs |

At typical the output noise is 0.13 % of the 0.8 V full scale.

### OTA

| Figure | Condition | Limit | Typical | Worst | Source, run |
|---|---|---|---|---|---|
| DC gain | lowest of out = 0.4 V, vref, 1.2 V, vcm; 2 pF | at least 60 dB | 70.2 dB | 64.4 dB at ss_hot | extraction, sign-off (ota_ol bench) |
| Unity-gain frequency | 2 pF | at least 4 MHz (6 MHz stretch) | 4.95 MHz | 4.56 MHz at ss_hot | extraction, sign-off (ota_ol bench) |
| Slew rate, rising and falling | 2 pF, large input step | | 1.39 and 1.40 V/us | 1.18 V/us falling at ss_cold | extraction, sign-off (model bench's block run) |
| alpha, each side | | 1.2 to 2 | 1.69 | 1.64 to 1.74 | extraction, sign-off (alpha bench) |
| alpha, 30 samples at each corner | | 1.2 to 2 | | 1.61 to 1.81 | extraction, sign-off (alpha bench) |
| vcm headroom | ss, 1.62 V, -40 C | at least 50 mV | | 61 mV | extraction, sign-off (headroom bench) |
| Phase margin, gain-of-4 loop | | at least 55 degrees | 78.7 degrees | 76.9 degrees at ff_hot | extraction, sign-off (loop bench) |
| Phase margin, gain-of-4 loop, 30 samples | tt | at least 45 degrees | | 78.1 degrees | extraction, sign-off (loop bench) |
| Phase margin, phase-1 follower | 2 pF and vm | at least 45 degrees | 50.6 degrees | 45.2 degrees at ff_hot | extraction, sign-off (loop bench) |
| Phase margin, test-mode follower | bus 1 kOhm, 10 pF | at least 45 degrees | 86.4 degrees | 83.0 degrees at ff_hot | extraction, sign-off (loop bench) |
| Input offset sigma, untrimmed | 30 samples, read on the bus | at most 3 mV (2 mV stretch) | 2.98 mV | | extraction, sign-off (offset bench) |
| Bus reading against the gain-loop offset | 30 samples | at most 0.3 mV | | 0.12 mV | extraction, sign-off (offset bench) |
| Right-half-plane poles by .pz | 30 samples | none | not measured | | ngspice gives no complete pole list (design notes) |

### Supply, switches and logic

| Figure | Condition | Limit | Typical | Worst | Source, run |
|---|---|---|---|---|---|
| Supply current, both supplies | test mode off, bias and logic included | at most 12 uA at typical | 11.58 uA (10.99 analog, 0.59 logic) | 12.55 uA at ff_hot, 1.62 V, high RC | extraction, sign-off (stage bench); worst from `make crossings` |
| S3 on-resistance at vcm | ss, 1.62 V, -40 C | at most 2 kOhm | | 1.38 kOhm | schematic, sign-off (switch bench) |
| One switch from 0.4 V to 1.2 V | | at most 20 kOhm | 2.99 kOhm | 12.4 kOhm at ss_cold | schematic, sign-off (switch bench) |
| Failed checks of the logic testbench | RTL and model in Icarus | none | 0 | | model, sign-off (logic bench) |
| Unknown outputs after reset | | none | 0 | | RTL, sign-off (logic bench) |
| Routing violations | stock OpenROAD flow, sky130hd | none | 0 | | routed layout, sign-off (flow bench) |
| Worst setup and hold slack | slow and fast Liberty, 3.2 MHz, 5 % derate | at least 0 | | 251 ns and 0.24 ns | routed layout, sign-off (flow bench) |

### Area

| Block | Area | Source |
|---|---|---|
| OTA core with Cc | 6904 um2 | drawing (`make layout`) |
| Phase logic | 611 um2 of cells in a 3600 um2 floorplan | routed layout, flow bench |
| Capacitor array, 5 units and 4 dummies | about 1600 um2 | estimate, 13.2 um pitch a unit |
| Switches and mux, 9 transmission gates | about 300 um2 | estimate |
| Bias mirror | about 400 um2 | estimate, three times its gate area |
| Whole stage | about 0.01 mm2 before wiring | estimate |

## Plots

![OTA gain and phase at typical](ota_response.png)

![Full-scale step of the stage at typical](stage_step.png)

![Drawn OTA](brosca_ota_layout.png)

The plots are drawn by `make plots` (brosca/plots.py) from the sign-off runs at typical.
