# BROSCA

BROSCA is the receive-power monitor amplifier of an optical-transceiver controller. It is a switched-capacitor
stage with a non-inverting gain of 4, sampled at 200 kHz, that drives the 2 pF input of the next stage with
0.8 V of full scale about its output common mode. The amplifier is Castello's Gm-enhanced symmetrical OTA: a
weak-inversion input pair sits on a cross-coupled pair with its own tail, which multiplies the pair's
transconductance by K = 1/(alpha - 1), so the OTA reaches about 4.9 MHz into 2 pF at typical while the whole
stage draws 11.9 uA. The stage runs from 1.62 V to 1.98 V and from -40 C to 85 C, in SKY130 with 1.8 V devices.

```
 vin --[S1 p1]--+                       +--[S4 p1]-- vref
 vref --[S2 p2]-+--||-- Cs (4 Cu) --+   |
                                    vm--+--||-- Cf (1 Cu) --+--[S5 p2]--+
                                    |                                   |
                                    +---------[S3 p1e]------------------+
                                    |   +------+                        |
                                    +---| -    |                        +--[S6 p1]--||-- Ccs (10.5 pF) - vss
                            vcm --------| + OTA|------------------------+--- out (2 pF next stage)
                                        +------+  vbn vbnc vbpc <- bias mirror <- iref
 clk (3.2 MHz) -> phase logic -> p1, p1e, p2 (also a port), mux enables      bus <-[TG mux]-- out, vbn
 pd -----------> phase logic -> sleep: reference diode shorted, out to vssa [TG], logic clock gated

 drawn leaves:   OTA (brosca_ota), bias mirror (brosca_bias), every switch [..] (brosca_tg),
                 S3 dummy's inverter (brosca_inv), Cs, Cf, dummies and Ccs (brosca_caparray)
 not yet drawn:  the wiring between the leaves (brosca_caps, brosca_mux, brosca_stage)
 phase logic:    kit cells from Yosys, routed by the flow bench; the stage simulates the Yosys netlist
                 with each kit cell extracted from its layout
```

