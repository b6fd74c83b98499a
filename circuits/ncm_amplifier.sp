* NCM amplifier core
.subckt ncm_amplifier VDD VSS INP INN OUT VBT

* Left tail
xtail_l1 tail_l VBT VDD VDD sg13_lv_pmos w=8u l=2u $ same unit as the VBT diode
xtail_l2 tail_l VBT VDD VDD sg13_lv_pmos w=8u l=2u $ same unit as the VBT diode
xtail_l3 tail_l VBT VDD VDD sg13_lv_pmos w=8u l=2u $ same unit as the VBT diode
xtail_l4 tail_l VBT VDD VDD sg13_lv_pmos w=8u l=2u $ same unit as the VBT diode
xtail_l5 tail_l VBT VDD VDD sg13_lv_pmos w=8u l=2u $ same unit as the VBT diode
xtail_l6 tail_l VBT VDD VDD sg13_lv_pmos w=8u l=2u $ same unit as the VBT diode
xtail_l7 tail_l VBT VDD VDD sg13_lv_pmos w=8u l=2u $ same unit as the VBT diode

* Left input sub-devices
xm1_l1 gate4_l INN tail_l VDD sg13_lv_pmos w=4u l=0.6u $ 2.4 um2 keeps FB load low, W/L 6.7 keeps tail headroom at IN = 0.4 V
xm1_l2 gate4_l INN tail_l VDD sg13_lv_pmos w=4u l=0.6u $ 2.4 um2 keeps FB load low, W/L 6.7 keeps tail headroom at IN = 0.4 V
xm2_l1 gate6_l INP tail_l VDD sg13_lv_pmos w=4u l=0.6u $ 2.4 um2 keeps FB load low, W/L 6.7 keeps tail headroom at IN = 0.4 V
xm2_l2 gate6_l INP tail_l VDD sg13_lv_pmos w=4u l=0.6u $ 2.4 um2 keeps FB load low, W/L 6.7 keeps tail headroom at IN = 0.4 V
xm3_l1 gate8_l INN tail_l VDD sg13_lv_pmos w=4u l=0.6u $ 2.4 um2 keeps FB load low, W/L 6.7 keeps tail headroom at IN = 0.4 V
xm3_l2 gate8_l INN tail_l VDD sg13_lv_pmos w=4u l=0.6u $ 2.4 um2 keeps FB load low, W/L 6.7 keeps tail headroom at IN = 0.4 V
xm3_l3 gate8_l INN tail_l VDD sg13_lv_pmos w=4u l=0.6u $ 2.4 um2 keeps FB load low, W/L 6.7 keeps tail headroom at IN = 0.4 V

* Left nested mirrors
xm4_l1 gate4_l gate4_l VSS VSS sg13_lv_nmos w=8u l=2u $ 16 um2 for matching, W/L 4 for M7 headroom under the stacked M8
xm4_l2 gate4_l gate4_l VSS VSS sg13_lv_nmos w=8u l=2u $ 16 um2 for matching, W/L 4 for M7 headroom under the stacked M8
xm5_l1 gate6_l gate4_l VSS VSS sg13_lv_nmos w=8u l=2u $ 16 um2 for matching, W/L 4 for M7 headroom under the stacked M8
xm6_l1 gate6_l gate6_l VSS VSS sg13_lv_nmos w=8u l=2u $ 16 um2 for matching, W/L 4 for M7 headroom under the stacked M8
xm7_l1 gate8_l gate6_l VSS VSS sg13_lv_nmos w=8u l=2u $ 16 um2 for matching, W/L 4 for M7 headroom under the stacked M8
xm7_l2 gate8_l gate6_l VSS VSS sg13_lv_nmos w=8u l=2u $ 16 um2 for matching, W/L 4 for M7 headroom under the stacked M8

