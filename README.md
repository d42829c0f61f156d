# Urbisk

Urbisk is the readout of one pixel column for a low-power, always-on image sensor in SKY130 at 1.8 V. It resets each photodiode by column-level active reset. During reset the pixel's reset transistor is placed inside a feedback loop through the pixel follower, the column line and a column OTA, which holds the column at a 0.45 V reference. The loop multiplies the reset transistor's gate capacitance by the OTA gain, so the reset noise of a hard reset (about 40 e- rms on 10 fF) falls towards the specification's 12 e- rms at 15 uW per column.

```
 diode[k] --+-- M1 (lvt) -- vdd          column line                   hold           out
            |    | gate                +-----------+   +----------+   +------+   +----------+
            |   rg -- M4 -- gate_bus <-+ OTA out   |   | TG S/H   +-->| 1 pF +-->| pfet     +--> 1 pF load
            |   rg -- C_s -- rge[k]    |           |   |          |   | MIM  |   | follower |
            +-- M2 (lvt) -- M3 --------+ in-   in+ |<--+          |   |      |   |          |
                 follower   sel[k]     +-----+-----+   +----------+   +------+   +----------+
                                 column -----+ vref 0.45 V
                                 sink -------+   bias bank <-- iref
```

A reset ends at one clock edge. `rge_b[k]` rises and opens M4, so `rg` keeps the level that the loop settled it to, and about 1 ns later `rge[k]` falls and steps `rg` down through the pixel's step capacitor C_s, by 0.62 V at tt_1v80_27c, 0.68 V at ss_1v70_m20c and 0.55 V at ff_1v90_70c (`pixel_step` bench of the drawn pixel's configuration in the sign-off run named under Results). The photodiode then steps down by C_f / C_sum times that step, which is the same for every photocurrent. `rg` floats until the row's next reset, idle rows included, and only standby clamps it.

## State of the design

Every analog block is an xschem schematic with drawn wires and a symbol that fixes its port order, and the column netlist joins them. The pixel, the OTA and the sink are also drawn, one Magic script each in `layout`, and the sign-off simulates them from their extracted layouts in every bench. The sequencer runs in ngspice through `d_cosim` and Icarus, in its own timing bench and in the column, spread and wakeup benches, with no ngspice error. Its outputs reach the column 25 ns after their clock edge.

| Block | Form | State |
|---|---|---|
| `urbisk_pixel` | schematic and layout | 10 um square, C_f drawn as an `rg` plate over the photodiode landing, C_s of two 1 um MIM capacitors in series, DRC, LVS and its own row pass |
| `urbisk_ota` | schematic and layout | folded cascode with a 1:1 top mirror, folding bias from an in-cell diode that tracks the tail, a boost folded into the mirror, a rate capacitor from the column to the mirror, a replica pixel that precharges the gate bus through a mirror of its own within a window of about 1 us, and an output switch, DRC, LVS and its own row pass |
| `urbisk_sink` | schematic and layout | the column's reference diode and three units, common-centroid, DRC, LVS and its own row pass |
| `urbisk_bias` | schematic | `bias_n`, `bias_p` and `bias_cn`, stays alive in idle rows, filtered `bias_p`, pulled to its rails only by `standby` |
| `urbisk_sample_hold` | schematic | transmission gate with dummies and a 1 pF hold capacitor |
| `urbisk_buffer` | schematic | pfet follower into the 1 pF output load |
| `urbisk_column` | SPICE netlist | 16 pixels, one kit delay cell a row on `rge`, the column blocks |
| `urbisk_sequencer` | SystemVerilog | row table in both modes, idle rows and standby, with a `standby` output for the bias bank |
| `urbisk.noise` | Python | integrates the reset-noise estimate, with its tests |
| `urbisk_column_model` | SystemVerilog | real-number model of the column, its parameters taken from block runs of each corner by `urbisk.model` |
| sequencer benches | SystemVerilog | self-checking bench around the model and a reset test, in Icarus |
| sequencer flow | OpenROAD | `flow/run.sh` routes the sequencer in sky130_fd_sc_hd and times it at the slow and fast Liberty corners |

The column's ports are those of the plan with one more input, `standby`, which the sequencer holds high while `run` is low. It alone opens `iref` and pulls the bias lines to their rails, so that the filtered line keeps its level through the idle rows, where `power_down` cuts only the branch currents. The drawn cells are described in `doc/layout.rst`, and the IP as its users see it in the datasheet, `doc/datasheet.rst`.

## Results

