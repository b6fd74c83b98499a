* range-switched bias mirrors
.subckt bias_mirrors VDD VSS VBN RANGE VBT EN

* Hold an open EN pin low
* The hold is a keeper gated by EN_n and not an always-on chain, because the
* gate tunnelling of a 500 um NMOS chain at VDD lifted an open EN to 0.55 V at
* the fast corner. The short top device sets the leakage into a driven-high EN.
xn_enable_hold EN en_n enable_hold_mid VSS sg13_lv_nmos w=0.15u l=0.13u    $ 0.46 nA into a high EN at the fast corner
xn_enable_hold_bottom enable_hold_mid en_n VSS VSS sg13_lv_nmos w=0.15u l=2u    $ 9.1 uA on at the fast corner, so 10 kOhm lifts EN past it

* Buffer EN
xn_enable en_n EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u    $ least off leakage at 85 C in this kit, 0.53 nA at the fast corner
xp_enable en_n EN VDD VDD sg13_lv_pmos w=0.15u l=1u    $ 56 pA off at the fast corner

* Hold an open RANGE pin low
* The pull-down gate sits at VBN, so it sinks a fraction of the reference current and never a full strong-inversion current.
xn_hold RANGE VBN VSS VSS sg13_lv_nmos w=0.5u l=8u    $ about 20 nA sink

* Keep RANGE low with the reference off
* VBN sits at VSS in power-down, so xn_hold lets go there. A keeper enabled by
* EN_n holds the open pin and lets a driven-high pin draw only leakage. It is kept
* out of run, because there its snap on the RANGE edge stopped 8 of 90 mismatch
* samples of the bias-mirror bench on a timestep too small. The enable device
* sits on the pin, so that no node between them floats onto the pin in run.
xn_range_hold RANGE en_n range_hold_mid VSS sg13_lv_nmos w=0.15u l=2u    $ 9.1 uA on at the fast corner, so 10 kOhm lifts RANGE past it
xn_range_hold_bottom range_hold_mid range_n VSS VSS sg13_lv_nmos w=0.15u l=0.13u    $ 0.46 nA into a high RANGE at the fast corner

* Buffer RANGE
xn_inv1 range_n RANGE VSS VSS sg13_lv_nmos w=0.5u l=0.5u    $ low leakage
xp_inv1 range_n RANGE VDD VDD sg13_lv_pmos w=1u l=0.5u      $ low leakage

* Pass RANGE to the fast switch only while EN is high
* The gate keeps the sizes of the inverter it replaced. With minimum-size NMOS
* here, the RANGE edge stopped one mismatch sample on a timestep too small.
xn_nor_range range_p range_n VSS VSS sg13_lv_nmos w=0.5u l=0.5u    $ as the former inverter
xn_nor_enable range_p en_n VSS VSS sg13_lv_nmos w=0.5u l=0.5u    $ as the former inverter
xp_nor_range nor_middle range_n VDD VDD sg13_lv_pmos w=1u l=0.5u    $ as the former inverter
xp_nor_enable range_p en_n nor_middle VDD sg13_lv_pmos w=1u l=0.5u    $ as the former inverter

* Pull the tail gates to VDD while off
xp_tails_off VBT EN VDD VDD sg13_lv_pmos w=0.15u l=1u    $ 54 pA into VBT in run at the fast corner, 0.013% of the economy unit

* Open the economy strings while off
xn_economy_switch VBT EN economy VSS sg13_lv_nmos w=2u l=1u    $ as xn_switch, 32 mV drop at the fast corner where a 0.13 um switch dropped 170 mV

