* four-step NCM amplifier core
.subckt ncm4_amplifier VDD VSS INP INN OUT VBT

* Left tail
xtail_l1 tail_l VBT VDD VDD sg13_lv_pmos w=3.6u l=2u $ 0.45 of the VBT diode width at its length, 0.97 uA in fast at tt
xtail_l2 tail_l VBT VDD VDD sg13_lv_pmos w=3.6u l=2u $ tail unit
xtail_l3 tail_l VBT VDD VDD sg13_lv_pmos w=3.6u l=2u $ tail unit
xtail_l4 tail_l VBT VDD VDD sg13_lv_pmos w=3.6u l=2u $ tail unit
xtail_l5 tail_l VBT VDD VDD sg13_lv_pmos w=3.6u l=2u $ tail unit
xtail_l6 tail_l VBT VDD VDD sg13_lv_pmos w=3.6u l=2u $ tail unit
xtail_l7 tail_l VBT VDD VDD sg13_lv_pmos w=3.6u l=2u $ tail unit
xtail_l8 tail_l VBT VDD VDD sg13_lv_pmos w=3.6u l=2u $ tail unit
xtail_l9 tail_l VBT VDD VDD sg13_lv_pmos w=3.6u l=2u $ tail unit
xtail_l10 tail_l VBT VDD VDD sg13_lv_pmos w=3.6u l=2u $ tail unit
xtail_l11 tail_l VBT VDD VDD sg13_lv_pmos w=3.6u l=2u $ tail unit
xtail_l12 tail_l VBT VDD VDD sg13_lv_pmos w=3.6u l=2u $ tail unit
xtail_l13 tail_l VBT VDD VDD sg13_lv_pmos w=3.6u l=2u $ tail unit

* Left input sub-devices
* M2 and M4 take INN in this half, M1 and M3 take INP.
xm1_l1 first_l INP tail_l VDD sg13_lv_pmos w=6u l=0.9u $ 5.4 um2 for the last-diode mismatch, W/L 6.7 for tail headroom at IN = 0.4 V
xm2_l1 second_l INN tail_l VDD sg13_lv_pmos w=6u l=0.9u $ input unit
xm2_l2 second_l INN tail_l VDD sg13_lv_pmos w=6u l=0.9u $ input unit
xm2_l3 second_l INN tail_l VDD sg13_lv_pmos w=6u l=0.9u $ input unit
xm3_l1 third_l INP tail_l VDD sg13_lv_pmos w=6u l=0.9u $ input unit
xm3_l2 third_l INP tail_l VDD sg13_lv_pmos w=6u l=0.9u $ input unit
xm3_l3 third_l INP tail_l VDD sg13_lv_pmos w=6u l=0.9u $ input unit
xm3_l4 third_l INP tail_l VDD sg13_lv_pmos w=6u l=0.9u $ input unit
xm3_l5 third_l INP tail_l VDD sg13_lv_pmos w=6u l=0.9u $ input unit
xm4_l1 last_l INN tail_l VDD sg13_lv_pmos w=6u l=0.9u $ input unit
xm4_l2 last_l INN tail_l VDD sg13_lv_pmos w=6u l=0.9u $ input unit
xm4_l3 last_l INN tail_l VDD sg13_lv_pmos w=6u l=0.9u $ input unit
xm4_l4 last_l INN tail_l VDD sg13_lv_pmos w=6u l=0.9u $ input unit