* Every M8 and M9 unit is a stack of a short lower and a longer upper device.
* A single long NMOS in this kit keeps a low output resistance from its halo
* implant; the stack of a short and a long device raises it further.
xm8s_l1 foot8_l gate8_l VSS VSS sg13_lv_nmos w=12u l=0.5u $ lower half, short, W/L 24 keeps its drop under the upper half's margin
xm8_l1 gate8_l gate8_l foot8_l VSS sg13_lv_nmos w=12u l=2u $ upper half, W/L 6 for headroom at OUT = 0.2 V, 2 um for output resistance with the last mirror pole over 8 times the crossover
xm9s_l1 foot9_l gate8_l VSS VSS sg13_lv_nmos w=12u l=0.5u $ lower half, short, W/L 24 keeps its drop under the upper half's margin
xm9_l1 gate10 gate8_l foot9_l VSS sg13_lv_nmos w=12u l=2u $ upper half, W/L 6 for headroom at OUT = 0.2 V, 2 um for output resistance with the last mirror pole over 8 times the crossover
xm9s_l2 foot9_l gate8_l VSS VSS sg13_lv_nmos w=12u l=0.5u $ lower half, short, W/L 24 keeps its drop under the upper half's margin
xm9_l2 gate10 gate8_l foot9_l VSS sg13_lv_nmos w=12u l=2u $ upper half, W/L 6 for headroom at OUT = 0.2 V, 2 um for output resistance with the last mirror pole over 8 times the crossover
xm9s_l3 foot9_l gate8_l VSS VSS sg13_lv_nmos w=12u l=0.5u $ lower half, short, W/L 24 keeps its drop under the upper half's margin
xm9_l3 gate10 gate8_l foot9_l VSS sg13_lv_nmos w=12u l=2u $ upper half, W/L 6 for headroom at OUT = 0.2 V, 2 um for output resistance with the last mirror pole over 8 times the crossover
xm9s_l4 foot9_l gate8_l VSS VSS sg13_lv_nmos w=12u l=0.5u $ lower half, short, W/L 24 keeps its drop under the upper half's margin
xm9_l4 gate10 gate8_l foot9_l VSS sg13_lv_nmos w=12u l=2u $ upper half, W/L 6 for headroom at OUT = 0.2 V, 2 um for output resistance with the last mirror pole over 8 times the crossover

* Right tail
xtail_r1 tail_r VBT VDD VDD sg13_lv_pmos w=8u l=2u $ same unit as the VBT diode
xtail_r2 tail_r VBT VDD VDD sg13_lv_pmos w=8u l=2u $ same unit as the VBT diode
xtail_r3 tail_r VBT VDD VDD sg13_lv_pmos w=8u l=2u $ same unit as the VBT diode
xtail_r4 tail_r VBT VDD VDD sg13_lv_pmos w=8u l=2u $ same unit as the VBT diode
xtail_r5 tail_r VBT VDD VDD sg13_lv_pmos w=8u l=2u $ same unit as the VBT diode
xtail_r6 tail_r VBT VDD VDD sg13_lv_pmos w=8u l=2u $ same unit as the VBT diode
xtail_r7 tail_r VBT VDD VDD sg13_lv_pmos w=8u l=2u $ same unit as the VBT diode

* Right input sub-devices
xm1_r1 gate4_r INP tail_r VDD sg13_lv_pmos w=4u l=0.6u $ 2.4 um2 keeps FB load low, W/L 6.7 keeps tail headroom at IN = 0.4 V
xm1_r2 gate4_r INP tail_r VDD sg13_lv_pmos w=4u l=0.6u $ 2.4 um2 keeps FB load low, W/L 6.7 keeps tail headroom at IN = 0.4 V
xm2_r1 gate6_r INN tail_r VDD sg13_lv_pmos w=4u l=0.6u $ 2.4 um2 keeps FB load low, W/L 6.7 keeps tail headroom at IN = 0.4 V
xm2_r2 gate6_r INN tail_r VDD sg13_lv_pmos w=4u l=0.6u $ 2.4 um2 keeps FB load low, W/L 6.7 keeps tail headroom at IN = 0.4 V
xm3_r1 gate8_r INP tail_r VDD sg13_lv_pmos w=4u l=0.6u $ 2.4 um2 keeps FB load low, W/L 6.7 keeps tail headroom at IN = 0.4 V
xm3_r2 gate8_r INP tail_r VDD sg13_lv_pmos w=4u l=0.6u $ 2.4 um2 keeps FB load low, W/L 6.7 keeps tail headroom at IN = 0.4 V
xm3_r3 gate8_r INP tail_r VDD sg13_lv_pmos w=4u l=0.6u $ 2.4 um2 keeps FB load low, W/L 6.7 keeps tail headroom at IN = 0.4 V

