# balnest

balnest is the bias buffer of an optical transceiver chip on IHP SG13G2. It copies an on-chip DAC voltage at a gain of two onto a pin that carries 0.1 nF to 10 nF of decoupling. The amplifier is a single-stage three-step nested-current-mirror (NCM) transconductor, so the pin capacitance sets the dominant pole and no compensation capacitor is needed. A constant-gm beta multiplier biases it, and the static pin RANGE scales every bias current, the divider current included, by ten. The circuit uses sg13_lv transistors and the kit's rhigh resistors only, for 1.08 V to 1.32 V and −20 C to 85 C.

```
                 RANGE ─────────────┬──────────────────────────────────────┐
                                    │                                      │
 ┌─────────────────┐  VBN  ┌────────┴─────┐  VBT  ┌───────────────┐       │
 │ beta_multiplier ├──────►│ bias_mirrors ├──────►│ ncm_amplifier ├───────┼──────┬──► OUT
 └─────────────────┘       └──────────────┘       │               │       │      │
                                        IN ──────►│ INP       INN │◄──┐   │    ═══ 0.1 to 10 nF
                                   (10 kΩ source) └───────────────┘   │   │      │
                                                                  FB  │ ┌─┴──────┴─────────┐
                                                                      └─┤ feedback_divider │
                                                                        └──────────────────┘
```

## Results

RESULTS-TABLE

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| VDD | supply | 1.08 V to 1.32 V | the only supply |
| VSS | supply | 0 V | ground and substrate |
| IN | input | 0.1 V to 0.4 V at 1.08 V | DAC voltage, from a 10 kΩ source |
| OUT | output | 0.2 V to 0.8 V at 1.08 V | twice IN, into 0.1 nF to 10 nF |
| RANGE | static input | VSS or VDD | low selects economy and high selects fast |

## Behaviour outside the normal range

| Condition | Behaviour |
|---|---|
| RANGE left open | A pull-down in bias_mirrors holds the pin low, so the buffer runs in economy. |
| RANGE changed while running | The bias and the divider switch together. OUT keeps its value within the settling of the new range, as the `function` and `function_long` benches show. |
| IN beyond 0.1 V to 0.4 V | OUT follows twice IN until the amplifier runs out of headroom, then it limits towards the rail. Accuracy is given only inside the range. |
| Load under 0.1 nF | The divider pole moves closer to the crossover and the phase margin falls. Stability is shown only from 0.1 nF up. |
| Load over 10 nF | The loop stays stable, because the load is the dominant pole, but settling slows in proportion to the load. |

## Using it

You need the machine's own tools: ngspice 45 with OSDI, the IHP SG13G2 kit under `$PDK_ROOT`, and the sign-off command `signoff`, which judges the design. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Set up a fresh machine and run the buffer's main job, the whole buffer at the typical corner printing OUT against twice IN:

```
make setup && export PATH=$PWD/build/venv/bin:$PATH && make demo
```

Run the tests, which are the project's own tests and then `signoff run` on every configuration in `signoff/`:

```
make setup && export PATH=$PWD/build/venv/bin:$PATH && make test
```

While designing, `make sim BENCH=loop CORNER=slow` runs one bench at one corner.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits | one hand-written subcircuit a block, and the top level `balnest` |
| benches | the ngspice testbenches that `signoff/balnest.toml` runs |
| scripts | the measurements that the benches hand their data to, and set-up |
| signoff | the sign-off configuration, the copy of the locked limits and the pending list |
| tests | the project's own tests, with their cases and planted faults |
| doc | the design review and the design notes |
