Design review
=============

The plan was reviewed before any design work by reviewers who had only the
specification and the plan. Each finding below names its failing case, the fix
that went into the design and the test or run that covers it. The bench names
are those of ``signoff/balnest.toml``; ``make sim BENCH=name CORNER=corner``
runs one of them.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - 0.1 nF, either range, every corner. Eight 10 µm² input units on FB give
       0.3 to 0.4 pF, and the divider pole lands 2.7 to 4.5 times above the
       crossover against the required 5.
     - high
     - Ratios 2, 1, 1, 2, 4 with seven input units on FB, input units near
       4 µm², and a C_FB budget of 0.25 pF (economy) and 0.32 pF (fast).
     - ``loop`` at 100p, both ranges, three corners, with the core
       extracted: ``pole_ratio_*`` with ``cfb_gates_*_ff`` beside it, the
       summed gate capacitance of the seven input units on FB from the
       operating point, and ``cfb_node_*_ff``, the whole FB node with the
       core's wiring, from the gate-side current at 1 MHz.
   * - R2
     - Fast range, slow corner, 1.08 V, OUT = 0.8 V. The two fast-leg switch
       resistances do not cancel, and in economy at 85 C an off switch leaks
       into the 0.75 MΩ node.
     - high
     - Built differently from the plan: the fast divider is switched at its
       ground end by one NMOS whose gate sees the full supply (70 Ω at the
       slow corner and 1.08 V), and its tap joins FB through a link NMOS that
       carries no DC current, so its resistance adds only to R_th and no two
       switch resistances need to cancel. In economy the link's source sits
       at FB with its gate at VSS. There is no midpoint pull-up.
     - ``accuracy`` at every corner with VDD at 1.08 V, printing
       ``divider_*_mv`` (FB against OUT/2 over the sweep) and, at IN = 0.1 V,
       ``divider_*_low_mv``, ``foot_*_na`` (the ground-side switch) and
       ``link_*_na``. The divider block bench (``benches/feedback_divider.sp``,
       not in the sign-off configuration) prints the leakage into FB.
   * - R3
     - Economy, 0.1 nF. A voltage probe at FB reads the phase margin 9 to 20
       degrees high and hides the divider pole.
     - medium
     - The loop is broken at OUT, between the loaded amplifier and the divider
       top. f_d comes from V(FB)/V(OUT) with the gates loading FB.
     - ``tests/test_measure.py::test_loop_probe_on_a_known_network`` runs the
       same probe on a passive network with a 0.5 MHz pole behind 0.75 MΩ and
       finds it within 5%. ``settle`` prints the overshoot of a small step.
   * - R4
     - A 1 µs supply ramp couples enough current through the mirror gates to
       start the core with the start-up removed, so a bench that reads only
       the final current passes a broken start-up.
     - medium
     - A third start case holds VDD at its final value with the core at zero
       current; the row takes the smallest of the three currents.
     - ``startup`` at every corner: 1 µs and 1 ms ramps, and the held case,
       which starts from the core at zero current with the start-up's own
       nodes where an operating point with VBN tied to VSS puts them, and is
       read 100 ns after the start (N6). The planted fault
       ``tests/faults/no_startup.patch`` (``[[fault]]``, fails
       ``spec:startup``) fails the row at every corner.
   * - R5
     - ff, 85 C, 1.08 V, fast range, IN = 0.1 V. NMOS diodes sized for economy
       reach 0.56 V of Vgs, so the input devices and M9 leave saturation.
     - high
     - Headroom checked at the slow corner and at the fast corner with 1.08 V,
       and NMOS units with W/L near 1 or more.
     - ``accuracy`` at every corner with VDD at 1.08 V, printing at IN = 0.1 V
       ``headroom_m1_*_mv`` to ``headroom_m3_*_mv`` and ``headroom_m9_*_mv``,
       the smaller of the two halves' |Vds| − |Vdsat| for each device.
   * - R6
     - Slow corner, −20 C, 1.08 V, economy. The last-diode mismatch reaches
       α ≈ 0.21, leaving about a one in five chance that three or more of 100
       samples starve.
     - medium to high
     - Ratios 2, 1, 1, 2, 4, an α budget of 0.17 there, and larger M4 to M7
       units.
     - ``yield`` over 100 fixed-seed samples at the slow corner, printing
       ``ratio_m8_<range>_l`` and ``ratio_m8_<range>_r``, the smallest
       I(M8)/Iu per half and range, beside ``ratio_min_<range>``.
   * - R7
     - Economy, ff, 1.32 V, 85 C. A mirror unit with its gate at VSS still
       carries about a fifth of its current, so economy bias triples.
     - high
     - One RANGE-driven NMOS in series with the common drain of the nine fast
       units.
     - ``bias_mirrors`` bench at every corner, printing ``tail_ratio``, held
       to 9 to 11 by the project's own row ``tail_ratio`` in
       ``signoff/balnest.toml``.
   * - R8
     - The resistor drop of the beta multiplier is UT·ln(K), not n·UT·ln(K),
       so the reference came out 23% low.
     - medium
     - R near 215 kΩ for 0.25 µA in the plan. The built reference uses
       about 300 kΩ, because at 215 kΩ the whole buffer drew 9.2 µA and
       78 µA (``doc/design_notes.md``). The slow corner reads 0.118 µA, and
       0.107 µA with the resistor 10% longer (one ``startup`` run at slow),
       so the margin to the row's 0.1 µA is thin.
     - ``startup`` at the slow corner (``iref_ua``), ``supply`` at the
       typical corner.
   * - R9
     - Typical corner. With n ≈ 1.37 the first fast-range budget left a 12%
       margin against 66 µA.
     - medium
     - Amplifier 46 µA and bias mirrors 2.0 µA in fast, so 51 µA in all.
     - ``supply`` at the typical corner in both ranges, and one recorded run
       each with the source resistor 10% lower and higher (``doc/design_notes.md``,
       first note).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - A single break at OUT reads the DC gain as Gm·r_out and leaves out the
       divider load. Fast range with Gm = 1.3 mS, r_out = 80 kΩ and
       R_div = 300 kΩ reads 40.3 dB against a true 38.3 dB.
     - high
     - The DC gain comes from a series injection at the FB gate at 0.1 Hz,
       where the gate draws no current, so T = −v(FB)/v(INN) holds the
       divider load exactly. The break at OUT serves only the phase margin,
       the crossover and the divider pole.
     - ``tests/test_measure.py::test_loop_probe_on_a_known_network`` reads
       38.29 dB and 46.69 dB on the two cases of the review, where a single
       break reads 40.3 dB and 51.1 dB. ``loop`` uses the same probe.