* Economy unit
* Three parallel strings of three units in series carry one unit current with nine units of area, because the single unit set most of the tail-ratio spread under mismatch.
xn_economy1_1 economy VBN economy1_1_mid VSS sg13_lv_nmos w=16u l=1u    $ unit top
xn_economy1_1_bottom economy1_1_mid VBN economy1_1 VSS sg13_lv_nmos w=4u l=2u    $ unit bottom
xn_economy1_2 economy1_1 VBN economy1_2_mid VSS sg13_lv_nmos w=16u l=1u    $ unit top
xn_economy1_2_bottom economy1_2_mid VBN economy1_2 VSS sg13_lv_nmos w=4u l=2u    $ unit bottom
xn_economy1_3 economy1_2 VBN economy1_3_mid VSS sg13_lv_nmos w=16u l=1u    $ unit top
xn_economy1_3_bottom economy1_3_mid VBN VSS VSS sg13_lv_nmos w=4u l=2u    $ unit bottom
xn_economy2_1 economy VBN economy2_1_mid VSS sg13_lv_nmos w=16u l=1u    $ unit top
xn_economy2_1_bottom economy2_1_mid VBN economy2_1 VSS sg13_lv_nmos w=4u l=2u    $ unit bottom
xn_economy2_2 economy2_1 VBN economy2_2_mid VSS sg13_lv_nmos w=16u l=1u    $ unit top
xn_economy2_2_bottom economy2_2_mid VBN economy2_2 VSS sg13_lv_nmos w=4u l=2u    $ unit bottom
xn_economy2_3 economy2_2 VBN economy2_3_mid VSS sg13_lv_nmos w=16u l=1u    $ unit top
xn_economy2_3_bottom economy2_3_mid VBN VSS VSS sg13_lv_nmos w=4u l=2u    $ unit bottom
xn_economy3_1 economy VBN economy3_1_mid VSS sg13_lv_nmos w=16u l=1u    $ unit top
xn_economy3_1_bottom economy3_1_mid VBN economy3_1 VSS sg13_lv_nmos w=4u l=2u    $ unit bottom
xn_economy3_2 economy3_1 VBN economy3_2_mid VSS sg13_lv_nmos w=16u l=1u    $ unit top
xn_economy3_2_bottom economy3_2_mid VBN economy3_2 VSS sg13_lv_nmos w=4u l=2u    $ unit bottom
xn_economy3_3 economy3_2 VBN economy3_3_mid VSS sg13_lv_nmos w=16u l=1u    $ unit top
xn_economy3_3_bottom economy3_3_mid VBN VSS VSS sg13_lv_nmos w=4u l=2u    $ unit bottom

* Fast units behind one drain switch
* Switch the common drain and not the gates, because VBN sits too close to VSS for a grounded gate to cut a unit off.
xn_switch VBT range_p fast VSS sg13_lv_nmos w=2u l=1u    $ small drop at 4 uA
xn_unit1 fast VBN unit1 VSS sg13_lv_nmos w=16u l=1u    $ unit top
xn_unit1_bottom unit1 VBN VSS VSS sg13_lv_nmos w=4u l=2u    $ unit bottom
xn_unit2 fast VBN unit2 VSS sg13_lv_nmos w=16u l=1u    $ unit top
xn_unit2_bottom unit2 VBN VSS VSS sg13_lv_nmos w=4u l=2u    $ unit bottom
xn_unit3 fast VBN unit3 VSS sg13_lv_nmos w=16u l=1u    $ unit top
xn_unit3_bottom unit3 VBN VSS VSS sg13_lv_nmos w=4u l=2u    $ unit bottom
xn_unit4 fast VBN unit4 VSS sg13_lv_nmos w=16u l=1u    $ unit top
xn_unit4_bottom unit4 VBN VSS VSS sg13_lv_nmos w=4u l=2u    $ unit bottom
xn_unit5 fast VBN unit5 VSS sg13_lv_nmos w=16u l=1u    $ unit top
xn_unit5_bottom unit5 VBN VSS VSS sg13_lv_nmos w=4u l=2u    $ unit bottom
xn_unit6 fast VBN unit6 VSS sg13_lv_nmos w=16u l=1u    $ unit top
xn_unit6_bottom unit6 VBN VSS VSS sg13_lv_nmos w=4u l=2u    $ unit bottom
xn_unit7 fast VBN unit7 VSS sg13_lv_nmos w=16u l=1u    $ unit top
xn_unit7_bottom unit7 VBN VSS VSS sg13_lv_nmos w=4u l=2u    $ unit bottom
xn_unit8 fast VBN unit8 VSS sg13_lv_nmos w=16u l=1u    $ unit top
xn_unit8_bottom unit8 VBN VSS VSS sg13_lv_nmos w=4u l=2u    $ unit bottom
xn_unit9 fast VBN unit9 VSS sg13_lv_nmos w=16u l=1u    $ unit top
xn_unit9_bottom unit9 VBN VSS VSS sg13_lv_nmos w=4u l=2u    $ unit bottom

* Tail reference diode
xp_diode VBT VBT VDD VDD sg13_lv_pmos w=8u l=2u    $ one amplifier tail unit

.ends bias_mirrors