* Left nested mirrors, 1:1, 2:2 and 3:3
xfirst_diode_l1 first_l first_l VSS VSS sg13_lv_nmos w=6u l=6u $ 36 um2 for the last-diode mismatch, W/L 1 keeps Vgs low
xfirst_copy_l1 second_l first_l VSS VSS sg13_lv_nmos w=6u l=6u $ mirror unit
xsecond_diode_l1 second_l second_l VSS VSS sg13_lv_nmos w=6u l=6u $ mirror unit
xsecond_diode_l2 second_l second_l VSS VSS sg13_lv_nmos w=6u l=6u $ mirror unit
xsecond_copy_l1 third_l second_l VSS VSS sg13_lv_nmos w=6u l=6u $ mirror unit
xsecond_copy_l2 third_l second_l VSS VSS sg13_lv_nmos w=6u l=6u $ mirror unit
xthird_diode_l1 third_l third_l VSS VSS sg13_lv_nmos w=6u l=6u $ mirror unit
xthird_diode_l2 third_l third_l VSS VSS sg13_lv_nmos w=6u l=6u $ mirror unit
xthird_diode_l3 third_l third_l VSS VSS sg13_lv_nmos w=6u l=6u $ mirror unit
xthird_copy_l1 last_l third_l VSS VSS sg13_lv_nmos w=6u l=6u $ mirror unit
xthird_copy_l2 last_l third_l VSS VSS sg13_lv_nmos w=6u l=6u $ mirror unit
xthird_copy_l3 last_l third_l VSS VSS sg13_lv_nmos w=6u l=6u $ mirror unit

* Left last mirror, 1:12, driving the PMOS mirror
* Each unit is an upper device over a wide, short lower one. A single device
* here passes up to 1.5 times its diode's current at the output's higher drain
* voltage. The stack holds that under 1.15 at tt, and its lower device drops
* little, so the upper one stays saturated at OUT = 0.2 V. A 16 um lower device
* left the upper one 23.7 mV of headroom at ss, 85 C and 1.08 V.
xlast_diode_l1 last_l last_l diode_foot_l VSS sg13_lv_nmos w=8u l=1.5u $ upper, W/L 5.3 at 1.5 um sets the unit
xlast_foot_l1 diode_foot_l last_l VSS VSS sg13_lv_nmos w=24u l=0.2u $ lower, W/L 120 in triode, 38.8 mV of upper headroom at ss, 85 C, 1.08 V
xout_l1 pgate last_l out_foot_l VSS sg13_lv_nmos w=8u l=1.5u $ upper unit
xout_l2 pgate last_l out_foot_l VSS sg13_lv_nmos w=8u l=1.5u $ upper unit
xout_l3 pgate last_l out_foot_l VSS sg13_lv_nmos w=8u l=1.5u $ upper unit
xout_l4 pgate last_l out_foot_l VSS sg13_lv_nmos w=8u l=1.5u $ upper unit
xout_l5 pgate last_l out_foot_l VSS sg13_lv_nmos w=8u l=1.5u $ upper unit
xout_l6 pgate last_l out_foot_l VSS sg13_lv_nmos w=8u l=1.5u $ upper unit
xout_l7 pgate last_l out_foot_l VSS sg13_lv_nmos w=8u l=1.5u $ upper unit
xout_l8 pgate last_l out_foot_l VSS sg13_lv_nmos w=8u l=1.5u $ upper unit
xout_l9 pgate last_l out_foot_l VSS sg13_lv_nmos w=8u l=1.5u $ upper unit
xout_l10 pgate last_l out_foot_l VSS sg13_lv_nmos w=8u l=1.5u $ upper unit
xout_l11 pgate last_l out_foot_l VSS sg13_lv_nmos w=8u l=1.5u $ upper unit
xout_l12 pgate last_l out_foot_l VSS sg13_lv_nmos w=8u l=1.5u $ upper unit
xout_foot_l1 out_foot_l last_l VSS VSS sg13_lv_nmos w=24u l=0.2u $ lower unit
xout_foot_l2 out_foot_l last_l VSS VSS sg13_lv_nmos w=24u l=0.2u $ lower unit
xout_foot_l3 out_foot_l last_l VSS VSS sg13_lv_nmos w=24u l=0.2u $ lower unit
xout_foot_l4 out_foot_l last_l VSS VSS sg13_lv_nmos w=24u l=0.2u $ lower unit
xout_foot_l5 out_foot_l last_l VSS VSS sg13_lv_nmos w=24u l=0.2u $ lower unit
xout_foot_l6 out_foot_l last_l VSS VSS sg13_lv_nmos w=24u l=0.2u $ lower unit
xout_foot_l7 out_foot_l last_l VSS VSS sg13_lv_nmos w=24u l=0.2u $ lower unit
xout_foot_l8 out_foot_l last_l VSS VSS sg13_lv_nmos w=24u l=0.2u $ lower unit
xout_foot_l9 out_foot_l last_l VSS VSS sg13_lv_nmos w=24u l=0.2u $ lower unit
xout_foot_l10 out_foot_l last_l VSS VSS sg13_lv_nmos w=24u l=0.2u $ lower unit
xout_foot_l11 out_foot_l last_l VSS VSS sg13_lv_nmos w=24u l=0.2u $ lower unit
xout_foot_l12 out_foot_l last_l VSS VSS sg13_lv_nmos w=24u l=0.2u $ lower unit

