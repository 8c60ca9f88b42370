# nuthatch-driver

nuthatch-driver is a 2.5 Gb/s NRZ transmitter lane in SKY130 at 1.8 V, for the board-side ports of a network switch. It takes a 20-bit word at 125 MHz and drives a differential pad pair into a 14 dB stripline channel. The lane is clocked at half rate (1.25 GHz). A 20:10 stage in RTL feeds two five-phase 5:1 muxes, each half runs through a three-latch FFE delay line, and twelve source-series-terminated slices each drive the pre, main or post cursor, or shunt. Analog replica loops hold every leg at 600 ohm against an off-chip 1.8 kohm resistor, so that twelve legs in parallel make 50 ohm, and hold the shunt path at 1.2 kohm.

```
word[19:0] 125 MHz -> PRBS7 / word select -> 20:10 (RTL, 250 MHz) -> D[9:0]
D even -> nh_mux5 -> E -> 3 x nh_ffe_latch -+
D odd  -> nh_mux5 -> O -> 3 x nh_ffe_latch -+-> cursor taps to the twelve slices
12 x nh_slice: nh_slice_sel (mode) -> nh_mux2 (slot latches, 2:1 at CK) -> nh_predrv
   -> nh_outstage legs -> nh_pad -> channel -> 100 ohm far end
nh_zcal (RCAL 1.8 kohm, IREF 20 uA) -> VCP, VCN, VCS -> nh_outstage legs and the replicas
```

The datasheet (`doc/datasheet.rst`) gives the pins, operating conditions, register map, bring-up and training sequences, every figure of the specification with its source and sign-off run, and the bathtub of the model's eye at ss. `make datasheet RUN=build/signoff` remakes its tables and the bathtub from one sign-off run.

## Results

The transistor figures below come from the hand-written transistor netlists with junction areas and estimated wire loads, simulated in ngspice, with the output stage taken from its drawn layout's capacitance-only extraction in every bench that holds it. The Source column names what each bench simulated, read from the netlists in its run folder: in the rows marked extracted nh_outstage the output stage is its extraction and every other block is schematic. The model rows come from the statistical model, fed with pulse responses of the transistor lane with the extracted output stage at the same corner, and an error rate from the model is an estimate at 2 mV rms noise and 2 ps rms random jitter plus the simulated duty-cycle error. The logic rows come from Icarus. The table is copied from the values table of one `signoff run signoff/nuthatch.toml` by `make results`, which you run after the sign-off to remake it. Each lane run compares 136 bits of PRBS7 after the channel.