Review of the first landed design
---------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - ss, −20 C, 1.32 V. The 1 µm sense device sank no more than the
       pull-up chain, so detect rested at 0.55 V, the start device fed 19 nA
       into VBN and the reference read 0.1545 µA against 0.1176 µA at 1.08 V.
     - high
     - Sense device 3 µm by 2 µm and start device 2 µm long. Detect rests
       under 20 mV with the core running and the start device carries under
       0.2 nA at every corner at both supply ends. The economy divider-pole
       ratio at that crossing reads 7.31.
     - ``startup_release`` at every corner with VDD at 1.08 V and 1.32 V
       (``start_idle_na``, ``detect_run_v``), held by the project's own row
       ``start_idle`` (at most 1 nA), and 30 mismatch samples at the slow
       corner at both supplies, held by ``start_release``.
   * - N2
     - The same corner. ``startup_idle`` read the chain current (38 nA) and
       passed while the start device conducted.
     - medium
     - The row ``start_idle`` judges the start device itself, at 1% of the
       startup row's 0.1 µA. ``startup_idle`` stays.
     - ``startup_release``, rows ``start_idle`` and ``start_release``.
   * - N3
     - Economy, 0.1 nF, OUT at 0.8 V. The divider-pole ratio read 5.52 at
       tt and 5.38 with ff transistors against wcs resistors, too close to
       5 for extraction to leave it met.
     - medium
     - Input units of 4 µm by 0.6 µm, which cut the gate capacitance on FB
       from 87 fF to 49 fF. The economy ratio reads at least 7 on the
       schematic at every corner, output level and crossing.
     - ``loop`` at 0.1 nF with IN at 0.1 V, mid-supply and 0.4 V, held by
       the rows ``divider_pole_*`` and the project's own
       ``divider_pole_*_ends``, with the core extracted; it prints
       ``cfb_node_*_ff``, the FB node capacitance with its wiring, beside
       them. ``doc/crossings.md`` (``make crossings``) holds the schematic
       figures at every crossing.
   * - N4
     - ff, 85 C, 1.08 V, fast range. M9 had 21.9 mV of Vds − Vdsat at
       OUT = 0.2 V and M10 33 mV at OUT = 0.8 V, and the gain read 38.7 dB
       and 39.8 dB at those ends.
     - medium
     - M8, M9 and M10 units of 8 µm by 3 µm (W/L 2.7). The fast-range gain
       at OUT = 0.2 V stays at 39.0 dB against the project's own 40 dB after
       three recorded attempts (``signoff/attempts``, ``doc/design_notes.md``),
       and is listed in ``signoff/pending``.
     - ``accuracy`` with VDD at 1.08 V at every corner, held by the
       project's own rows ``headroom_m9_*``, ``headroom_m10_*`` and
       ``headroom_tail_*`` (at least 30 mV, about one thermal voltage at
       85 C), and ``loop`` with VDD at 1.08 V and IN at 0.1 V and 0.4 V,
       held by ``gain_*_ends``.
   * - N5
     - The small step of ``settle`` went into 1 nF, where the margin is
       about 89 degrees, so its overshoot could not show a margin problem
       at 0.1 nF.
     - low
     - A bench of its own, ``overshoot``, steps the output by 10 mV into
       0.1 nF in each range, up and back.
     - The project's own rows ``overshoot_fast`` and ``overshoot_economy``,
       at most 8.8%, the overshoot of a two-pole loop with 60 degrees of
       margin, at every corner.
   * - N6
     - ff, 85 C. Leakage alone brought the core past 0.1 µA within 1 µs, so
       the no-startup fault could not fail there.
     - low
     - The held case of ``startup`` starts from an operating point with its
       nodes forced and is read 100 ns after the start. The working start-up
       reads at least 0.35 µA there, and the core without its start device
       reads 0.0035 µA at the fast corner. The design was not changed to
       catch the fault.
     - ``tests/faults/no_startup.patch`` (``[[fault]]``, fails
       ``spec:startup``), which a fault run plants at tt, slow and fast.