Every figure below comes from the sign-off run of `.ci/run` on a clean clone at commit 95148d7 (its `build/signoff/urbisk/spec/values.csv`), with the pixel, OTA and sink extracted from their layouts and the other blocks simulated from their schematics. The sign-off's table labels them "on the schematic" because the other blocks have no layout, and its run folders show the extracted netlists. The spread comes from its 8 fixed-seed samples, and the model rows from the model bench of that run, so they are model figures. That run's verdict on the column is `SIGNOFF OPEN urbisk (not signed off)`, so the column is not signed off. Every unmet row stands in `signoff/pending` with its reason, and the attempts made on each are in `doc/failures.rst`.

| Row | Limit | tt_1v80_27c | ss_1v70_m20c | ff_1v90_70c | Bench |
|---|---|---|---|---|---|
| function_typical | 16 levels | 16 |  |  | column |
| function | 16 levels | 16 | 16 | 16 | column |
| linearity | at most 3 mV | 4.35, missed | 2.46 | 4.90, missed | column |
| swing | at least 300 mV | 353.8 | 352.8 | 352.5 | column |
| linearity_stretch | at most 1 % | 1.39, missed |  |  | column |
| reset_noise | at most 12 e- | 10.0 | 9.27 | 11.1 | noise |
| reset_noise_stretch | at most 8 e- | 10.0, missed |  |  | noise |
| reset_settle | at most 2 mV | 3.94, missed | 3.60, missed | 2.33, missed | settle |
| reset_start | at least 600 mV | 670.6 | 670.7 | 666.7 | settle |
| reset_spread | at most 1 mV in each of 8 samples | 0.36 to 0.79 |  |  | spread |
| loop_phase_margin | at least 50 deg | 75.4 | 76.4 | 75.2 | loop |
| loop_gain (project row) | at least 40 dB | 79.8 | 77.4 | 78.3 | loop |
| column_power | at most 15 uW | 12.6 |  |  | power |
| standby_current | at most 100 nA |  |  | 54.5 | standby |
| wakeup_from_below (project row) | at least 100 mV |  |  | 514.2 | wakeup |
| function_stride (project row) | 16 levels | 16 | 16 | 16 | column_stride |
| linearity_stride (project row) | at most 3 mV | 3.59, missed | 2.37 | 4.67, missed | column_stride |
| level_step (project row) | at least 14 mV | 14.8 | 18.2 | 13.4, missed | column_stride |
| rg_drift (project row) | at most 10 mV | 0.59 | 0.84 | 0.05 | column |
| oxide_stress (project row) | at most 1.95 V | 1.81 | 1.62 | 2.00, missed | settle |
| ota_offset_column (project row) | -10 mV to 10 mV | 0.51 | 0.36 | 0.76 | ota |
| model_agreement | at most 15 % | 4.10 | 4.78 | 1.49 | model |
| model_reset_noise_dark (project row) | at most 12 e- | 10.5 | 9.73 | 11.2 | model |
| model_reset_noise_full (project row) | at most 12 e- | 10.4 | 9.64 | 11.1 | model |
| logic_bench | 0 failures | 0 |  |  | logic |
| logic_reset | 0 unknown outputs | 0 |  |  | logic |
| flow_routed | 0 violations | 0 |  |  | flow |
| flow_setup | at least 0 ns | 3.39 |  |  | flow |
| flow_hold | at least 0 ns | 0.16 |  |  | flow |

The logic and flow rows take no analog corner and stand under tt_1v80_27c. The flow bench times the routed sequencer at the slow and fast Liberty corners with a 5 % derate, and the datasheet, `doc/datasheet.rst`, gives these results with the model's and the plots.

Each drawn cell has a row of its own in its configuration of kind analog, run on the extracted cell at the three corners. The figures below come from the same run at 95148d7, whose last three verdicts are `SIGNOFF PASS` for `urbisk_ota`, `urbisk_pixel` and `urbisk_sink`.

| Cell | Row | Limit | tt_1v80_27c | ss_1v70_m20c | ff_1v90_70c |
|---|---|---|---|---|---|
| `urbisk_pixel` | photodiode_coupling | 1.5 % to 3 % | 2.71 | 2.60 | 2.93 |
| `urbisk_ota` | ota_offset | -10 mV to 10 mV | 0.52 | 0.38 | 0.76 |
| `urbisk_sink` | sink_compliance | at most 5 % | 4.03 | 4.36 | 3.86 |

Reset noise is an estimate from `.noise` of the closed loop, because ngspice has no periodic noise analysis and its devices are silent in transient. The noise and loop benches first run the reset as a transient, read M1's current at the end of reset from the node voltages, and take their operating point there. With the revised OTA the photodiode overshoots and the loop pulls it back through C_f, which leaves M1 off at the end of reset at dark and at full scale, so both points are taken at the dark current and read the same. The noise bench integrates v(diode) - k v(follower) with k = C_gs2 / C_sum from 1 Hz to 10 GHz, where the last decade adds under 2 %, and refers it to electrons by C_sum. The 1 pF hold sample is not part of it.