<!-- results table: written by python3 -m nuthatch.results, do not edit -->
| Row | Figure | tt | ss | ff | Source | Specification |
|---|---|---|---|---|---|---|
| prbs_typical | PRBS7 bit errors at the typical corner (transistors) | 0 |  |  | extracted nh_outstage | at most 0 at tt |
| prbs_all | PRBS7 bit errors at every corner (transistors, output stage extracted) | 0 | 0 | 0 | extracted nh_outstage | at most 0 |
| prbs_bits | bits compared in the transistor lane run | 136 | 136 | 136 | extracted nh_outstage | at least 127 |
| lane_rate | bit rate of the transistor lane run, Gb/s | 2.5 | 2.5 | 2.5 | extracted nh_outstage | at least 2.5 Gb/s |
| lane_channel_loss | differential loss at 1.25 GHz of the channel in the lane run, pads excluded, dB | 14 | 14 | 14 | extracted nh_outstage | at least 14 dB |
| pad_capacitance | pad and ESD capacitance per pin at the driver, fF | 246 | 286 | 204 | extracted nh_outstage | at least 200 fF |
| eye_height_slow | far-end differential eye height with trained codes (transistors, extracted), mV |  | 293 |  | extracted nh_outstage | at least 60 mV at ss |
| eye_width_slow | far-end eye width in the same run, UI |  | 0.865 |  | extracted nh_outstage | at least 0.45 UI at ss |
| energy_typical | energy per bit from the 1.8 V rail, clock buffers included, synthesised logic excluded, pJ | 22.3 |  |  | extracted nh_outstage | at most 30 pJ at tt |
| model_agreement | model against transistors on far-end eye height, % | 2.1 | 2.07 |  | extracted nh_outstage | at most 20 % at tt, ss |
| cal_settle | time for all three loops to settle within 1 % from enable (transistors), us | 2.02 | 3.96 | 2.09 | schematic | at most 5 us |
| leg_impedance | each output leg after calibration, both drive states, every mode code (transistors), ohm | 49.4 to 51.3 | 49.9 to 51.9 | 47.6 to 51 | extracted nh_outstage | at least 46 ohm and at most 54 ohm |
| leg_impedance_mismatch | the same with device mismatch, fixed seeds, typical corner, ohm | 48.8 to 52 |  |  | extracted nh_outstage | at least 46 ohm and at most 54 ohm |
| deemphasis_slow | largest post-cursor de-emphasis into 100 ohm (transistors), dB |  | 19.8 |  | extracted nh_outstage | at least 9 dB at ss |
| deemphasis_ratio_slow | de-emphasis against the slice ratio, absolute difference, dB |  | 1.96 |  | extracted nh_outstage | at most 1 dB at ss |
| model_channel_loss | differential loss at 1.25 GHz of the model's main channel, pads excluded, dB | 14 | 14 | 14 | model, extracted nh_outstage pulses | at least 14 dB |
| training_ber | estimated error rate, log10, of the trained codes on the 14 dB channel (model) | -952 | -826 | -1109 | model, extracted nh_outstage pulses | at most -12 |
| training_6db | trained de-emphasis on 14 dB less that on 6 dB (model), dB | 7.36 | 7.36 | 8.52 | model, extracted nh_outstage pulses | at least 1 dB |
| model_eye_17db | model eye height over a 17 dB channel, mV | 178 | 157 | 204 | model, extracted nh_outstage pulses | at least 30 mV |
| logic_failures | failed checks of the self-checking logic bench | 0 |  |  | RTL | at most 0 at tt |
| logic_unreachable | cases with a reference resistor that calibration cannot meet, ended in a flagged failure | 9 |  |  | RTL | at least 1 at tt |
| logic_reset | outputs unknown after reset | 0 |  |  | RTL | at most 0 at tt |
| logic_training | failed checks of the training code against the register RTL | 0 |  |  | RTL | at most 0 at tt |
| flow_setup | worst setup slack of the routed logic at the slow and fast corners, ns | 0.395 |  |  | routed logic | at least 0 ns at tt |
| flow_hold | worst hold slack of the routed logic at the slow and fast corners, ns | 0.145 |  |  | routed logic | at least 0 ns at tt |
| flow_derate | on-chip variation derate applied in the flow's timing, % | 5 |  |  | routed logic | at least 5 % at tt |
| flow_violations | routing and DRC violations of the routed logic | 0 |  |  | routed logic | at most 0 at tt |

The signoff run behind this table was made on commit aea4768 and ended OPEN. Its checks took 35 minutes in all, as its report gives them.
<!-- end of results table -->

The corners are tt (1.8 V, 27 C), ss (1.71 V, 125 C, resistors and capacitors high) and ff (1.89 V, -40 C, low). The lane runs with the split that the training chose on the model at its corner, three main, eight post and one pre slice at tt, ss and ff in that run.

![far-end eye at tt](doc/plots/eye_tt.png)

The rows of the specification that need the extracted output stage (PRBS7 at every corner, the slow-corner eye) are met on it. The de-emphasis rows were met at the slow corner on the schematic since the output stage's data switches were halved and its range units drawn 0.35 um wide, which brought the transition bit from about 0.87 to at least 0.93 of the full swing on the schematic (`make deemph-attempt-combined`, `doc/runs/deemph_attempt_combined.txt`). On the extracted stage the transition bit falls to 0.787 of the full swing at ss in the run behind the table above, so the de-emphasis ratio row is missed there. Three drawn attempts reached 1.90 dB at best on the stage deck, and the row stays pending (`doc/notes/outstage-extracted-transition-bit.rst`). `signoff/pending` lists each unmet row with its figure or reason.

## Set-up and use

Two commands do all set-up on a fresh machine. The first runs the transistor lane at the typical corner and prints its figures, and the second runs the tests:

```
make lane
make test
```