Review of the drawn design
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The datasheet gave the typical-corner supply current as its minimum,
       typical and maximum, while the supply bench reads 14.1 µA and
       110.0 µA at the fast corner and 3.63 µA and 31.6 µA at the slow one.
     - medium
     - The datasheet states the supply current at tt, slow and fast in both
       ranges and at 1.2 V over temperature. The limit stays at the typical
       corner.
     - ``make datasheet-data`` runs ``supply`` at tt, slow and fast and over
       supply and temperature at tt, and ``make datasheet`` writes the
       datasheet's supply table from those runs, naming the commit
       (``scripts/datasheet.py``, tested in ``tests/test_datasheet.py``).
   * - T2
     - The out-of-reach record of ``gain_fast_ends`` counted the design
       itself as an attempt, while the stacked output units kept as a patch
       meet it.
     - medium
     - Every M8 and M9 unit is a stack of a 12 µm by 0.5 µm lower and a
       12 µm by 2 µm upper device, M4 to M7 are 8 µm by 2 µm, and the core
       is drawn again. The patch's 16 µm by 1.5 µm upper device missed
       ``gain_economy_ends`` at the ff_wcs crossing, so the stack was sized
       again (design notes, "The stacked output units"). The out-of-reach
       record and its attempt scripts are removed, since the row is met.
       Before the change was kept, the last mirror pole read at least 14
       times the crossover at 0.1 nF at tt, slow and fast in both ranges (the
       core's own bench), and ``mirror_yield`` held 100 of 100 samples at
       the slow corner.
     - ``loop`` with the core extracted at every corner in sign-off
       (``gain_fast_ends``, ``gain_economy_typical``), ``yield`` over 100
       samples, and ``make crossings`` (doc/crossings.md).
   * - T3
     - The startup, startup_release and bias_mirrors benches loaded VBN and
       VBT with a controlled source and PMOS copies made with ``m``.
     - low
     - The startup and startup_release benches hold the whole buffer in the
       fast range, and the bias_mirrors bench the four blocks wired as
       balnest with the reference and mirrors on a metered supply, so VBN and
       VBT see the real mirrors and the extracted amplifier.
     - ``startup``, ``startup_release`` and ``bias_mirrors`` at every
       corner, and ``start_release`` over its 30 samples at the slow corner,
       in every sign-off run.
   * - T4
     - Over 30 mismatch samples the tail ratio spread from 8.85 to 10.65 at
       the slow corner, outside the band of 9 to 11 that was judged at
       nominal devices only.
     - low
     - The economy bias unit is three parallel strings of three units in
       series, nine units of area at one unit of current, which cuts the
       spread to 9.61 to 10.60 over the three corners.
     - The project's own row ``tail_ratio_mismatch``: every one of 30
       samples at tt, slow and fast within 9 to 11 (``bias_mirrors``).
   * - T5
     - Datasheet named a passing run under a table with a missed row;
       offset rows had no input level; OUT's DC load was unstated.
     - low
     - Name 52232d7's verdict; state IN = 0.25 V and no DC load.
     - Documents only.

Review of the four-step variant plan
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - H1
     - tt, 1.2 V, fast range. With the three-step's measured branch currents,
       set A would draw about 64 µA against 66 µA, a 3% margin.
     - high
     - Ratio set B with tail units of 0.45 of the VBT diode's width, and
       stacked last-mirror units, so that each output branch passes at most
       1.2 times Kout times its last-diode current. The variant draws
       5.78 µA and 55.4 µA at tt, with branch ratios of 1.08 to 1.14.
     - ``supply`` of ``signoff/balnest_heavy.toml`` at tt prints each output
       branch current beside Kout times its last-diode current, held by
       ``supply_*``. One run each with the kit's resistors at wcs and bcs and
       tt transistors reads 4.60 µA and 44.0 µA, and 7.77 µA and 74.7 µA:
       every bias current follows the reference, which rises about 1.35
       times with bcs resistors. The limit is judged at the typical corner
       only.
   * - H2
     - Fast range, 1 nF, tt. Four nested mirrors at the three-step's pole
       budget give about 57° of margin.
     - medium
     - Mirror units sized for the variant's lower crossover. At 1 nF the
       nested mirrors sit at 26 or more times the crossover, the last
       mirror at 16 or more and the PMOS output mirror at 75 or more, and
       the margin is 80° or more at every corner.
     - ``loop`` at 1 nF prints each mirror pole over the crossover beside
       the phase margin, held by the project's own rows
       ``mirror_pole_nested_*`` (at least 12), ``mirror_pole_last_*`` and
       ``mirror_pole_output_*`` (at least 10). ``overshoot`` steps the output
       by 10 mV into 1 nF, held by ``overshoot_*`` (at most 8.8%). The
       planted fault ``tests/faults/ncm4_last_stack_length.patch`` brings
       the last pole to the crossover and fails ``pm_fast``.

Review of the four-step variant as built
----------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - ss, 85 C, 1.08 V, resistors at wcs, OUT at 0.2 V. The accuracy bench
       of balnest_heavy read headroom_out_fast 23.7 mV and
       headroom_out_economy 26.6 mV against 30 mV.
     - medium
     - The lower devices of the last-mirror stacks are 24 µm by 0.2 µm
       instead of 16 µm, and the four-step core is redrawn with a tie strip
       above each of its last four rows (LU.b 14.35 µm). The same crossing
       then reads 38.8 mV and 42.0 mV (``signoff sim`` of ``accuracy`` at
       that corner with the core extracted).
     - ``make crossings`` runs the crossing as ``slow_hot`` for both buffers
       and records it in doc/crossings.md; at 5d79755 balnest_heavy reads
       38.8 mV (fast) and 42.0 mV (economy) there, and 41.5 mV at sf_hot,
       where it read 27.8 mV before. ``signoff/ncm4_amplifier.toml``
       judges the redrawn core (DRC, LVS, core gain).
   * - V2
     - ``crossings.py --reuse`` over a run whose bench failed exited 0, and
       the table drew a failed bench as a dash, like a row that does not
       run there.
     - medium
     - Each run folder keeps signoff's exit status (``exit_status.txt``);
       ``--reuse`` reads it and exits non-zero where a run failed, and a
       missing or unreadable status stops the script. The tables write
       "failed" where a row's bench ran and gave no figure, and a dash only
       where the row lists corners without that one. A miss of the
       switching sequence is written in bold.
     - tests/test_crossings.py: a reused run with status 0 and 1, a
       missing and a garbled status, and a reused failed run that makes the
       script exit 1; tests/test_results_table.py: a dash only where a row
       does not run.
   * - V3
     - The model of balnest_heavy settled 9.2% to 10.2% faster than the
       transistors into 10 nF, because its core current was a tanh that
       saturates within about 28 mV while the four-step core steers over
       about 100 mV.
     - low
     - The model reads the core's current from the DC sweep of the
       ``model_core`` deck at the same corner, less its current at zero
       input, and holds the end values beyond the sweep.
     - ``model_settling`` of both buffers at tt, slow and fast in every
       sign-off run (limit 15%, aim 5%); tests/test_model.py checks the
       curve's reading against a known sweep and the stand-in core's 40 µA
       and 20 µA limits.

Review of the power-down plan
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - tt, 1.2 V, 27 C, EN low, RANGE high, IN at 0.4 V. The reference's wide
       units and the nine fast units, whose drain switch RANGE held on, would
       leak about 11 nA before any inverter, hold or amplifier leakage.
     - high
     - The fast drain switch takes RANGE and EN together, a series switch
       opens the economy strings, VBT is pulled to VDD and VBN to VSS. The
       reference's footers are left out (see the design notes). A bench with
       each block on its own supply (EN low, RANGE low, IN at 0.4 V) reads
       7.7 nA in the reference, 2.0 nA in the bias mirrors, 0.02 nA in the
       divider and 19.5 nA (balnest) or 37.9 nA (balnest_heavy) in the
       amplifier at tt, and 110, 48, 0.6 and 653 or 1540 nA at the fast
       corner (scratch runs at commit 5d79755). The amplifier's share is the
       left last-mirror stacks' own leakage, not the tails', and is not met:
       ``off_supply_typical`` of both buffers and ``off_supply`` of
       balnest_heavy stay in signoff/pending.
     - ``off_supply_typical`` (tt) and ``off_supply`` (every corner) in both
       configurations, the worst of EN low and EN open with RANGE low, high
       and open (``power_down``).
   * - P2
     - ff, 85 C, 1.32 V with the detect clamp left out. The chain's charge
       leaks off detect in 10 µs to 20 µs, so that fault does not fail at
       every corner.
     - medium
     - The planted fault of the mode is the discharge switch's gate on EN
       instead of EN_n. The clamp stays.
     - ``tests/faults/discharge_gate_on_en.patch`` on ``off_discharge`` in
       both configurations, in every sign-off run. The off current 10 ms
       after EN falls at the slow corner is a case of ``make mode-changes``
       (doc/mode_changes.md).
   * - P3
     - Slow corner, 1.08 V, 10 nF from 0.8 V to 10 mV. A 20 kΩ switch takes
       1.01 ms to 1.12 ms.
     - medium
     - The discharge switch is 0.3 µm by 0.13 µm, 3.2 kΩ at the slow corner
       and 1.08 V, and leaks 0.39 nA at OUT = 0.8 V in run at the fast
       corner.
     - ``off_discharge`` at every corner in both configurations
       (``discharge``: balnest into 10 nF, balnest_heavy into 100 nF).
   * - P4
     - The held start at ff, 85 C, 1.08 V. A clamp leaking 1% of a unit
       would eat a quarter to two fifths of the sense device's pull on a
       stuck detect.
     - medium
     - The clamp is 0.15 µm by 0.13 µm and leaks 0.43 nA into a stuck detect
       at the fast corner, a 55th of the sense device's 23.6 nA, and 0.35 nA
       at ff, 85 C, 1.08 V, a 58th. The chain's series PMOS drops 4.1 mV of
       the chain's 554 mV in the stuck state there. Its drop in run misses
       the plan's twentieth (signoff/pending, chain_switch_drop_in_run).
     - ``startup`` at every corner in both configurations. The held start at
       ff, 85 C, 1.08 V, run once with a scratch corner: detect stuck at
       0.522 V, start drive 16.7 µA, held case 0.552 µA at 100 ns, against
       0.536 V, 17.8 µA and 0.571 µA without the clamp and the switch
       (both runs before the reference's footers were taken out).
   * - P5
     - Slow corner, EN low long enough for the chain to discharge. With the
       switch at the top of the chain, the chain's 0.5 pF would fill through
       200 µm of channel in 5 µs to 6 µs before the core starts.
     - low
     - The series PMOS sits at the detect end of the chain, so the chain
       stays charged in power-down and release starts as the held case does.
     - ``wake`` prints the start delay from the EN edge to the reference
       passing 0.1 µA beside ``wake_fast`` and ``wake_economy``; the
       2 µs EN pulse of ``make mode-changes`` restarts the reference.
