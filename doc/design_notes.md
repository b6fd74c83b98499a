# Design notes

Each design failure met while building balnest, with its cause and its fix.
The runs named are the benches of `signoff/balnest.toml`, run one corner at a
time with `make sim BENCH=name CORNER=corner` unless a note says otherwise.

## Supply current over budget in the first cut

Seen: the first whole buffer drew 9.2 µA in economy and 78 µA in fast at the
typical corner (`supply`), against limits of 9 µA and 66 µA.

Cause: every bias current scales with the reference current, which the
source resistor sets, and at the plan's 215 kΩ the reference was too high for
the mirror ratios used.

Fix: the source resistor went to about 300 kΩ (rhigh, 0.5 µm by 24 µm with
three bends). `supply` at tt now reads 6.29 µA and 53.7 µA. With the resistor
10% lower and 10% higher (rhigh lengths 21.55 µm and 26.45 µm, one `supply`
run each at tt) it reads 6.96 µA and 59.4 µA, and 5.73 µA and 49.0 µA.

## A diode-chain start-up stayed off at the slow corner

Seen: a start-up whose detect node hung from a chain of PMOS diodes left the
reference at zero current at 1.08 V and −20 C (`startup`, slow).

Cause: each diode drops a threshold, and at the slow corner the chain's drops
left the detect node below the start device's threshold.

Fix: the pull-up became a chain of long PMOS with grounded gates.

## A start-up bench that could not fail

Seen: with the start-up device removed, the held-supply case still reached its
full current when read 20 µs after the start.

Cause: the core leaves the zero-current state on leakage alone. With the
start-up device removed, 1 µs into the held case it carried 0.04 µA at tt,
about 3 pA at slow and 0.37 µA at fast (`startup` with
`tests/faults/no_startup.patch` applied).

Fix: the held case is read 1 µs after the start. The planted fault then
failed the `startup` row at tt and at slow. At the fast corner this reading
could not tell them apart (see the note on the no-startup fault at the fast
corner below).

## The start-up drew too much current once the core ran

Seen: two grounded-gate PMOS of 10 µm in series drew 288 nA at tt and 355 nA
at fast once the core ran (`startup`, `startup_idle_na`), against the plan's
50 nA.

Cause: a grounded-gate pull-up carries its full saturation current whenever the
sense device holds the detect node low, and 20 µm of length is far too short
for 50 nA.

Tried: PMOS diodes in front of a shorter grounded-gate chain cut the current
(two diodes and two 10 µm devices: 3.5 nA at tt, 34 nA at fast), but with the
core held at zero current the diodes left the detect node where picoampere
leakage balanced them: 0.48 V at the slow corner, and 0.25 V with the source
resistor 10% longer, where the held start then read 0.05 µA after 1 µs.

Fix: twenty grounded-gate PMOS of 0.15 µm by 10 µm in series. The `startup`
bench reads 29 nA at tt, 21 nA at slow and 38 nA at fast, and with the core
held at zero current the detect node sits at 1.18 V, 1.08 V and 1.14 V. The
sense device went from a full unit (4 µm) to a quarter unit (1 µm), because at
85 C the full unit's leakage held a stuck detect node at 0.64 V.

## The held start took over 1 µs at the slow corner

Seen: once the held case started from the start-up's own zero-current state
rather than from a detect node at VDD, the slow corner read 0.092 µA after
1 µs, with the two-diode pull-up chain and a 4 µm sense device.

Cause: the sense device matched a core unit, so it turned the start device off
while the core carried a few percent of its final current, and the core's own
loop gain had to do the rest at nanoampere currents.

Fix: the quarter-unit sense device (see above) lets the start device carry the
core further, and the grounded-gate chain holds the detect node near VDD; the
slow corner reads 0.146 µA after 1 µs.

## The power-up run stopped with the twenty-device chain

Seen: with the twenty-device pull-up chain, `function` at tt stopped 2.8 µs
into the supply ramp with "timestep too small" at the reference's PMOS gate
node; the 1 ms ramp benches ran.

Cause, as far as the runs show: the chain's inner nodes carried only their
devices' own capacitance (one 1 fF estimate sat on the middle node), and
adding capacitance to them alone made the run go through.

Fix: a 0.5 fF wire and junction load estimate on each inner node of the chain,
which a drawn chain of this length has in any case. `function` at tt then
ran and read 2.9 mV.

## A failed measure kept its old value

Seen: while writing the benches, a `meas` that found nothing left the vector
of an earlier run in place, so the bench printed a plausible figure.

Cause: ngspice keeps a vector's old value when a measure fails.

Fix: every bench sets each measured vector to −1 before its `meas`, so a
failed measure prints a value that fails its row.

## The economy divider-pole ratio had too little margin for layout

Seen: with the output at 0.8 V and 0.1 nF, `divider_pole_economy` read 5.52
at tt and 5.31 with ff transistors against wcs resistors at 1.32 V (`loop`
with `vin` at 0.4 V at the tt corner and at the ff_wcs crossing), against a
limit of 5 that the extracted core must still meet.

Cause: the FB node carried about 190 fF at tt, of which the seven input units
on FB gave 87 fF of gate capacitance and the divider about 50 fF. The ratio
times the gain is bounded by 4·C_L/(β·C_FB), so only a smaller C_FB buys the
ratio without losing gain.

Fix: the input units went from 5 µm by 0.8 µm to 4 µm by 0.6 µm (2.4 µm²).
The gate capacitance on FB fell to 49 fF, and the economy ratio at OUT = 0.8 V
reads 7.09 at tt and 8.07 at ff_wcs. A 3 µm by 0.8 µm unit gave 8.10 at tt but
left the tails with 23.5 mV of Vsd − Vdsat at IN = 0.4 V at the fast_low
crossing, and the W/L of 6.7 gives 60 mV there. The offset sigma moved from
0.94 mV and 1.91 mV to 1.01 mV and 1.96 mV (`offset`, 50 samples at tt, with
3 µm by 0.8 µm units), because the NMOS mirrors dominate it.

