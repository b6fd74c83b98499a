* beta multiplier reference
.subckt beta_multiplier VDD VSS VBN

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
xr_source src VSS VSS rhigh w=0.5u l=24u b=3     $ about 300 kOhm for a 0.21 uA unit current

* Detect the zero-current state
* Two long PMOS in series with grounded gates pull the detect node up. A chain
* of PMOS diodes was tried first and stayed off at 1.08 V and -20 C.
xp_pull1 pull VSS VDD VDD sg13_lv_pmos w=0.15u l=10u    $ weak pull-up, under 50 nA at 1.32 V and 85 C
xp_pull2 detect VSS pull VDD sg13_lv_pmos w=0.15u l=10u  $ weak pull-up, second half of the length
xn_sense detect VBN VSS VSS sg13_lv_nmos w=4u l=2u    $ unit bottom outpulls the pull-up

* Start the core
xn_start vbp detect VBN VSS sg13_lv_nmos w=1u l=0.5u    $ start-up device

* Wire loads
cw_vbn VBN VSS 4f       $ wire load estimate
cw_vbp vbp VSS 2f       $ wire load estimate
cw_src src VSS 2f       $ wire load estimate
cw_pull pull VSS 1f     $ wire load estimate
cw_detect detect VSS 1f $ wire load estimate
.ends beta_multiplier
