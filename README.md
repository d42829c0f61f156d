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

The design is being built. The table lists every block and whether it exists.

| Block | Form | State |
|---|---|---|
| `urbisk_pixel` | xschem schematic | first cut, simulated at tt in an exploratory loop trial |
| `urbisk_sample_hold` | xschem schematic | first cut |
| `urbisk_buffer` | xschem schematic | first cut |
| `urbisk_ota`, `urbisk_sink`, `urbisk_bias` | xschem schematic | not built |
| `urbisk_column` | SPICE netlist | not built |
| `urbisk_sequencer` | SystemVerilog | first cut, runs in ngspice through `d_cosim` and Icarus |
| `urbisk.noise` | Python | built, with its tests |

## Results

No row of the specification has a figure yet. Each one stands in `signoff/pending` with its reason. The first loop trial and its failure are described in the design failures note (`doc/failures.rst`).

| Row | Limit | Figure | Run | Source |
|---|---|---|---|---|
| function_typical | 16 levels | not measured | none | none |
| reset_noise | 12 e- | not measured | none | none |
| reset_settle | 2 mV | not measured (an exploratory trial overshot by 37 mV) | exploratory deck at tt | schematic |
| column_power | 15 uW | not measured | none | none |

## Commands

| Command | What it does |
|---|---|
| `make signoff` | netlists the schematics and runs `signoff run signoff/urbisk.toml` |
| `make check` | runs the Python tests, then the sign-off |

The test command of the project is `make check`, which `.ci/run` calls after installing what it needs.

`signoff` is a tool that the project needs. It judges the benches over the specification's corners and prints a verdict on its last line. Only SIGNOFF PASS means signed off. SIGNOFF OPEN means that every failure is on the list of open items in `signoff/pending`.
