* beta multiplier reference
.subckt beta_multiplier VDD VSS VBN EN

* Buffer the enable
xp_enable en_n EN VDD VDD sg13_lv_pmos w=0.15u l=0.5u    $ smallest load on EN; 0.5 um long, since at 0.13 um a PMOS leaked 0.71 nA against 0.12 nA at the fast corner
xn_enable en_n EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u    $ minimum size, 0.53 nA off at the fast corner

* Mirror the core current
xp_diode vbp vbp VDD VDD sg13_lv_pmos w=4u l=4u    $ long for low drain conductance
xp_copy VBN vbp VDD VDD sg13_lv_pmos w=4u l=4u     $ matches diode

* Narrow device sets VBN
* Each NMOS unit is a self-cascoded pair with a wide short top device, because a single halo device changes its weak-inversion current by half between 0.2 V and 0.8 V of drain voltage.
xn_narrow VBN VBN narrow VSS sg13_lv_nmos w=16u l=1u    $ unit top, cascodes the bottom
xn_narrow_bottom narrow VBN VSS VSS sg13_lv_nmos w=4u l=2u    $ unit bottom, weak inversion

* Wide device of eight units over the source resistor
xn_wide1 vbp VBN wide1 VSS sg13_lv_nmos w=16u l=1u    $ unit top
xn_wide1_bottom wide1 VBN src VSS sg13_lv_nmos w=4u l=2u    $ unit bottom
xn_wide2 vbp VBN wide2 VSS sg13_lv_nmos w=16u l=1u    $ unit top
xn_wide2_bottom wide2 VBN src VSS sg13_lv_nmos w=4u l=2u    $ unit bottom
xn_wide3 vbp VBN wide3 VSS sg13_lv_nmos w=16u l=1u    $ unit top
xn_wide3_bottom wide3 VBN src VSS sg13_lv_nmos w=4u l=2u    $ unit bottom
xn_wide4 vbp VBN wide4 VSS sg13_lv_nmos w=16u l=1u    $ unit top
xn_wide4_bottom wide4 VBN src VSS sg13_lv_nmos w=4u l=2u    $ unit bottom
xn_wide5 vbp VBN wide5 VSS sg13_lv_nmos w=16u l=1u    $ unit top
xn_wide5_bottom wide5 VBN src VSS sg13_lv_nmos w=4u l=2u    $ unit bottom
xn_wide6 vbp VBN wide6 VSS sg13_lv_nmos w=16u l=1u    $ unit top
xn_wide6_bottom wide6 VBN src VSS sg13_lv_nmos w=4u l=2u    $ unit bottom
xn_wide7 vbp VBN wide7 VSS sg13_lv_nmos w=16u l=1u    $ unit top
xn_wide7_bottom wide7 VBN src VSS sg13_lv_nmos w=4u l=2u    $ unit bottom
xn_wide8 vbp VBN wide8 VSS sg13_lv_nmos w=16u l=1u    $ unit top
xn_wide8_bottom wide8 VBN src VSS sg13_lv_nmos w=4u l=2u    $ unit bottom
* The source resistor is four straight units in series, with the 96 um body
* length of the bent one (b=3) that it replaces. Magic extracts no bent rhigh
* from the kit's generator, so the layout could not carry the bent one.
xr_source1 src src1 VSS rhigh w=0.5u l=24u b=0     $ 312 kOhm in all at tt, against 318 kOhm for the bent one, for a 0.2 uA unit current
xr_source2 src1 src2 VSS rhigh w=0.5u l=24u b=0    $ second quarter of the source resistor
xr_source3 src2 src3 VSS rhigh w=0.5u l=24u b=0    $ third quarter of the source resistor
xr_source4 src3 VSS VSS rhigh w=0.5u l=24u b=0     $ last quarter of the source resistor