Both install the Python packages of `requirements.txt` first. `make lane` follows the bench's progress while it runs, prints its figures at the end and exits with the sign-off command's status. The lane bench runs its pulse deck, trains the mode codes on the model's eyes of those pulses, and then runs its transient. It took 1077, 933 and 1648 CPU s at tt, ss and ff in the CI run on d4d7d70 (the `lane_cpu` row of `signoff/pending`). The project also needs these tools on the path: ngspice 45, Icarus Verilog, Yosys with read_slang, Magic and Netgen, the sky130A PDK under `$PDK_ROOT`, and `signoff`. The benches that hold the output stage need its extraction, which `make extract` draws, extracts and folds into `build/` in under a minute (`doc/notes/extraction-fold.rst`).

`signoff` is the project's sign-off command, and the project needs it: `make signoff` runs `signoff run signoff/nuthatch.toml` on the whole configuration, and `signoff run signoff/nh_outstage.toml` judges the drawn output stage alone. Only a last line of SIGNOFF PASS is signed off. Every figure that is not met yet, and every part of the specification that is not built yet, stands in `signoff/pending` with its reason, and CI prints that list.

## Repository

| Folder | Contents |
|---|---|
| `spice/` | one hand-written SPICE file a block; `nh_slice`, `nh_zcal` and `nh_lane` are parents that decks include |
| `benches/` | the sign-off decks (`zcal_settle.sp`, `zout.sp`, `deemph.sp`), the lane's calibration deck (`zcal.sp`) and the design review decks (`dr/`) |
| `nuthatch/` | the lane and model bench (`lane.py`, `pulses.py`, `model.py`, with the shared simulation steps in `sim.py`), the logic bench (`logic.py`), channel model, measurements, RTL replay, deck runner, run records and the README table script (`results.py`) |
| `layout/` | the Magic scripts that draw the output stage (`nh_outstage.tcl` and one script a leg cell) |
| `train/` | the link training code in C |
| `flow/` | the script and constraints that take the logic through the stock OpenROAD flow |
| `rtl/` | the lane logic in SystemVerilog (`nh_tx_logic`: register block, bring-up sequencer, PRBS7 generator and 20:10 stage), with Icarus testbenches |
| `signoff/` | the sign-off configurations (`nuthatch.toml` for the lane, `nh_outstage.toml` for the drawn output stage), the locked limits and the pending list |
| `doc/` | design review table, design notes, recorded runs and plots |
| `tests/` | unit tests; `tests/cases/` holds inputs the project writes |

## The lane bench

`python3 -m nuthatch.lane` is a command bench of the sign-off configuration. At each corner it measures the pad capacitance by an ac run of `nh_pad` at mid-rail, builds the 14 dB channel and measures its loss by an ac run of the SPICE view, and settles the calibration with `benches/zcal.sp`, stepping the range codes by one from mid-scale on the window bits within one ngspice run, as the sequencer does. It then runs the RTL in Icarus and the slice pulse deck of the model (below), trains the mode codes on the model's eyes of those pulses over the 14 dB line with the C training code, and runs the whole transistor lane with the trained split. The lane replays the RTL's D[9:0] through kit buffer cells on a separate supply, each D edge at the routed clock-to-output delay of its bit, direction and corner from `tests/cases/d_delays.txt` (`make flow`, then `make d-delays`), and carries PRBS7 through pads, channel and far end. The far-end bits are aligned with those sent and compared, and the eye and the bit period are measured. The energy from the IP's own supply and the near-end common mode (peak to peak and rms) are taken over the UIs in which the pads send the compared bits. It prints the model's agreement with its eye, and its own CPU seconds, with the calibration, the pulse run and the transient apart. The bench fails, and prints no figure, when ngspice fails, a waveform is missing or short, or no edge is found.

The 127-bit noise-free eye of a short transistor run proves no low error rate, and ngspice's devices are silent in a transient. The lane reports the count of bits it compared, and no error rate is claimed from it.

## Impedance and de-emphasis