During phase 1 the OTA is a unity follower, so vm holds vcm plus the OTA offset while Cs samples vin; S6 puts
Ccs on out in phase 1 only, which gives the follower its margin without slowing the OTA in phase 2 (S6 and Ccs
are an addition to the plan's capacitor block, design notes "B = 3 and a compensation for phase 1 alone"). During
phase 2 Cs is switched to vref and Cf closes around the OTA, which gives out = vref + 4 (vin - vref) with the
offset cancelled. out is valid at the falling edge of the p2 port. In test mode the logic holds phase 1 and
the mux puts the OTA output (test_sel 01) or vbn (test_sel 10) on the analog test bus. With pd high the stage
is off from the next frame: the reference diode is shorted, out is pulled to vssa, the bus is released and a
kit clock gate stops the logic. After reset, and after pd falls, one whole frame of phase 1 comes before the
first phase 2, so the first p2 strobe is already a correct reading once both supplies are up before the reset
ends.

## Ports of brosca_stage

| Port | Direction | Use |
|---|---|---|
| vdda, vssa | supply | analog supply, 1.62 V to 1.98 V |
| vddd, vssd | supply | phase logic supply, same level |
| vin | in | signal, through up to 10 kOhm |
| vref | in | output common mode, 0.8 V |
| vcm | in | OTA input common mode, 1.165 V |
| iref | in | bias reference, 0.5 uA into the pin |
| out | out | output, 0.4 V to 1.2 V, valid at the falling edge of p2 |
| bus | inout | analog test bus, released unless test mode selects out or vbn |
| clk | in | 3.2 MHz clock |
| rst_n | in | asynchronous reset, active low. Hold it low after power-up until vdda and vddd are within their range. |
| test_en, test_sel0, test_sel1 | in | test mode and bus selection, sampled once a frame |
| pd | in | power-down, active high, sampled once a frame |
| p2 | out | phase-2 strobe, buffered |

## Results

Every analog leaf is drawn, each by a short gdstk script in `layout/`, and checked in its own sign-off
configuration (DRC in KLayout and Magic, LVS in netgen, one row on the block alone):

| Leaf | Script | Area | Row on the block | Configuration |
|---|---|---|---|---|
| OTA core with Cc | `layout/brosca_ota.py` | 7427 um2 | DC gain and UGF, open loop | `signoff/brosca_ota.toml` |
| Bias mirror | `layout/brosca_bias.py` | 746 um2 | bias outputs against the schematic | `signoff/brosca_bias.toml` |
| Transmission gate (14 in the stage) | `layout/brosca_tg.py` | 17.2 um2 | on-resistance, 0.4 V to 1.2 V | `signoff/brosca_tg.toml` |
| S3 dummy's inverter | `layout/brosca_inv.py` | 4.1 um2 | delay into the dummy's enable | `signoff/brosca_tg.toml` |
| Capacitor array, Cs, Cf, 20 dummies and Ccs | `layout/brosca_caparray.py` | 11242 um2 | Cs/Cf | `signoff/brosca_caparray.toml` |

Every bench of the stage simulates these extractions (capacitance only). The wiring between the leaves
(`brosca_caps`, `brosca_mux`, `brosca_stage`) is still a schematic with estimated wire loads, and the stage
simulates the phase logic from its Yosys netlist of kit cells, which is why signoff prints the stage's rows as
met on the schematic. Each of those kit cells, and the p2 buffer, is extracted by Magic from the kit's own
layout, and every net of the logic carries 1 fF of wire for each cell input on it. The real-number model
(`rtl/brosca_stage_model.sv`) takes its parameters from block runs made by its own bench at each corner, the
logic bench runs the phase logic's RTL around it in Icarus, and the flow bench takes the phase logic through the
stock OpenROAD flow. `doc/datasheet.md` gives every figure with its condition and source, with the closed-loop
gain, the noise estimate and the area. The figures below come from `signoff run signoff/brosca.toml`, run on
2026-12-26 on the tree of this commit, and the leaf rows from `signoff run` of each leaf's configuration;
`.ci/run` repeats them all in a fresh clone. Each is the worst over the four locked corners (tt 1.8 V 27 C; ss
1.62 V -40 C; ss 1.62 V 85 C; ff 1.98 V 85 C) and, where a row has samples, 30 mismatch samples. The source
column says what was simulated: "extraction" is every analog leaf extracted, and "extraction and logic netlist"
adds the phase logic's gate netlist.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| OTA DC gain, lowest of out = 0.4 V, vref, 1.2 V, vcm | at least 60 dB | 66.8 dB | ss_hot | extraction |
| OTA unity-gain frequency into 2 pF | at least 4 MHz | 4.53 MHz | ss_hot | extraction |
| Unity-gain frequency at typical (stretch) | at least 6 MHz | 4.91 MHz, missed | tt | extraction |
| alpha, both sides | 1.2 to 2 | 1.60 to 1.74 | ss_cold | extraction |
| alpha in 30 mismatch samples at each corner | 1.2 to 2 | 1.59 to 1.77 | ss_cold | extraction |
| vcm headroom | at least 50 mV | 85 mV | ss_cold | extraction |
| vcm headroom against every OTA row (project row) | at least 50 mV | 60 mV | ff_hot, 1.62 V | extraction |
| Phase margin, gain-of-4 loop | at least 55 degrees | 60.1 degrees | ff_hot | extraction |
| Phase margin, gain-of-4 loop, 30 samples | at least 45 degrees | 63.2 degrees | tt | extraction |
| Phase margin, phase-1 follower | at least 45 degrees | 56.9 degrees | ff_hot | extraction |
| Phase margin, phase-1 follower without the next stage (project row) | at least 45 degrees | 52.5 degrees | ff_hot | extraction |
| Phase margin, test-mode follower | at least 45 degrees | 72.8 degrees | ff_hot | extraction |
| The four margins without the MIM plate coupling (project rows) | 55, 45, 45, 45 degrees | 59.6, 55.7, 51.0, 72.5 degrees | ff_hot | extraction, coupling taken out |
| Right-half-plane poles, 30 samples (poles fitted to AC responses) | none | 0 | tt | extraction |
| Stability guard: alpha over alpha where forcing into the source nodes first makes the loop unstable (project row) | at least 1.25 | 1.34 | ff_hot | extraction |
| Settling of a full-scale step at the end of phase 2 | at most 0.1% | 0.000015% | ss_cold | extraction and logic netlist |
| Droop over one phase 2 (project row) | at most 0.1% | 0.0086% | ss_hot | extraction and logic netlist |
| Output error against vref + 4 (vin - vref), typical, as the next stage holds it | at most 1% | 0.41% | tt | extraction and logic netlist |
| Output error, every corner | at most 1% | 0.42% | ff_hot | extraction and logic netlist |
| Start-up from the supply ramp, the first strobe after reset | at most 25 us | 15.7 us | every corner | extraction and logic netlist |
| Start-up in test mode, from 0 V (project row) | at most 25 us | 10.2 us | ss_cold | extraction and logic netlist |
| Supply current, both supplies | at most 12 uA | 11.89 uA | tt | extraction and logic netlist |
| Power-down current, vdda and vddd, reference on and off (project rows) | at most 100 nA | 50.3 nA, 48.9 nA | tt | extraction and logic netlist |
| Wake-up from pd, and from a reset released after pd fell (project rows) | at most 25 us | 9.79 us, 9.98 us | every corner | extraction and logic netlist |
| Wrong samples around a power-down, entered in phase 2 or from test mode (project rows) | none | 0 | every corner | extraction and logic netlist |
| Offset sigma, 30 samples | at most 3 mV | 2.30 mV | tt | extraction and logic netlist |
| Offset sigma (stretch) | at most 2 mV | 2.30 mV, missed | tt | extraction and logic netlist |
| Bus reading against the gain-loop offset | at most 0.3 mV | 0.10 mV | tt | extraction and logic netlist |
| S3 on-resistance at vcm (project row) | at most 2 kOhm | 1.50 kOhm | ss_cold | extraction |
| One switch, 0.4 V to 1.2 V (project row) | at most 20 kOhm | 12.4 kOhm | ss_cold | extraction |
| Nonlinearity after gain and offset correction, full-scale ramp | at most 0.3% | 0.0079% | ss_hot | model |
| Model against the transistor stage, six levels | at most 0.3% | 0.0083% | tt | model, extraction and logic netlist |
| Failed checks of the logic testbench | none | 0 | tt | RTL and model |
| Unknown outputs after reset | none | 0 | tt | RTL |
| Routing violations of the phase logic | none | 0 | slow and fast | routed logic |
| Worst setup and hold slack, 5% derate | at least 0 | 249 ns, 0.12 ns | slow and fast | routed logic |
| OTA alone: DC gain, UGF (brosca_ota configuration) | 60 dB, 4 MHz | 66.8 dB, 4.53 MHz | ss_hot | extraction |
| Bias outputs against the schematic (brosca_bias configuration) | at most 3 mV | 0.00003 mV | ss_hot | extraction |
| Inverter delay into the dummy's enable (brosca_tg configuration) | at most 250 ps | 88.7 ps | ss_cold | extraction |
| Cs/Cf of the array (brosca_caparray configuration) | 3.995 to 4.005 | 4.0000 | every corner | extraction |

The narrowest margins are the stability guard at ff_hot (1.34 against 1.25), the gain-of-4 loop's phase margin
at ff_hot (5.1 degrees over its row, 4.6 without the MIM plate coupling), the supply current at typical
(0.11 uA under), the margin of the follower without the next stage at ff_hot (7.5 degrees over, 6.0 without
the coupling) and the vcm headroom at ff_hot and 1.62 V (10 mV over). The offset
sigma of the row's 30 samples moved from 2.87 mV to 1.84 mV when the leaves were drawn, and to 2.30 mV when
the bias mirror gained its power-down devices and its longer vbnc stack, which changed the fixed-seed draws.
All three lie within the spread of a 30-sample estimate about the 2.36 mV (95 % interval 2.18 to 2.56 mV) of the 300-sample run on the
extracted OTA (`make offset-stat`), which is the better figure; that run was not repeated with the other
leaves drawn. The design notes give the
reasons for each. Rows not met, figures outside the rows that miss (`make crossings`), and the one fault of
the extraction that signoff simulates stand in `signoff/pending` with their reasons.

## Running it

The project needs the SKY130 kit under `$PDK_ROOT` (`sky130A`), ngspice, Yosys, Icarus Verilog, Magic,
Netgen, KLayout, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME` (default `/opt/orfs/flow`, whose
scripts need the system Python's yaml module), Python 3 with the packages of `requirements.txt` (numpy, scipy
for the pole fit of the pz bench, gdstk, matplotlib for `make plots`, pytest), which `make deps` installs and
every make target that runs Python depends on, and `signoff`, the sign-off command installed on the design
machines. `signoff` judges every row of the specification on the project's benches. Only its last line SIGNOFF
PASS means signed off; SIGNOFF OPEN means that everything that failed stands on the pending list.

On a fresh machine, the stage at typical, with its figures:

    make stage-tt

The tests and the whole sign-off (pytest, then `signoff run` on each configuration in `signoff/`, then the
pending list):

    make check

`make gmid` writes the gm/ID tables that the OTA was sized from (`build/gmid/summary.md`), and `make logic` maps
the phase logic to kit cells and writes it as a SPICE subcircuit with Yosys `write_spice`, which takes each kit
cell's pin order from the cell's own subcircuit (`rtl/brosca_phases_spice.tcl`), with 1 fF of wire for each cell
input and the kit cells as Magic extracts them from the kit's layouts (`rtl/brosca_phases_cells.tcl`). `make
layout` draws every drawn leaf into `build/layout/` from its script in `layout/`, and `make layout-plot` renders
each to `doc/CELL_layout.png`. The decks of the model bench's block runs (`benches/model_*.sp`) are plain ngspice
decks that the bench script runs on the sign-off netlist, the headroom bench runs the ota_ol and loop decks at
each point of its search, and the edge bench runs the pz deck with DC current forced into the OTA's source nodes
and bisects for the forcing at which the loop first turns unstable. The powerdown bench sends the stage into
power-down inside a phase 2, reads its current with the reference on and off and wakes it with pd, and the
powerdown_test bench does the same from test mode and wakes it with a reset. `make offset-budget` splits the
OTA's offset device by device, `make offset-stat` runs the offset bench over 300 mismatch samples and writes the
sigma with its 95 % interval into the design notes (about three CPU hours), and `make crossings` runs each
block's shortest bench at the crossings of process, supply and passives (`build/crossings/table.md`), outside CI.
`make flow` runs the phase logic through the OpenROAD flow as the flow bench does (`build/flow`). The noise
estimate has no row, so `signoff run` leaves its bench out: `signoff sim signoff/brosca.toml noise --corner tt`
runs it. `make plots` draws the datasheet's plots from the last `signoff run`.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block: the drawn leaves brosca_ota, brosca_bias, brosca_tg, brosca_inv and brosca_caparray, and the levels above them, brosca_caps, brosca_mux and brosca_stage |
| rtl/ | phase logic (SystemVerilog), its Yosys scripts (synthesis, and the SPICE subcircuit through write_spice), the Magic script that extracts its kit cells, and the real-number model of the stage |
| layout/ | one gdstk script a drawn leaf, the layers and rectangle helpers they share (sky130.py), and the PNG renderer |
| benches/ | ngspice decks of the sign-off benches and of the model bench's block runs, the Icarus testbenches of the model and the logic, and the crossings configuration |
| flow/ | OpenROAD flow configuration, constraints and the script of the flow bench |
| brosca/ | measurements, bench figure scripts, gm/ID tables, offset budget, crossings runner, the plot script |
| tests/ | pytest tests; tests/cases holds inputs the project made, tests/faults the planted faults |
| signoff/ | sign-off configurations (the stage, and one for each drawn leaf), the locked limits, and the pending list |
| doc/ | datasheet and its plots, design review table, design notes, and a picture of each drawn leaf |