Runs that the design review asked for, beside the locked rows, from the same sign-off run:

| Run | Figure | Bench |
|---|---|---|
| photodiode overshoot from 0.6 V, 0.3 V and 0.1 V below, dark (budget 5 mV) | 26.5, 29.0 and 30.9 mV at tt, 25.1, 23.0 and 26.5 mV at ss, 25.4, 32.5 and 33.8 mV at ff | settle |
| OTA ceiling, where its own DC gain falls to 46 dB | 1.72 V at tt, 1.62 V at ss, 1.82 V at ff | ota, settle |
| gate-bus peak under the ceiling, dark | 201 mV at tt, -39 mV at ss, 443 mV at ff | settle |
| end-of-reset gate bus under the ceiling, full scale (budget 80 mV) | 1260 mV at tt, 830 mV at ss, 1565 mV at ff | settle |
| `rg` before and after the step, dark | 0.57 V and 0.01 V at tt, 0.75 V and 0.12 V at ss, 0.40 V and -0.09 V at ff | settle |
| photodiode step at the end of reset, dark | 14.8 mV at tt, 16.5 mV at ss, 13.0 mV at ff | settle |
| M1's end-of-reset current, full scale | under 0.01 fA at every corner, M1 off | noise |
| margin with M1 frozen at 0.3 nA, 3 nA, 30 nA, for information | -5, -33 and -22 deg at tt, -2 deg, then no margin under 40 dB at ss, -2, -31 and -23 deg at ff | loop |
| largest noise shares, tt | column sink units 11 % each, the pixel's `x5` 10 %, the bench's reference mirror 10 % for each of its two devices | noise |
| OTA load C_L | 95.4 fF at tt, 97.5 fF at ss, 92.5 fF at ff | model |
| bias lines at row 0 after the idle rows, largest change from row 15 | 0.05 mV at tt, 0.04 mV at ss, 0.03 mV at ff | column |
| column level at the end of reset, row 0 against row 15 | 5.4 mV at tt, 7.5 mV at ss, 1.4 mV at ff (9.8, 9.4 and 6.5 mV in column_stride) | column, column_stride |
| smallest step between neighbouring levels | 14.7 mV at tt, 18.1 mV at ss, 13.2 mV at ff (column_stride in the table above) | column |
| photodiode swing of the full-scale pixel over a frame | 416 mV at tt, 416 mV at ss, 419 mV at ff | column |
| largest voltage across the oxide over the column run | 1.93 V at tt, 1.77 V at ss, 2.16 V at ff | column |
| sequencer edges of row 0 against the row table | no edge off by more than 5 ns at any corner | column |
| CI wall time | 1042 s for `.ci/run` on a clean clone | `.ci/run` |

The crossings outside the locked corners, passives against transistors among them, are recorded in `doc/crossings.rst`, and each design failure with its cause and the attempts made on it in `doc/failures.rst`.

## Commands

| Command | What it does |
|---|---|
| `make signoff` | netlists the schematics, draws the layouts, builds the cosimulated sequencer and runs `signoff run signoff/urbisk.toml` |
| `make signoff-cells` | runs `signoff run` on the configuration of each drawn cell |
| `make check` | runs the Python tests, the sequencer timing bench, the block benches, the sign-off, the drawn cells' configurations and the plots |
| `make sequencer-timing` | runs the sequencer timing bench alone |
| `make hold-buffer`, `make bias-filter` | run the block benches of the sample-and-hold with the buffer, and of the bias filters |
| `make layouts`, `make pictures` | draw the cells into `build/layout`, and write their pictures into `doc` |
| `make crossings` | runs the settle, loop, noise and standby benches at the crossings outside the locked corners |
| `make spread-sensitivity` | moves one pixel device by its mismatch sigma in each of seven pixels of a reset-mode frame, on the schematic at tt |
| `make logic` | runs the sequencer's self-checking bench and reset test in Icarus |
| `make flow`, `make flow-picture` | runs the sequencer through the OpenROAD flow and its timing, and writes the routed block's picture into `doc` |
| `make plots` | draws the datasheet's plots from the last sign-off run into `build/plots` |

The test command of the project is `make check`, which `.ci/run` calls after installing what it needs.

`signoff` is a tool that the project needs. It judges the benches over the specification's corners and prints a verdict on its last line. Only SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failure is on the list of open items in `signoff/pending`.