`benches/zout.sp` starts from a 3 us ramp of the supply and CAL_EN, so it solves no operating point, walks the range codes from mid-scale as the sequencer does and then, in the same transient with the loops still closed, measures the output stage with its pads, driven by twelve pre-drivers, in the drive and shunt states of every mode code, each code on eleven slices with one main. Test currents into the pads are stepped in time after the loops have settled, so that no operating point is solved for each point. Each leg state is measured as the DC chord at 0.75 and 1.3 mA a leg and as the 10 MHz resistance, fitted over one period of a tone, and printed as the impedance a side (leg_impedance, at every corner and both temperature ends, and leg_impedance_mismatch with eight mismatch samples at tt). It also runs the shunt case with the pull-up and pull-down legs pulled apart by test currents that act through the loops, which the shunt loop's centre stack answers (`doc/notes/zcal-shunt-centre.rst`). The bench fails, and prints no leg figure, when a code walk does not end inside every window or the transient passes one of its stops (`doc/notes/zout-run-time.rst`). `benches/deemph.sp` runs the lane without a channel into 100 ohm, with four main and eight post slices and then one main and eleven post in one transient. For each setting it takes each level as the mean over the middle half of its UI, after a run of eight ones and a run of seven or four zeros, and prints the de-emphasis, the slice ratio, the transition bit as a fraction of the full swing and the run level against M/(M+P). deemph.post_db is the larger de-emphasis and deemph.ratio_error_db the larger error. The bench also runs ac analyses of the output stage and pads for the capacitance a pin and the return loss at 1.25 GHz in every drive state (`doc/notes/outstage-deemph-bench.rst`).

## Output stage layout

The output stage is the one drawn block. `make layout` runs `layout/nh_outstage.tcl` in Magic, which draws one pull-up, one pull-down and one shunt leg from the kit's device generators and places each twelve times a row, 40 um a slice, with the pad keepers and the straps that join the rows in a zone on the left. The block is 528 by 145 um (`make layout` on 202dae4). `signoff/nh_outstage.toml` judges it alone: DRC with no error in the kit's KLayout deck and Magic's full rules, LVS against `spice/nh_outstage.spice`, a capacitance-only extraction, and the leg_impedance row from `benches/outstage.sp`, which calibrates through the replica loops and measures the twelve pull-up legs of TXP in the drive state (49.85 to 49.97 ohm at tt, ss and ff on the extraction, in `signoff run signoff/nh_outstage.toml` on 202dae4). The extraction of 202dae4 puts 349 fF of wiring on TXP and 387 fF on TXN (`doc/notes/layout-top.rst`). A planted fault leaves one poly unit out of the pull-up legs' largest range branch, and LVS fails. `make extract` writes Magic's netlist with `signoff extract` and folds the parallel fingers of each transistor into one device with `m` (`nuthatch/fold.py`). Both configurations simulate that folded copy, which holds Magic's devices and wiring and gives the same figures in fewer device evaluations (`doc/notes/extraction-fold.rst`).

![output stage layout](doc/plots/layout.png)

## Model

`python3 -m nuthatch.lane --model` is the model bench. At each corner it settles the calibration as the lane does and runs one transistor deck in which one slice in each cursor (main, post and pre) drives its own random bits through the clock buffers, the FFE latches, its slice, the output stage and the pads, while the other slices hold still. A least-squares fit gives one near-end pulse a cursor and the duty-cycle error. Each cursor gets an even and an odd slot pulse, with its edges moved by half the signed duty-cycle error, because the half-rate clock makes one slot's UIs short and the other's long. The pulses are cascaded with the scikit-rf channel and the far-end load, the statistical eye of each slot is built from the ISI distribution with 2 mV rms noise and 2 ps rms random jitter, and the two eyes' error rates are averaged. It prints the eye height and width at 1e-12 on the 6, 14 and 17 dB lines, and a bound on the log10 error rate at the eye centre, which lumps the small cursors into the noise (`doc/notes/model-*.rst`). For the agreement row the lane bench superposes the same pulses over its own PRBS7 bits, noise-free at its sampling phase, and compares that eye with the transistor eye.

## Training