* Right tail
xtail_r1 tail_r VBT VDD VDD sg13_lv_pmos w=3.6u l=2u $ tail unit
xtail_r2 tail_r VBT VDD VDD sg13_lv_pmos w=3.6u l=2u $ tail unit
xtail_r3 tail_r VBT VDD VDD sg13_lv_pmos w=3.6u l=2u $ tail unit
xtail_r4 tail_r VBT VDD VDD sg13_lv_pmos w=3.6u l=2u $ tail unit
xtail_r5 tail_r VBT VDD VDD sg13_lv_pmos w=3.6u l=2u $ tail unit
xtail_r6 tail_r VBT VDD VDD sg13_lv_pmos w=3.6u l=2u $ tail unit
xtail_r7 tail_r VBT VDD VDD sg13_lv_pmos w=3.6u l=2u $ tail unit
xtail_r8 tail_r VBT VDD VDD sg13_lv_pmos w=3.6u l=2u $ tail unit
xtail_r9 tail_r VBT VDD VDD sg13_lv_pmos w=3.6u l=2u $ tail unit
xtail_r10 tail_r VBT VDD VDD sg13_lv_pmos w=3.6u l=2u $ tail unit
xtail_r11 tail_r VBT VDD VDD sg13_lv_pmos w=3.6u l=2u $ tail unit
xtail_r12 tail_r VBT VDD VDD sg13_lv_pmos w=3.6u l=2u $ tail unit
xtail_r13 tail_r VBT VDD VDD sg13_lv_pmos w=3.6u l=2u $ tail unit

* Right input sub-devices, the complement of the left
xm1_r1 first_r INN tail_r VDD sg13_lv_pmos w=6u l=0.9u $ input unit
xm2_r1 second_r INP tail_r VDD sg13_lv_pmos w=6u l=0.9u $ input unit
xm2_r2 second_r INP tail_r VDD sg13_lv_pmos w=6u l=0.9u $ input unit
xm2_r3 second_r INP tail_r VDD sg13_lv_pmos w=6u l=0.9u $ input unit
xm3_r1 third_r INN tail_r VDD sg13_lv_pmos w=6u l=0.9u $ input unit
xm3_r2 third_r INN tail_r VDD sg13_lv_pmos w=6u l=0.9u $ input unit
xm3_r3 third_r INN tail_r VDD sg13_lv_pmos w=6u l=0.9u $ input unit
xm3_r4 third_r INN tail_r VDD sg13_lv_pmos w=6u l=0.9u $ input unit
xm3_r5 third_r INN tail_r VDD sg13_lv_pmos w=6u l=0.9u $ input unit
xm4_r1 last_r INP tail_r VDD sg13_lv_pmos w=6u l=0.9u $ input unit
xm4_r2 last_r INP tail_r VDD sg13_lv_pmos w=6u l=0.9u $ input unit
xm4_r3 last_r INP tail_r VDD sg13_lv_pmos w=6u l=0.9u $ input unit
xm4_r4 last_r INP tail_r VDD sg13_lv_pmos w=6u l=0.9u $ input unit