## The output stage sat at the edge of saturation at 1.08 V and 85 C

Seen: at ff, 85 C and 1.08 V in the fast range, Vds − Vdsat of the right M9
was 25 mV at OUT = 0.2 V and that of M10 33 mV at OUT = 0.8 V (`accuracy` and
the core's own bench at the fast_low crossing), and the open-loop gain read
38.7 dB and 39.8 dB at those ends.

Cause: the M9 and M10 units (W/L 1.8 and 2) ran near moderate inversion at
3.8 µA, so their Vdsat was about 175 mV.

Fix: M8, M9 and M10 units of 8 µm by 3 µm (W/L 2.7). At the fast_low crossing
the margins read 33.6 mV (M9), 49.5 mV (M10) and 60.4 mV (tails). The last
mirror pole stays at 13 MHz against a crossover of 1.1 MHz.

Still missed with these single units: the fast-range gain at OUT = 0.2 V with
VDD at 1.08 V at the fast corner read 39.0 dB against the project's own bar
of 40 dB (`gain_fast_ends`). The first cut and three attempts, each a `loop`
run at the fast corner with VDD at 1.08 V and the core's own bench for the
margin and the pole, with the design's input units at the time, are below.
The stacked M8 and M9 units of the note "The stacked output units" later met
the row, so the script and records of these attempts were removed.

| Attempt | M8/M9 unit | M10 unit | Gain at OUT = 0.2 V | Gain at OUT = 0.8 V | M9 margin | Last mirror pole |
|---|---|---|---|---|---|---|
| first cut | 4 µm by 2.2 µm | 4 µm by 2 µm | 38.7 dB | 39.8 dB | 25 mV | 28.7 MHz |
| wider | 8 µm by 2.2 µm | 8 µm by 2 µm | 38.0 dB | 40.3 dB | 45 mV | 21.6 MHz |
| longer | 8 µm by 4 µm | 8 µm by 3 µm | 39.6 dB | 41.5 dB | 27 mV | 8.4 MHz |
| design | 8 µm by 3 µm | 8 µm by 3 µm | 39.0 dB | 40.7 dB | 36 mV | 13.2 MHz |

The analysis behind them: at OUT = 0.2 V the four right M9 units give
104 kΩ, against 2.6 MΩ for M10 and 300 kΩ for the fast divider, so M9 sets
the gain. One NMOS unit at 4.7 µA and 85 C has a drain conductance of 1.9 µS
at L = 1.5 µm and still 1.1 µS at L = 8 µm (W/L 2.7 held), so length buys
little, while a smaller W/L lowers the conductance (0.75 µS at W/L 0.33) only
by raising Vdsat past the 0.2 V that OUT leaves. Wider units gain headroom
and lose output resistance. The longer unit reaches 39.6 dB but puts the last
mirror pole at 7.6 times the crossover, under the 8 times that the plan
keeps. The accuracy row, which the gain at the ends serves, reads 7.5 mV at
the fast_low crossing against 20 mV.

## The first drawn core failed LU.a

Seen: the first `signoff run signoff/ncm_amplifier.toml` found P+ areas in the
tail and input rows more than 20 µm from a well tie (the kit deck's LU.a), with
the NWell ties only in the ring around the PMOS array.

Cause: the tail and input rows are about 40 µm wide, so their middles lay too
far from the ring.

Fix: two NWell tie strips cross the channels between the tail and input rows.
DRC then passed.

## The benches could not probe the extracted core

Seen: with the layout key on `ncm_amplifier`, `yield` failed in every sample
("no such device n.xamplifier_economy.xtail_l1.nsg13_lv_pmos") and `loop` gave
no figures.

Cause: the extraction numbers its devices (X0 to X73) in an order that changes
with the layout, so the instance names that the benches probe are gone.

Fix: `make layout` renames each extracted device after its schematic twin
(`scripts/name_devices.py`, matched by model, size and nets), and
`signoff/balnest.toml` simulates that netlist as the core's own extraction,
which signoff compares with the schematic and with Magic's capacitance. With
it, `offset` at tt over 50 samples reads 1.87 mV (fast) and 1.10 mV (economy)
extracted against 1.96 mV and 0.99 mV on the schematic, so each unit still
draws its own mismatch.

## The start device never let go at the slow corner with 1.32 V

Seen: at ss, −20 C and 1.32 V the detect node rested at 0.55 V with the core
running, the start device fed 19 nA into VBN and the reference read 0.1545 µA
(`startup` at a scratch corner).

Cause: the 1 µm sense device sank no more than the pull-up chain, which is
strongest against the unit current when it is cold and at the high supply.

Fix: a sense device of 3 µm by 2 µm. At 1.5 µm detect still rested at 0.35 V
there, and at 4 µm the 85 C leakage pulled a stuck detect to 0.15 V at ff and
1.08 V. The start device went to 2 µm long, so it leaks under 0.2 nA at 85 C.
`startup_release` reads under 20 mV on detect at every corner at both supply
ends. A latch that cut the pull-up chain was tried first and dropped, because
leakage held it in a false running state at the slow corner.

## A held start from uic began with the core already running

Seen: with `uic` the core without its start device carried 0.17 µA 0.1 ns
into the held case at the fast corner.

Cause: `uic` skips the operating point, and the first step moves charge
between nodes that have no initial value.

Fix: the held case starts from an operating point with its nodes forced
(`.ic` without `uic`).

## The no-startup fault could not fail at the fast corner

Seen: without its start device the held core passed 0.1 µA within 1 µs at
ff and 85 C.

Cause: the PMOS pair mirrors the wide devices' subthreshold leakage into VBN
(94 nA at fast, 5 nA at tt, 0.1 nA at slow). The core then reached 0.1 µA
after 0.26 µs at fast, 5.2 µs at tt and 161 µs at slow.

Fix: the held case is read at 100 ns. The working start-up reads at least
0.35 µA there, and the planted fault reads 0.0035 µA at fast, so it fails
`startup` at every corner.

## The model's settling ran 13% fast at the fast corner

Seen: with its transconductance from equation (13) of the NCM paper and the
simulated unit gm, the model settled the 0.3 V fast-range step into 1 nF in
6.96 µs at the fast corner, against 7.97 µs on the transistors (12.8%, with
6.6% at tt and 4.6% at slow). The `model` bench ran once at each corner.

Cause: equation (13) takes every mirror at its nominal ratio. The simulated
core Gm is 18% below it at the fast corner (1.54 mS against 1.81 mS) and 13%
above it in economy at tt, since the mirror devices do not all sit at one
Vds and one inversion level.

Fix: the model takes the core's own Gm from the core deck for its gain and
settling, and prints the equation's figure beside it (`gm_equation_*_us`).
The error is now 3.2% at tt, 2.6% at slow and 3.4% at fast.

## The economy gain stretch is out of reach without giving up margin

Seen: the stretch row `gain_economy_typical` reads 47.84 dB at tt against
50 dB (`signoff run signoff/balnest.toml` at commit 5864524).

Cause: the economy DC gain is Gm·(r_out ∥ R_div). The model bench at tt gives
Gm = 251 µS, r_out = 1.44 MΩ for the core and R_div = 3.0 MΩ for the economy
divider, hence 47.8 dB. With no divider load the same core would give 51.2 dB.
The divider-pole ratio (`divider_pole_economy`, at least 5, 7.68 at tt)
falls in proportion to R_div, which caps R_div near 4.6 MΩ and the gain near
48.8 dB. Only the core's output resistance, that of the M9 and M10 units, can
reach 50 dB.

Three attempts, each run with the attempt's netlist and the design's other
blocks. The first two were full `signoff run signoff/balnest.toml` passes with
the core drawn and extracted; the third ran `loop` at tt, slow and fast
(`signoff sim`). The figures are each row's worst over the corners.

| Figure | Design | 1: stacked M8/M9, M4–M7 8 µm by 2 µm | 2: stacked M8/M9, M4–M7 4 µm by 4 µm | 3: economy divider 1.5 times |
|---|---|---|---|---|
| gain_economy_typical (dB, tt) | 47.84 | 51.58 | 51.33 | 48.71 |
| divider_pole_economy | 7.68 | 9.29 | 9.26 | 4.58 (fails) |
| gain_fast (dB) | 42.82 | 43.97 | 42.29 | not run |
| gain_fast_ends (dB, project row) | 39.02 | 40.18 | 38.21 | not run |
| offset_fast (sigma, mV) | 1.870 | 2.100 | 1.931 | not run |
| offset_economy (sigma, mV) | 1.109 | 1.139 | 1.348 | not run |
| noise_fast (nV/√Hz) | 110.7 | 112.7 | 111.3 | not run |
| settle_fast (µs) | 19.84 | 20.63 | 20.54 | not run |
| settle_economy (µs) | 141.4 | 172.4 | 171.7 | not run |

1. Every M8 and M9 unit a stack of a 16 µm by 0.5 µm lower and a 16 µm by
   1.5 µm upper device, with the M4 to M7 units at 8 µm by 2 µm to give M7
   headroom under the M8 stack, whose W/L of 8 sets a lower gate voltage. It
   meets the stretch and every locked row, and `gain_fast_ends` too, but the
   five rows below the divider pole in the table lose margin. The economy
   settling loses most. The likely cause is the mirror ratio: the single long
   M9 units, with their low output resistance, passed more than four times the
   M8 current at a high OUT, and the stacked units mirror closer to four; the
   economy supply current at tt falls from 6.41 µA to 5.84 µA with them, and
   the slew current falls with it. `offset_fast` follows the W/L of M4 to M7:
   attempt 2, with them back at W/L 1, reads 1.931 mV. Its patch stays in
   the project's history and was later adopted (see "The stacked output
   units").
2. The same stack with M4 to M7 left at 4 µm by 4 µm, to keep the offset. The
   offsets still rise, and at the fast corner `gain_fast` and `gain_fast_ends`
   fall below the design's, with the M10 headroom at OUT = 0.8 V down from
   49.6 mV to 42.7 mV (`headroom_m10_fast`).
3. The economy divider at 27 units a leg instead of 18 (4.5 MΩ), the design's
   core unchanged: 48.71 dB at tt, as the analysis says, while
   `divider_pole_economy` falls to 4.58 at tt and 4.92 at slow, under its limit
   of 5, and `pm_economy` to 69.0° at tt.

Outcome at the time: the design kept its units, and the stretch stayed in
signoff/pending as unmet with 47.84 dB. The margins that attempt 1 gives up
are a few percent of rows with large margins, so it was adopted later (see
"The stacked output units").

## The tail ratio left its band under mismatch

Seen: over 30 fixed-seed mismatch samples the fast-to-economy tail ratio
spread from 8.85 to 10.65 at the slow corner (sigma 0.46), against the
project's band of 9 to 11, which had been judged at nominal devices only
(`signoff sim signoff/balnest.toml bias_mirrors --corner slow --samples 30`,
with the amplifier as the load).

Cause: the economy range runs on one bias unit, so that unit's mismatch
against the average of the nine fast units sets almost the whole spread.
Doubling the unit's length and width at the same W/L cut the spread by half
but raised the unit current 3.3 times at the slow corner, since the kit's
2 µm devices have a higher threshold than 4 µm ones, and the unit would no
longer track the reference's narrow device.

Fix: the economy unit is three parallel strings of three units in series,
each unit the same self-cascoded pair as the reference's narrow device. The
strings carry about one unit current (5% less at tt) with nine units of
area. Over 30 samples the ratio now spreads from 10.02 to 10.60 at tt, 9.82 to
10.52 at slow and 9.61 to 10.01 at fast, and the project's row
`tail_ratio_mismatch` holds every sample to 9 to 11 at the three corners.
The nominal ratio moved from 9.88 to 10.29 at tt, so one dropped fast unit
(8/9 of the fast current) would read 9.26 and pass the band. The planted
fault of the bias mirrors became a dropped economy string, which reads 14.9
at tt, 14.7 at slow and 13.9 at fast.

## The model's equation assumed a held common source

Seen: generalised to four steps, the model's equation for the core's
transconductance gave 156 unit gm for the variant's ratio set, while
following the small-signal currents through the built core gives 155, and
36 against 34.3 for the three-step.

Cause: equation (13) of the NCM paper holds the input sub-devices' common
source at AC ground. Each half of the project's cores has its own tail, so
its common source follows the inputs by the units on each input.

Fix: `model/balnest_model.py` follows the currents with the common source of
each half free, and keeps the held case for the check against the paper. The
model's Gm still comes from the simulated core, so only the printed
`gm_equation_*_us` moved (balnest at tt: 218.4 µS to 208.0 µS in economy,
1280 µS to 1219 µS in fast, one `model` run at tt before and after).

## A device value that ngspice could not read kept the last level's value

Seen: in the model's core deck, which loops over three output levels, a
device parameter that ngspice could not read kept the value of the previous
level, and one such sub-device hardly moves the weighted mean of their gm.

Cause: a vector that ngspice cannot evaluate keeps its old value, as a failed
`meas` does.

Fix: every device figure of the model decks starts at −1 before it is read,
and `model/block_parameters.py` rejects any sub-device gm that is not
positive.

## The model settles 8 to 10% fast into 10 nF

Seen: the variant's `model` bench reads the model's fast-range settling into
10 nF 9.2% (tt), 9.9% (slow) and 10.2% (fast) shorter than the transistors'
(`signoff run signoff/balnest_heavy.toml` at commit e9f6d52), against 2.2% to
3.0% for balnest into 1 nF in the same session's run of `signoff/balnest.toml`.

Cause: the model's core current is a tanh that reaches its limit within
I/Gm of input, about 28 mV at tt. The four-step core steers over about
100 mV: at the fast corner it gives 69% of its largest current at 50 mV and
87% at 100 mV, against 84% and 98% for the tanh, so the transistors slew
more slowly in the second half of the step.

Fix: the model now reads the core's current from the DC sweep of the
`model_core` deck at the same corner (`model/block_parameters.py`,
`transfer_curve`), with the current at zero input taken off, and holds it at
the sweep's end values beyond ±0.2 V. The settling error then reads 0.43%,
0.23% and 0.07% for balnest_heavy and 0.53%, 0.80% and 1.24% for balnest at
tt, slow and fast (`signoff sim CONFIG model --corner C`, one run each on
the sources of commit 1b5c8ee without its added tie strips).

## The four-step output branches passed too much current

Seen: the first cut of `ncm4_amplifier`, with single 6 µm by 2 µm last-mirror
units, passed 1.29 to 1.69 times Kout times the last-diode current in its
output branches, and the variant drew 63.8 µA in the fast range at tt
(`signoff sim signoff/balnest_heavy.toml supply --corner tt`), against the
59 µA budget.

Cause: each output unit sits at a higher drain voltage than the last diode
(0.6 V to 0.75 V against about 0.35 V), and a single unit of that length
passes up to 1.5 times its diode's current there. The last diode also drew
1.07 unit currents.

Fix: every last-mirror unit, the diode too, is an 8 µm by 1.5 µm upper device
over a 16 µm by 0.2 µm lower one. The branches now pass 1.08 to 1.14 times
their nominal share, and the variant draws 5.78 µA and 55.4 µA at tt.

## The first output stack lost its headroom

Seen: a stack of an 8 µm by 1 µm upper device over a 2 µm by 2 µm lower one
held the branch ratio at 1.04, but left the upper device 48 mV out of
saturation at OUT = 0.2 V in the fast range, ff, 85 C and 1.08 V
(`accuracy` at the fast corner with VDD at 1.08 V).

Cause: the narrow lower device dropped 112 mV at the largest unit current.

Fix: a wide, short lower device (16 µm by 0.2 µm, W/L 80), which drops
25 mV to 57 mV. The sizes came from a sweep of 372 stack sizes against the
branch ratio and the headroom.

## The four-step last diode mismatched too much in the first cut

Seen: with the three-step's 2.4 µm² input units and 16 µm² mirror units, the
last-diode α of equation (21) of the NCM paper came to 0.23 at the yield
corner (slow, −20 C, economy), against the budget of 0.17.

Cause: the variant's unit current is under half the three-step's, so every
unit runs deeper in weak inversion with a higher gm/Id, and the fourth step
adds its own variance terms.

Fix: input units of 6 µm by 0.9 µm (5.4 µm²) and nested mirror units of
6 µm by 6 µm (36 µm²), which the low crossover of a 1 nF load allows. α is
now 0.124 at tt and 0.151 at the yield corner, from the kit's mismatch
coefficients and the simulated gm/Id.

## The mirror poles read 2.8 times too high from the gate capacitance alone

Seen: the loop bench's first estimate of the last-mirror pole, gm of the
diodes over the summed `cgg` of the gates on the node, read 2.8 times higher
than a node-admittance probe of the same node at tt.

Cause: the kit's `cgg` leaves out the overlap and fringe capacitance, which
is most of the gate of the short, wide lower devices of the stacks.

Fix: the estimate adds each gate's `cgsol` and `cgdol`, each drain's junction
and overlap capacitance (less `cdg` for a diode), and the wire load, with the
left outputs' `cgdol` counted twice for its Miller effect into the PMOS
diode. It now lands within −15% and +22% of the probes.

## Operating points took most of the mismatch runs' time

Seen: one sample of the variant's yield bench took about 40 s at the slow
corner, and one accuracy run 35 s.

Cause: at the slow corner every operating point from scratch failed dynamic
and true gmin stepping before source stepping converged, about 10 s each.

Fix: the variant's decks set `option gminsteps=0`, and the yield deck takes
its three output levels from one DC sweep of IN. A yield sample now takes
about 6 s with the same ratios to 1e-5, an offset sample 2.8 s instead of
12.3 s, and the accuracy run 11 s.

## Slips that the four-step core absorbs

Seen: while a planted fault was chosen for `ncm4_amplifier`, one input gate on
the wrong input, one nested mirror unit left out and one input drain in the
wrong half each moved OUT by only 2 mV to 18 mV at tt, and 8 pF on one last
mirror node left 70° of margin. None of them failed a row at every corner.

Cause: the core's Gm is about 155 unit gm, so a slip worth a few units of
current is a small input offset, and the other half's path bypasses one slow
node.

Fix: the planted fault is a slip that every corner shows, the last-mirror
upper devices written 15 µm long instead of 1.5 µm, which brings the last
mirror's pole down to one to three times the crossover at 1 nF and fails
`pm_fast` (49.3°, 53.3° and 46.0° at tt, slow and fast on a patched copy).

## The overshoot bench lost its operating point at a crossing

Seen: at the slow_high crossing (ss, −20 C, 1.32 V, wcs) the `overshoot`
bench of balnest stopped with "operating point is off its target" (`make
crossings` at commit 9e0f457), after gmin stepping and then source stepping
had failed and ngspice had fallen back to a transient operating point.

Cause: the self-biased reference has a second, zero-current state, which a
transient operating point can reach. The bench's own check caught it, so no
wrong figure was printed.

Fix: the bench goes straight to source stepping (`option gminsteps=0`), as
the yield, offset and variant benches do. It then converges at slow_high and
at the three sign-off corners with the same overshoot figures.

## The stacked output units

Seen: `gain_fast_ends` read 39.0 dB at the fast corner with VDD at 1.08 V,
and the economy gain stretch 47.8 dB at tt, with single 8 µm by 3 µm M8 and
M9 units (see the notes on the output stage and the gain stretch above).

Cause: at OUT = 0.2 V the four right M9 units set the output resistance, and
a single unit of this kit gains little output resistance from length.

Fix: every M8 and M9 unit is a stack of a short lower device and a longer
upper one, and the M4 to M7 units are 8 µm by 2 µm, so M7 keeps its headroom
under the stacked M8, whose wider units set a lower gate voltage. The core is
drawn again with the stacks in its M8/M9 row.

The first set taken, a 16 µm by 0.5 µm lower and a 16 µm by 1.5 µm upper
device (the gain stretch's attempt 1), met every sign-off corner with the
core extracted, but `make crossings` at commit 4e5a647 found
`gain_economy_ends` at 39.61 dB at the ff_wcs crossing (ff, 85 C, 1.08 V,
wcs resistors), where the single units had read 40.05 dB. The gain there is
set by the right M9 stack at OUT = 0.2 V, so the stack was sized again with
`loop` at the fast corner and at ff_wcs (VDD 1.08 V, IN 0.1 V),
`accuracy` at the sf_hot crossing for the M9 headroom, and the core's own
bench (benches/ncm_amplifier.sp) at the fast corner for the last mirror pole
over the crossover at 0.1 nF in the fast range, all on the schematic:

| Lower | Upper | gain_fast_ends, fast | gain_economy_ends, ff_wcs | M9 headroom, sf_hot | Last mirror pole over crossover |
|---|---|---|---|---|---|
| 16 µm by 0.5 µm | 16 µm by 1.5 µm | 40.18 dB | 39.61 dB | 35.3 mV | 19.2 |
| 16 µm by 0.5 µm | 16 µm by 2 µm | 40.45 dB | 40.05 dB | 34.8 mV | 12.9 |
| 16 µm by 0.5 µm | 16 µm by 3 µm | 40.82 dB | 40.70 dB | 33.6 mV | 7.4 |
| 14 µm by 0.5 µm | 16 µm by 2 µm | 40.86 dB | 41.06 dB | 30.2 mV | 13.2 |
| 12 µm by 0.5 µm | 12 µm by 2 µm | 40.71 dB | 41.83 dB | 32.0 mV | 13.9 |
| 10 µm by 0.5 µm | 10 µm by 2 µm | 40.80 dB | 42.82 dB | 29.9 mV | 14.8 |

A narrower lower device drops more and degenerates the upper one further,
which raises the output resistance but takes headroom. A longer upper device
does the same with its larger gate capacitance, and at 3 µm the last mirror
pole fell under the eight times the crossover that the plan keeps. The design
takes the 12 µm by 0.5 µm lower and 12 µm by 2 µm upper device. With the core
extracted, one run a corner: `gain_fast_ends` 43.7 dB (tt), 46.6 dB (slow)
and 40.7 dB (fast), `gain_economy_typical` 51.6 dB at tt, `headroom_m9_fast`
31.5 mV at the fast corner with VDD at 1.08 V (`accuracy`), the last mirror
pole at least 14.2 times the crossover at 0.1 nF (the core's own bench at
tt, slow and fast, both ranges), `mirror_yield` 100 of 100 samples at the
slow corner with the smallest diode ratio at 0.44 of a unit current against
the bound of 0.2 (`signoff sim signoff/balnest.toml yield --corner slow
--samples 100`), offset sigma 2.10 mV (fast) and 1.15 mV (economy) over 50
samples at tt, `settle_economy` 183 µs at the slow corner, and the model's
settling error 4.5% at the slow corner.

Cost: the stacked units mirror close to four, where the single units passed
more at a high OUT, so the economy supply at tt fell from 6.12 µA to 5.48 µA
(`supply`) and the slew current with it. The 0.6 V economy step into 10 nF
in the range-switching sequence (`function_long`) then needs more than the
3 ms that the sequence gives it at the slow corner: it reads 27.0 mV after
that step (`signoff sim signoff/balnest.toml function_long --corner slow --at
cload=10n`), against 5.6 mV with the single units. The row behind that bench
is judged at tt, where it holds, and the specification's settling rows are
for 1 nF (183 µs against 600 µs at the slow corner). The slow-corner case is
listed in signoff/pending.

## The lower stack devices of the four-step core floated in LVS

Seen: the first draw of `ncm4_amplifier` failed its match (`signoff extract
signoff/ncm4_amplifier.toml ncm4_amplifier`) with 46 NMOS in the layout
against 20 in the schematic and 63 unmatched layout nets, each holding the
source or drain of one 16 µm wide, 0.2 µm long lower device.

Cause: the kit's generator covers a contact column with Metal2 only as far as
its last via1 fits. For the 16 µm finger that ends 0.13 µm short of the point
where the row drawer started its drain and source stubs, so the stubs of the
lower devices never touched them.

Fix: every stub now starts 0.5 µm inside the diffusion (`layout/ncm_rows.tcl`).
The three-step core draws the same merged shapes and still ends in `SIGNOFF
PASS` at 8489.4 µm².

## The four-step loop bench read wire loads that the extraction removed

Seen: the `loop` bench of balnest_heavy summed each mirror node's capacitance
from the estimated wire-load capacitors `cw_first_l` to `cw_pgate` by name,
which the schematic loses once the drawn core gives the real wiring, so the
bench would stop on a missing device.

Cause: an extracted netlist names its wiring capacitors after no net, so no
deck can read them by name.

Fix: the deck writes each node's gm and device capacitance, and
`scripts/measure.py` adds every capacitor of the simulated netlist
(`$SIGNOFF_NETLIST`) that touches the node's net. A schematic run adds none.

## The mirror poles fell with the extracted wiring

Seen: on the extracted core the nested mirror pole ratio at 1 nF fell from
33.5 to 28.6 in fast and from 66.2 to 50.0 in economy, the last mirror's from
19.5 to 18.9 and 17.0 to 16.3, and the output mirror's from 79.1 to 75.6 and
146.7 to 135.2 (`signoff sim signoff/balnest_heavy.toml loop --corner tt`,
against the schematic figures of commit db59975). The fast phase margin went
from 81.3° to 81.0°.

Cause: each mirror node carries 66 fF to 158 fF of extracted wiring, most of
it the Metal4 trunks that run from the input rows down to the mirror rows and
the Metal3 tracks across the rows, where the estimates held 2 fF to 8 fF.

Fix: none needed for this cut, since every ratio keeps more than twice its
limit. Shorter trunks, with the mirror rows nearer the input rows, would win
part of it back.

## The planted stack-length fault stopped acting on the schematic alone

Seen: `tests/faults/ncm4_last_stack_length.patch` changed only
`circuits/ncm4_amplifier.sp`, while `signoff/balnest_heavy.toml` now simulates
the extracted core, so the long upper devices would no longer reach the
`pm_fast` bench.

Cause: the drawn core takes its sizes from its own unit table, and the
schematic is only compared with it.

Fix: the patch makes the same slip in the layout's unit table as well, and the
fault rebuilds with `make layout`, so LVS still matches and the extraction
carries the 15 µm devices into the bench. On a patched copy built that way,
`pm_fast` read 48.2° at tt and the last mirror's pole ratio 1.4
(`signoff sim signoff/balnest_heavy.toml loop --corner tt --at cload=1n`).
The slow and fast corners were not rerun.

## Two tail-ratio samples stopped on the RANGE edge

Seen: in the `.ci/run` of commit fe32d95, `tail_ratio_mismatch` gave no value
in 2 of its 90 runs (tt sample 23, fast sample 24): ngspice stopped with a
timestep too small at the range node 0.4 µs into the RANGE edge. A 200 ns
step limit mended those two samples and stopped fast sample 3 instead.

Cause: the new stacked units change every sample's draw, and with only the
inverter and switch gates on it, the RANGE node driven through 10 kΩ has too
little capacitance for the solver on some samples as the edge crosses the
inverter threshold.

Fix: the bench loads the RANGE pin with 20 fF, the chip-level wire from the
register that drives it. All 90 runs then give a value with the 1 µs step
(`signoff sim signoff/balnest.toml bias_mirrors --samples 30` at tt, slow and
fast: 10.01 to 10.57, 9.81 to 10.49 and 9.58 to 9.99).

## The four-step output stack lost its headroom when slow and hot

Seen: at ss, 85 C, 1.08 V with the resistors at wcs, the accuracy bench of
balnest_heavy read headroom_out_fast 23.7 mV and headroom_out_economy 26.6 mV
against 30 mV. No crossing of the project reached that corner, so the sign-off
and crossings runs had not seen it.

Cause: the lower device of each last-mirror stack, 16 µm by 0.2 µm in
triode, dropped enough at the hot, slow corner, where its overdrive is
smallest, to push the upper device out of saturation at OUT = 0.2 V.

Fix: the lower devices are 24 µm by 0.2 µm. Widening the upper devices
instead (12 µm) lowered the gate voltage and cut the headroom to 6.5 mV. With
the wider lower devices the same crossing reads 38.8 mV and 42.0 mV, and
`make crossings` now includes it as slow_hot for both buffers. The last
mirror poles stay at 13.7 or more times the crossover and the gain at the
output ends at 44.7 dB or more (`signoff sim signoff/balnest_heavy.toml
loop`, tt, slow and fast, schematic of the other blocks).

## The widened lower rows broke the tie spacing

Seen: after the lower devices grew to 24 µm, the project's LU.b measurement
on the four-step core read 21.3 µm from an N+ point to the nearest substrate
tie, over the 20 µm of the kit's rule, although the kit's DRC deck in
`signoff run signoff/ncm4_amplifier.toml` reported no error.

Cause: each lower unit is one 24 µm finger, so the two lower rows are 24 µm
tall, and with tie strips only above the second and fourth of the last four
rows, the middle of the lower rows and the bottom row were too far from any
strip.

Fix: tie strips above each of the last four rows. LU.b then reads 14.35 µm
and the core grows from 17841 µm² to 18105 µm².

## The amplifier cores leak most of the off current

Seen: with every block switched off, balnest drew 23.9 nA at tt and balnest_heavy
42.2 nA at tt and 1604 nA at the fast corner (`power_down` bench, first run
of the joined blocks), against the 10 nA and 1 µA of the power-down rows. A
bench with each block on its own supply (EN low, IN at 0.4 V, RANGE low) put
2.4 nA in the reference, 2.0 nA in the bias mirrors, 0.02 nA in the divider
and 19.5 nA in the three-step amplifier at tt (653 nA at the fast corner).

Cause: the plan budgeted the amplifier as its tails' leakage multiplied by
the steered mirrors, which is about 1.4 nA here. The tails leak 8 pA a unit.
The current is instead the left M9 stacks' own leakage at a gate-source
voltage of zero, 2.4 nA a unit at tt with their drains at gate10, about
1 V. The M10 diode carries it and the M10 output units copy it into OUT,
where the discharge switch sinks it. In balnest_heavy the left last-mirror
stacks, with their drains at pgate, do the same through the PMOS output
mirror.

Attempts, each a scratch run of the same bench on balnest at tt and fast:

1. The blocks as built: 2.43 nA in each M10 output unit at tt, 81 nA at
   the fast corner.
2. An NMOS from each gate8 node to VSS, on in power-down: no change
   (2.43 nA), which shows that the stacks leak at zero gate voltage and not
   from the mirrors' drive.
3. An NMOS footer under the left M9 stacks, off in power-down: 0.12 nA in
   each M10 output unit at tt and 5.4 nA at the fast corner.

The third attempt finds the fix, but it changes both drawn cores, gives them
an EN port, and puts a drop under one half of the last mirror that must be
matched in the other half. The cores are kept as they are in this change, so
off_supply_typical (both buffers) and balnest_heavy's off_supply stay open in
signoff/pending with their figures.

## The chain switch drops most of the chain's voltage in run

Seen: the start-up chain's series PMOS (gate EN_n, at the detect end) drops
469 mV of 724 mV at tt and 388 mV of 927 mV at the fast corner while the core
runs, against the plan's budget of a twentieth of the chain's drop.

Cause: while the core runs the sense device holds detect a few millivolts
above VSS, so the switch, with its gate at VSS, works in weak inversion and
takes its share of the chain's tiny current like one more chain device.

Fix: none. The budget exists so that the switch does not weaken the pull-up
while the core is stuck, and there it drops 1.7 mV of 470 mV at the fast
corner and 4.1 mV of 554 mV at ff, 85 C, 1.08 V (a 134th). In run the drop
only lowers the chain current, by 0.15 nA at tt. It stays in signoff/pending
as chain_switch_drop_in_run.

## The charged start-up chain draws its gate current in power-down

Seen: with EN low the reference drew 2.41 nA at tt and 18.8 nA at the fast
corner (a bench with the block on its own supply), where the plan counted
the charged chain as drawing nothing.

Cause: the chain's twenty 0.15 µm by 10 µm PMOS hold their gates at VSS with
their channels near VDD, and 30 µm² of thin oxide tunnels 1.9 nA at tt and
7.3 nA at the fast corner. The start device leaks a further 8.4 nA at the
fast corner, since power-down holds vbp at VDD and VBN at VSS across it.

Fix: kept, since it is a quarter of the 10 nA off budget at tt. Tying the
chain gates to EN_n removed it (0.40 nA at tt in a scratch copy), but the
chain then emptied in power-down and the start delay at the slow corner rose
from 28 ns to 2.06 µs.

## Longer NMOS switches leaked more

Seen: a detect clamp of 0.15 µm by 4 µm leaked 3.0 nA into detect at the
fast corner, a 0.5 µm long VBN hold 3.6 nA, and long devices gated by EN_n
drew 0.5 to 0.8 nA of gate current at tt.

Cause: this kit's halo NMOS leaks more at longer channel lengths in the
hundreds-of-nanometres range at 85 C, and a long gate over the channel
tunnels in proportion to its area.

Fix: every NMOS switch of the power-down is 0.13 µm long. The clamp leaks
0.43 nA, a 55th of the sense device's 23.6 nA at the fast corner.

## The startup benches lost their operating point

Seen: with the new devices, start_release at the slow corner failed outright
in 1 of 60 mismatch runs, and 8 of 62 runs and the four-step startup bench
at slow fell back to a transient operating point.

Cause: the operating point solved the forced stuck reference and the held
buffer together, and the held buffer's many near-floating power-down nodes
made gmin and source stepping fail.

Fix: the forced stuck reference has its own supply and EN resistor, and the
held buffer is unpowered until the transient starts. Every run now converges
without source stepping.

## The EN hold as a long always-on chain

Seen: a 500 µm chain of NMOS with their gates at VDD, the plan's first choice
for the EN hold, let an open EN float to 0.55 V at the fast corner.

Cause: the chain's gate current tunnels into its channel, and with the
chain's resistance it lifts the pin.

Fix: the EN and RANGE holds are keepers. A two-device NMOS stack from the pin
to VSS is on while the block's own buffer reads the pin low (EN_n high, and
for RANGE also range_n high), so it holds an open pin low from power-up and
lets a pin driven high draw 0.46 nA of leakage at the fast corner. A pin that
is driven high and then released is not pulled low; it stays where leakage
takes it. The RANGE keeper acts only in power-down, because in run its snap
on the RANGE edge stopped 8 of 90 mismatch samples of the bias-mirror bench
on a timestep too small; there the VBN-gated hold keeps an open RANGE low.

## The discharge bench lost its operating point at the slow corner

Seen: the first discharge bench started from an operating point with OUT set
to 0.8 V, and at the slow corner gmin and source stepping failed, so the
buffers were not running when EN fell and no figure was printed.

Cause: the same fragile operating point of the joined power-down blocks as
in the startup benches.

Fix: both discharge benches power up from zero (`uic`) with OUT held at 0.8 V
by its initial value and EN falling at 200 µs. Both buffers then run at
0.795 V to 0.797 V before the edge at every corner.

## The power-down benches were slow and read an unsettled current

Seen: the first power_down deck took 6 min 44 s at tt, and at the slow corner
the off current still moved 7% between 200 µs and 400 µs after EN fell.

Cause: a 100 ns step limit over 3 ms of six buffers, and nodes at the slow
corner that settle through leakage over about a millisecond.

Fix: a 10 µs step limit in the quiet off phase (13 s at tt), and the current
is read 1.1 ms to 1.9 ms after the edge from two 400 µs windows that must
agree within 5% or 0.1 nA, or no figure is printed.

## A footer in the reference lost the buffer's operating point

Seen: with NMOS footers on EN under the source resistor and under the narrow
branch, as the plan has them, `signoff run signoff/balnest.toml` found no
figures at the slow corner in every bench that starts from an operating
point (loop, settle, accuracy, and 50 of 150 offset samples). ngspice's gmin
and source stepping failed and its transient fallback left the reference at
zero current.

Cause: the footer under the source resistor. A footer under the narrow branch
alone, a 4 µm footer, and a drain switch above the wide units were tried;
only the bench with no switch in the wide branch found the running state in
every case.

Fix: the reference has no footers. The narrow branch needs none, since its
drain is VBN, which power-down holds at VSS, and the wide units leak from vbp
in power-down instead. The off current figures below are with that leakage.

## Mismatch samples stopped on the RANGE edge

Seen: with the power-down devices in, 1 to 3 of the bias-mirror bench's mismatch runs stopped with a timestep too small on the RANGE edge, at the reference's detect node or at the mirrors' RANGE node (one of 90 in the `.ci/run` of 165ffc5, tt sample 15). A larger detect wire estimate and a node shunt did not help.

Cause: the edge of 1 µs through 10 kΩ switches the keepers, the NOR and the fast switch together in some draws, and the simulator could not find a step through it.

Fix: the bench steps RANGE in tenths of the supply over the same microsecond, so each step is a breakpoint. All 90 runs then give figures, 9.55 to 10.60 against 9 to 11 (`signoff sim signoff/balnest.toml bias_mirrors --samples 30` at tt, slow and fast).

## Magic's GDS carries no rhigh implants

Seen: a single 0.5 µm by 25.65 µm rhigh from the kit's Magic generator, written to GDS, failed LVS as no device, and its contact bar failed CntB.h1.

Cause: the GDS that Magic writes for rhigh has pSD and the salicide block but no nSD (7/0) and no EXTBlock (111/0), and signoff's extraction finds rhigh only under all of them. The generator's default contact bar and its Metal2 pads break CntB.h1 and M2.d.

Fix: the layout scripts draw rhigh with `bar 0` and `vias 0`, and `scripts/rhigh_layers.py` copies the pSD of every rhigh body onto nSD and EXTBlock in the GDS, as the kit's KLayout cell draws them. It refuses an implant that also covers active area. The trial resistor then passed LVS and extracted at its drawn length.

## The bent source resistor did not extract

Seen: the reference's source resistor (rhigh, 24 µm a segment, three bends) drawn by the kit's Magic generator in its snake form first stopped the generator with an empty box stack, and once drawn it extracted as one resistor with both ends on one net, 196.68 µm long and of negative width.

Cause: the generator's bent form, which Magic's extraction does not read as one device.

Fix: the resistor is four straight 24 µm units in series in the schematic and the layout, the same 96 µm of body. Its value at tt falls from 318 kΩ to 312 kΩ, and the schematic's reference current rises by 1.9% at tt and slow and 1.8% at fast (0.1991 to 0.2029 µA at tt, read on xp_copy). The startup rows still hold at every corner.

## Narrow devices broke the generator's contact spacing

Seen: the kit's MOS generator, given 0.15 µm and 0.3 µm wide devices (keepers, holds, the chain and the discharge switch), failed M1.b, M2.b and V1.b between the gate contact and the source and drain contacts, and M1.d and M2.d on their small pads (98 M1.b hits in the reference alone).

Cause: the generator places the gate contact 0.22 µm beyond the diffusion whatever the width, so on a narrow device it lands beside the diffusion contacts, and a narrow device's contact pads are under the minimum metal area.

Fix: the reference and the divider give their narrow devices a larger `gate_to_polycont`, and the bias mirrors draw the gate contact of a narrow device 0.75 µm out on a poly stem. The pads are grown on their wiring side, and the chain's links carry Metal2 of full area. DRC is clean on all three blocks.

## The extraction refused the block's own netlist key

Seen: `make layout` stopped on the divider, because `signoff extract` took the `extracted` key of the divider's configuration as given and found the file that the recipe had just removed. A planted LVS fault built with `make layout` also counted as no catch, because the extraction refuses a layout that LVS rejects.

Cause: the divider's own bench probes its switches by name, so its configuration simulates the netlist with the schematic's names, and the extraction step shared that configuration.

Fix: `make layout` extracts through a copy of each block's configuration without that key, and the layout faults build with `make gds`, as the amplifier core's fault does.

## Two benches lost their solution with every block extracted

Seen: in the first `signoff run signoff/balnest.toml` with every block extracted (the `.ci/run` of 39b82e6), offset sample 12 at the slow corner found an operating point with OUT at 11 mV and 86 mV, although the reference ran (VBN 0.25 V), and the power-down bench at the slow corner stopped on a timestep too small at 50 µs, on the EN node of a running buffer.

Cause: source stepping failed on that sample, and ngspice's transient fallback stopped with OUT near VSS. A second search started from that point found OUT at its target, so the point was no solution of the DC equations. The power-down bench took steps of up to 10 µs through the running phase.

Fix: the offset benches of both buffers give the operating point search OUT = 0.5 V as a starting guess (`.nodeset`); sample 12 then reads -2.90 mV (economy) and -1.61 mV (fast) in 4.5 s, where the fallback took 18 s. With that guess, sample 14 stopped the same way in the next `.ci/run` (746026d), so a bench whose first search leaves OUT off target searches once more from there. All 50 samples at the slow corner then give figures, sample 14 from the second search (`signoff sim signoff/balnest.toml offset --corner slow --samples 50`). The power-down bench takes steps of up to 2 µs, and reads 0.867 nA at the slow corner in 48 s.