The link training is C (`train/nh_train.c`, built by `make train`). It reaches the IP only through register reads and writes and asks the far end for an eye report through a separate callback. From reset it writes START and polls STATUS for CAL_DONE, CAL_FAIL or TIMEOUT, then sweeps post 0 to 10 and pre 0 to 3 slices with every other slice main (41 settings), writes each through MODE0, MODE1 and APPLY, and keeps the tallest eye, taking less de-emphasis on a tie. A failed calibration, a time-out, an absurd report or a sweep with every eye closed ends in an error code with every slice off (`doc/notes/training-code.rst`). The model bench then prints the figures of that state: an error rate of one half, and no de-emphasis. The model bench runs the same library through a ctypes shim (`nuthatch/training.py`) on a register model, with eye reports from the statistical eye, and prints the trained splits, model.log10_ber of the 14 dB split (an estimate at 2 mV rms noise and 2 ps rms random jitter plus the simulated duty-cycle error, taken as the eye-centre bound) and model.deemph_drop_db, the de-emphasis chosen at 14 dB less that at 6 dB. In the clean-clone CI run of d4d7d70 it chose 7/5/0 (main, post, pre) on 6 dB, 3/8/1 on 14 dB and 2/8/2 on 17 dB at tt, with eyes of 806, 284 and 182 mV (model, pulses of the extracted stage), the same splits at ss, and 8/4/0 on 6 dB with the same 14 and 17 dB splits at ff. The logic bench also runs the library against the register RTL in a cocotb bench under Icarus, through a blocking register bridge, with eye reports from `tests/cases/training_eyes.txt`, which `make training-table` writes from the model (`doc/notes/training-cocotb.rst`).

![training trace](doc/plots/training_trace.png)

## Logic flow

`make flow` takes the lane logic through the stock OpenROAD flow scripts on sky130hd at the slow and fast corners with a 5 % derate, on two cores in about ten minutes, and `python3 -m nuthatch.flow` is its bench. Each D output is constrained, setup and hold, against the 5:1 mux capture phase that takes it. The routed logic met setup by 0.395 ns at the slow corner and hold by 0.145 ns at the fast one, with no routing violation, in the CI run on b7f1c5a (`doc/notes/flow-logic.rst`). signoff labels these rows configured, because the figures come from the flow's own timing of the routed logic. The flow also times the routed block at the typical Liberty, and writes the routed clock-to-output delays of D[9:0] at tt, ss and ff to `build/flow/d_delays.txt`. `make d-delays` copies them to `tests/cases/d_delays.txt`, which the lane reads (`doc/notes/flow-d-delays.rst`). The kit's slow Liberty is at 1.60 V and 100 C, not at the lane's 1.71 V and 125 C (the `flow_d_delays` row of `signoff/pending`).

## Logic

`rtl/nh_tx_logic.sv` is the top of the logic. Its register block, bring-up sequencer and ports are described in `doc/notes/logic-sequencer.rst`. `python3 -m nuthatch.logic` is the logic bench: it synthesises the logic in Yosys and fails on any latch, runs a self-checking testbench that closes the sequencer's loops around a table of window bits against range code from transistor transients of the calibration (`tests/cases/zcal_windows.txt`, made by `make zcal-table`), with a good RCAL at tt, ss and ff and RCAL at 0.9 kohm, 3.6 kohm and open, and runs a reset test that fails on any unknown output. The bench also checks back-to-back register accesses, PRBS7 started and kept through CTRL writes, mode changes at the word boundary as D[9:0] sees it, a comparator with both window bits high, and START during tracking.

## Channel

The channel is the project's own coupled-stripline model with skin and dielectric loss (`nuthatch/channel.py`, described in `doc/notes/channel-model.rst`). It is 14.0 dB down at 1.25 GHz without pads (the lane_channel_loss row above, from an ac run of its SPICE view), and the same line at other lengths gives 6 and 17 dB. No compliance with a standard is claimed.

![channel loss](doc/plots/channel_loss.png)

## Design review

`doc/design_review.rst` holds the faults found in the plan, their fixes, and the runs that cover them. The runs are make targets (`make dr` runs them all) whose records are in `doc/runs/`, failures included.

Four planted faults, each a patch in `tests/faults/` applied to a copy, check that sign-off catches a designer's slip: a wrapping range code in the sequencer (logic_failures), a shunt loop bias source drawn at a quarter width (cal_settle), a poly unit left out of the layout (LVS of `signoff/nh_outstage.toml`), and a slice's post taps wired to its main taps (training_ber). The last reruns the model bench at three corners and runs only with `signoff run --release` (`doc/notes/faults.rst`). `make release` prints each configuration's release run into `doc/runs/`. The output stage's configuration passed its release run on fe9d17c (`doc/runs/release_nh_outstage.txt`). The lane's release run on 0f37c81 failed on the de-emphasis ratio row alone and caught all three of its planted faults (`doc/runs/release_nuthatch.txt`). A pending row stands at a release only once the locked limits mark it out of reach.