* Right nested mirrors
xfirst_diode_r1 first_r first_r VSS VSS sg13_lv_nmos w=6u l=6u $ mirror unit
xfirst_copy_r1 second_r first_r VSS VSS sg13_lv_nmos w=6u l=6u $ mirror unit
xsecond_diode_r1 second_r second_r VSS VSS sg13_lv_nmos w=6u l=6u $ mirror unit
xsecond_diode_r2 second_r second_r VSS VSS sg13_lv_nmos w=6u l=6u $ mirror unit
xsecond_copy_r1 third_r second_r VSS VSS sg13_lv_nmos w=6u l=6u $ mirror unit
xsecond_copy_r2 third_r second_r VSS VSS sg13_lv_nmos w=6u l=6u $ mirror unit
xthird_diode_r1 third_r third_r VSS VSS sg13_lv_nmos w=6u l=6u $ mirror unit
xthird_diode_r2 third_r third_r VSS VSS sg13_lv_nmos w=6u l=6u $ mirror unit
xthird_diode_r3 third_r third_r VSS VSS sg13_lv_nmos w=6u l=6u $ mirror unit
xthird_copy_r1 last_r third_r VSS VSS sg13_lv_nmos w=6u l=6u $ mirror unit
xthird_copy_r2 last_r third_r VSS VSS sg13_lv_nmos w=6u l=6u $ mirror unit
xthird_copy_r3 last_r third_r VSS VSS sg13_lv_nmos w=6u l=6u $ mirror unit

* Right last mirror, 1:12, sinking from OUT
xlast_diode_r1 last_r last_r diode_foot_r VSS sg13_lv_nmos w=8u l=1.5u $ upper unit
xlast_foot_r1 diode_foot_r last_r VSS VSS sg13_lv_nmos w=24u l=0.2u $ lower unit
xout_r1 OUT last_r out_foot_r VSS sg13_lv_nmos w=8u l=1.5u $ upper unit
xout_r2 OUT last_r out_foot_r VSS sg13_lv_nmos w=8u l=1.5u $ upper unit
xout_r3 OUT last_r out_foot_r VSS sg13_lv_nmos w=8u l=1.5u $ upper unit
xout_r4 OUT last_r out_foot_r VSS sg13_lv_nmos w=8u l=1.5u $ upper unit
xout_r5 OUT last_r out_foot_r VSS sg13_lv_nmos w=8u l=1.5u $ upper unit
xout_r6 OUT last_r out_foot_r VSS sg13_lv_nmos w=8u l=1.5u $ upper unit
xout_r7 OUT last_r out_foot_r VSS sg13_lv_nmos w=8u l=1.5u $ upper unit
xout_r8 OUT last_r out_foot_r VSS sg13_lv_nmos w=8u l=1.5u $ upper unit
xout_r9 OUT last_r out_foot_r VSS sg13_lv_nmos w=8u l=1.5u $ upper unit
xout_r10 OUT last_r out_foot_r VSS sg13_lv_nmos w=8u l=1.5u $ upper unit
xout_r11 OUT last_r out_foot_r VSS sg13_lv_nmos w=8u l=1.5u $ upper unit
xout_r12 OUT last_r out_foot_r VSS sg13_lv_nmos w=8u l=1.5u $ upper unit
xout_foot_r1 out_foot_r last_r VSS VSS sg13_lv_nmos w=24u l=0.2u $ lower unit
xout_foot_r2 out_foot_r last_r VSS VSS sg13_lv_nmos w=24u l=0.2u $ lower unit
xout_foot_r3 out_foot_r last_r VSS VSS sg13_lv_nmos w=24u l=0.2u $ lower unit
xout_foot_r4 out_foot_r last_r VSS VSS sg13_lv_nmos w=24u l=0.2u $ lower unit
xout_foot_r5 out_foot_r last_r VSS VSS sg13_lv_nmos w=24u l=0.2u $ lower unit
xout_foot_r6 out_foot_r last_r VSS VSS sg13_lv_nmos w=24u l=0.2u $ lower unit
xout_foot_r7 out_foot_r last_r VSS VSS sg13_lv_nmos w=24u l=0.2u $ lower unit
xout_foot_r8 out_foot_r last_r VSS VSS sg13_lv_nmos w=24u l=0.2u $ lower unit
xout_foot_r9 out_foot_r last_r VSS VSS sg13_lv_nmos w=24u l=0.2u $ lower unit
xout_foot_r10 out_foot_r last_r VSS VSS sg13_lv_nmos w=24u l=0.2u $ lower unit
xout_foot_r11 out_foot_r last_r VSS VSS sg13_lv_nmos w=24u l=0.2u $ lower unit
xout_foot_r12 out_foot_r last_r VSS VSS sg13_lv_nmos w=24u l=0.2u $ lower unit