* Right nested mirrors
xm4_r1 gate4_r gate4_r VSS VSS sg13_lv_nmos w=8u l=2u $ 16 um2 for matching, W/L 4 for M7 headroom under the stacked M8
xm4_r2 gate4_r gate4_r VSS VSS sg13_lv_nmos w=8u l=2u $ 16 um2 for matching, W/L 4 for M7 headroom under the stacked M8
xm5_r1 gate6_r gate4_r VSS VSS sg13_lv_nmos w=8u l=2u $ 16 um2 for matching, W/L 4 for M7 headroom under the stacked M8
xm6_r1 gate6_r gate6_r VSS VSS sg13_lv_nmos w=8u l=2u $ 16 um2 for matching, W/L 4 for M7 headroom under the stacked M8
xm7_r1 gate8_r gate6_r VSS VSS sg13_lv_nmos w=8u l=2u $ 16 um2 for matching, W/L 4 for M7 headroom under the stacked M8
xm7_r2 gate8_r gate6_r VSS VSS sg13_lv_nmos w=8u l=2u $ 16 um2 for matching, W/L 4 for M7 headroom under the stacked M8
xm8s_r1 foot8_r gate8_r VSS VSS sg13_lv_nmos w=12u l=0.5u $ lower half, short, W/L 24 keeps its drop under the upper half's margin
xm8_r1 gate8_r gate8_r foot8_r VSS sg13_lv_nmos w=12u l=2u $ upper half, W/L 6 for headroom at OUT = 0.2 V, 2 um for output resistance with the last mirror pole over 8 times the crossover
xm9s_r1 foot9_r gate8_r VSS VSS sg13_lv_nmos w=12u l=0.5u $ lower half, short, W/L 24 keeps its drop under the upper half's margin
xm9_r1 OUT gate8_r foot9_r VSS sg13_lv_nmos w=12u l=2u $ upper half, W/L 6 for headroom at OUT = 0.2 V, 2 um for output resistance with the last mirror pole over 8 times the crossover
xm9s_r2 foot9_r gate8_r VSS VSS sg13_lv_nmos w=12u l=0.5u $ lower half, short, W/L 24 keeps its drop under the upper half's margin
xm9_r2 OUT gate8_r foot9_r VSS sg13_lv_nmos w=12u l=2u $ upper half, W/L 6 for headroom at OUT = 0.2 V, 2 um for output resistance with the last mirror pole over 8 times the crossover
xm9s_r3 foot9_r gate8_r VSS VSS sg13_lv_nmos w=12u l=0.5u $ lower half, short, W/L 24 keeps its drop under the upper half's margin
xm9_r3 OUT gate8_r foot9_r VSS sg13_lv_nmos w=12u l=2u $ upper half, W/L 6 for headroom at OUT = 0.2 V, 2 um for output resistance with the last mirror pole over 8 times the crossover
xm9s_r4 foot9_r gate8_r VSS VSS sg13_lv_nmos w=12u l=0.5u $ lower half, short, W/L 24 keeps its drop under the upper half's margin
xm9_r4 OUT gate8_r foot9_r VSS sg13_lv_nmos w=12u l=2u $ upper half, W/L 6 for headroom at OUT = 0.2 V, 2 um for output resistance with the last mirror pole over 8 times the crossover

* Output mirror
xm10_d1 gate10 gate10 VDD VDD sg13_lv_pmos w=8u l=3u $ W/L 2.7 for headroom at OUT = 0.8 V, long for output resistance
xm10_d2 gate10 gate10 VDD VDD sg13_lv_pmos w=8u l=3u $ W/L 2.7 for headroom at OUT = 0.8 V, long for output resistance
xm10_d3 gate10 gate10 VDD VDD sg13_lv_pmos w=8u l=3u $ W/L 2.7 for headroom at OUT = 0.8 V, long for output resistance
xm10_d4 gate10 gate10 VDD VDD sg13_lv_pmos w=8u l=3u $ W/L 2.7 for headroom at OUT = 0.8 V, long for output resistance
xm10_o1 OUT gate10 VDD VDD sg13_lv_pmos w=8u l=3u $ W/L 2.7 for headroom at OUT = 0.8 V, long for output resistance
xm10_o2 OUT gate10 VDD VDD sg13_lv_pmos w=8u l=3u $ W/L 2.7 for headroom at OUT = 0.8 V, long for output resistance
xm10_o3 OUT gate10 VDD VDD sg13_lv_pmos w=8u l=3u $ W/L 2.7 for headroom at OUT = 0.8 V, long for output resistance
xm10_o4 OUT gate10 VDD VDD sg13_lv_pmos w=8u l=3u $ W/L 2.7 for headroom at OUT = 0.8 V, long for output resistance

.ends ncm_amplifier
