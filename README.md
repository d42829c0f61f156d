# Urbisk

Urbisk is the readout of one pixel column for a low-power, always-on image sensor in SKY130 at 1.8 V. It resets each photodiode by column-level active reset. During reset the pixel's reset transistor is placed inside a feedback loop through the pixel follower, the column line and a column OTA, which holds the column at a 0.45 V reference. The loop multiplies the reset transistor's gate capacitance by the OTA gain, so the reset noise of a hard reset (about 40 e- rms on 10 fF) falls towards the specification's 12 e- rms at 15 uW per column.

```
 diode[k] --+-- M1 (lvt) -- vdd          column line                   hold           out
            |    | gate                +-----------+   +----------+   +------+   +----------+
            |   rg -- M4 -- gate_bus <-+ OTA out   |   | TG S/H   +-->| 1 pF +-->| pfet     +--> 1 pF load
            +-- M2 (lvt) -- M3 --------+ in-   in+ |<--+          |   | MIM  |   | follower |
                 follower   sel[k]     +-----+-----+   +----------+   +------+   +----------+
                                 column -----+ vref 0.45 V
                                 sink -------+   bias bank <-- iref
```

## State of the design

Every analog block exists as a first-cut schematic, and the column netlist joins them. The sequencer runs in ngspice through `d_cosim` and Icarus, in its own timing bench and in the column bench. In the column bench ngspice's Icarus shim reports time-reversal errors after rejected time steps, so the sign-off counts that run as void.

| Block | Form | State |
|---|---|---|
| `urbisk_pixel` | xschem schematic | first cut |
| `urbisk_ota` | xschem schematic | first cut, folded cascode with a boost pair, limited pull-up, output switch and gate-step capacitor |
| `urbisk_sink` | xschem schematic | first cut |
| `urbisk_bias` | xschem schematic | first cut |
| `urbisk_sample_hold` | xschem schematic | first cut |
| `urbisk_buffer` | xschem schematic | first cut |
| `urbisk_column` | SPICE netlist | 16 pixels, wire estimates and the column blocks |
| `urbisk_sequencer` | SystemVerilog | first cut, timing bench passes in both modes |
| `urbisk.noise` | Python | built, with its tests |

## Results

The figures below come from `signoff sim signoff/urbisk.toml BENCH --corner CORNER` on the schematic, one bench at one corner, except the worst noise figure, which comes from the whole sign-off run of `.ci/run`. Rows without a bench are not measured. Every unmet or unmeasured row stands in `signoff/pending` with its reason.

| Row | Limit | Figure | Corner | Bench | Source |
|---|---|---|---|---|---|
| function_typical | 16 levels | 16 levels in a run voided by cosimulation errors | tt_1v80_27c | column | schematic |
| linearity | 3 mV | 2.55 mV in the same voided run | tt_1v80_27c | column | schematic |
| swing | 300 mV | 377 mV in the same voided run | tt_1v80_27c | column | schematic |
| reset_settle | 2 mV | 1.46 mV | tt_1v80_27c | settle | schematic |
| reset_settle | 2 mV | 19.3 mV, missed | ss_1v70_m20c | settle | schematic |
| reset_settle | 2 mV | 2.48 mV, missed | ff_1v90_70c | settle | schematic |
| reset_start | 600 mV | 627 mV, 624 mV, 633 mV | tt, ss, ff | settle | schematic |
| reset_noise | 12 e- | 23.4 e- at tt, 32.1 e- at ss (worst), missed | all three | noise, whole sign-off run | schematic, estimate from .noise |
| column_power | 15 uW | 11.0 uW | tt_1v80_27c | power | schematic |
| standby_current | 100 nA | 71.8 nA | ff_1v90_70c | standby | schematic |
| loop_phase_margin | 50 deg | not measured | | loop (not built) | |
| reset_spread | 1 mV | not measured | | spread (not built) | |

## Commands

| Command | What it does |
|---|---|
| `make signoff` | netlists the schematics and runs `signoff run signoff/urbisk.toml` |
| `make check` | runs the Python tests, then the sign-off |

The test command of the project is `make check`, which `.ci/run` calls after installing what it needs.

`signoff` is a tool that the project needs. It judges the benches over the specification's corners and prints a verdict on its last line. Only SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failure is on the list of open items in `signoff/pending`.