* PMOS output mirror, 12:12
xpdiode1 pgate pgate VDD VDD sg13_lv_pmos w=6u l=2u $ W/L 3 for headroom at OUT = 0.8 V
xpdiode2 pgate pgate VDD VDD sg13_lv_pmos w=6u l=2u $ PMOS mirror unit
xpdiode3 pgate pgate VDD VDD sg13_lv_pmos w=6u l=2u $ PMOS mirror unit
xpdiode4 pgate pgate VDD VDD sg13_lv_pmos w=6u l=2u $ PMOS mirror unit
xpdiode5 pgate pgate VDD VDD sg13_lv_pmos w=6u l=2u $ PMOS mirror unit
xpdiode6 pgate pgate VDD VDD sg13_lv_pmos w=6u l=2u $ PMOS mirror unit
xpdiode7 pgate pgate VDD VDD sg13_lv_pmos w=6u l=2u $ PMOS mirror unit
xpdiode8 pgate pgate VDD VDD sg13_lv_pmos w=6u l=2u $ PMOS mirror unit
xpdiode9 pgate pgate VDD VDD sg13_lv_pmos w=6u l=2u $ PMOS mirror unit
xpdiode10 pgate pgate VDD VDD sg13_lv_pmos w=6u l=2u $ PMOS mirror unit
xpdiode11 pgate pgate VDD VDD sg13_lv_pmos w=6u l=2u $ PMOS mirror unit
xpdiode12 pgate pgate VDD VDD sg13_lv_pmos w=6u l=2u $ PMOS mirror unit
xpout1 OUT pgate VDD VDD sg13_lv_pmos w=6u l=2u $ PMOS mirror unit
xpout2 OUT pgate VDD VDD sg13_lv_pmos w=6u l=2u $ PMOS mirror unit
xpout3 OUT pgate VDD VDD sg13_lv_pmos w=6u l=2u $ PMOS mirror unit
xpout4 OUT pgate VDD VDD sg13_lv_pmos w=6u l=2u $ PMOS mirror unit
xpout5 OUT pgate VDD VDD sg13_lv_pmos w=6u l=2u $ PMOS mirror unit
xpout6 OUT pgate VDD VDD sg13_lv_pmos w=6u l=2u $ PMOS mirror unit
xpout7 OUT pgate VDD VDD sg13_lv_pmos w=6u l=2u $ PMOS mirror unit
xpout8 OUT pgate VDD VDD sg13_lv_pmos w=6u l=2u $ PMOS mirror unit
xpout9 OUT pgate VDD VDD sg13_lv_pmos w=6u l=2u $ PMOS mirror unit
xpout10 OUT pgate VDD VDD sg13_lv_pmos w=6u l=2u $ PMOS mirror unit
xpout11 OUT pgate VDD VDD sg13_lv_pmos w=6u l=2u $ PMOS mirror unit
xpout12 OUT pgate VDD VDD sg13_lv_pmos w=6u l=2u $ PMOS mirror unit

.ends ncm4_amplifier