* Detect the zero-current state
* Twenty long PMOS with grounded gates in series pull the detect node up. While
* the core rests at zero current they hold detect near VDD at every corner, and
* once it runs they draw under 50 nA. Two grounded-gate devices drew 355 nA at
* the fast corner; a chain of PMOS diodes left detect at a few hundred mV set by
* picoampere leakage at the slow corner, where the start depended on the source
* resistor's value. The lines xp_pull1 to xp_pull20 were typed out by a short
* loop, and xp_pull20 has since taken chain_end as its drain; the rest of this
* file is hand-written.
* The sense device must sink well over the chain current once the core runs.
* The margin is smallest at ss, -20 C and 1.32 V, where the chain is strongest
* against the unit current.
xp_pull1 pull1 VSS VDD VDD sg13_lv_pmos w=0.15u l=10u    $ weak pull-up, 200 um in all, so under 50 nA at 1.32 V and 85 C
xp_pull2 pull2 VSS pull1 VDD sg13_lv_pmos w=0.15u l=10u    $ next 10 um of the pull-up length
xp_pull3 pull3 VSS pull2 VDD sg13_lv_pmos w=0.15u l=10u    $ next 10 um of the pull-up length
xp_pull4 pull4 VSS pull3 VDD sg13_lv_pmos w=0.15u l=10u    $ next 10 um of the pull-up length
xp_pull5 pull5 VSS pull4 VDD sg13_lv_pmos w=0.15u l=10u    $ next 10 um of the pull-up length
xp_pull6 pull6 VSS pull5 VDD sg13_lv_pmos w=0.15u l=10u    $ next 10 um of the pull-up length
xp_pull7 pull7 VSS pull6 VDD sg13_lv_pmos w=0.15u l=10u    $ next 10 um of the pull-up length
xp_pull8 pull8 VSS pull7 VDD sg13_lv_pmos w=0.15u l=10u    $ next 10 um of the pull-up length
xp_pull9 pull9 VSS pull8 VDD sg13_lv_pmos w=0.15u l=10u    $ next 10 um of the pull-up length
xp_pull10 pull10 VSS pull9 VDD sg13_lv_pmos w=0.15u l=10u    $ next 10 um of the pull-up length
xp_pull11 pull11 VSS pull10 VDD sg13_lv_pmos w=0.15u l=10u    $ next 10 um of the pull-up length
xp_pull12 pull12 VSS pull11 VDD sg13_lv_pmos w=0.15u l=10u    $ next 10 um of the pull-up length
xp_pull13 pull13 VSS pull12 VDD sg13_lv_pmos w=0.15u l=10u    $ next 10 um of the pull-up length
xp_pull14 pull14 VSS pull13 VDD sg13_lv_pmos w=0.15u l=10u    $ next 10 um of the pull-up length
xp_pull15 pull15 VSS pull14 VDD sg13_lv_pmos w=0.15u l=10u    $ next 10 um of the pull-up length
xp_pull16 pull16 VSS pull15 VDD sg13_lv_pmos w=0.15u l=10u    $ next 10 um of the pull-up length
xp_pull17 pull17 VSS pull16 VDD sg13_lv_pmos w=0.15u l=10u    $ next 10 um of the pull-up length
xp_pull18 pull18 VSS pull17 VDD sg13_lv_pmos w=0.15u l=10u    $ next 10 um of the pull-up length
xp_pull19 pull19 VSS pull18 VDD sg13_lv_pmos w=0.15u l=10u    $ next 10 um of the pull-up length
xp_pull20 chain_end VSS pull19 VDD sg13_lv_pmos w=0.15u l=10u    $ next 10 um of the pull-up length
xn_sense detect VBN VSS VSS sg13_lv_nmos w=3u l=2u    $ three quarters of a unit bottom: at 1.5u detect rested at 0.35 V at ss, -20 C, 1.32 V, and at 4u leakage pulled a stuck detect to 0.15 V at ff, 85 C, 1.08 V

* Open the chain and clamp detect
* The switch sits at the detect end, so the chain stays charged behind it in
* power-down and release starts as the held start does. A charged chain still
* draws its gate tunneling current, 1.9 nA at tt and 7.3 nA at the fast corner.
* While the core runs detect sits a few mV above VSS, so the switch works in
* weak inversion and takes 0.47 V of the 1.19 V between VDD and detect at tt.
* The chain current falls by only 0.15 nA, to 29.3 nA, because the chain's own
* lower devices set it.
xp_chain_switch detect en_n chain_end VDD sg13_lv_pmos w=0.15u l=0.5u    $ drops 1.7 mV of 0.47 V across the chain while the core is stuck at the fast corner, and leaks 0.03 nA in power-down there
xn_clamp detect en_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u    $ 0.43 nA into a stuck detect at the fast corner, a 55th of the sense device's 23.6 nA; 4 um long it leaked 3.0 nA

* Start the core
xn_start vbp detect VBN VSS sg13_lv_nmos w=1u l=2u    $ 2 um long for under 0.3 nA of leakage at 85 C once the core runs, and still over 15 uA into VBN while detect is high

* Hold the core at zero current
* The branches have no footers. A footer on EN under the source resistor made
* the operating point of the whole buffer settle at zero current at the slow
* corner, so the wide units leak in power-down instead.
* The NMOS switches of this block are minimum length, because a longer halo
* NMOS leaks more: 0.15 um by 0.5 um leaked 5.5 nA at the fast corner.
xn_hold_vbn VBN en_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u    $ 0.23 nA into VBN in run at the fast corner, 0.06% of the 376 nA unit; 0.5 um long it leaked 3.6 nA
xp_hold_vbp vbp EN VDD VDD sg13_lv_pmos w=0.15u l=0.5u    $ 0.12 nA into vbp in run at the fast corner, 0.03% of the unit

.ends beta_multiplier
