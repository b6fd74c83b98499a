* feedback divider

.subckt feedback_divider OUT FB VDD VSS RANGE EN

* economy upper leg
xrt1 OUT t1 VSS rhigh w=0.5u l=25.65u b=0 $ unit of 83.3 kOhm
xrt2 t1 t2 VSS rhigh w=0.5u l=25.65u b=0 $ unit of 83.3 kOhm
xrt3 t2 t3 VSS rhigh w=0.5u l=25.65u b=0 $ unit of 83.3 kOhm
xrt4 t3 t4 VSS rhigh w=0.5u l=25.65u b=0 $ unit of 83.3 kOhm
xrt5 t4 t5 VSS rhigh w=0.5u l=25.65u b=0 $ unit of 83.3 kOhm
xrt6 t5 t6 VSS rhigh w=0.5u l=25.65u b=0 $ unit of 83.3 kOhm
xrt7 t6 t7 VSS rhigh w=0.5u l=25.65u b=0 $ unit of 83.3 kOhm
xrt8 t7 t8 VSS rhigh w=0.5u l=25.65u b=0 $ unit of 83.3 kOhm
xrt9 t8 t9 VSS rhigh w=0.5u l=25.65u b=0 $ unit of 83.3 kOhm
xrt10 t9 t10 VSS rhigh w=0.5u l=25.65u b=0 $ unit of 83.3 kOhm
xrt11 t10 t11 VSS rhigh w=0.5u l=25.65u b=0 $ unit of 83.3 kOhm
xrt12 t11 t12 VSS rhigh w=0.5u l=25.65u b=0 $ unit of 83.3 kOhm
xrt13 t12 t13 VSS rhigh w=0.5u l=25.65u b=0 $ unit of 83.3 kOhm
xrt14 t13 t14 VSS rhigh w=0.5u l=25.65u b=0 $ unit of 83.3 kOhm
xrt15 t14 t15 VSS rhigh w=0.5u l=25.65u b=0 $ unit of 83.3 kOhm
xrt16 t15 t16 VSS rhigh w=0.5u l=25.65u b=0 $ unit of 83.3 kOhm
xrt17 t16 t17 VSS rhigh w=0.5u l=25.65u b=0 $ unit of 83.3 kOhm
xrt18 t17 FB VSS rhigh w=0.5u l=25.65u b=0 $ unit of 83.3 kOhm

* economy lower leg
xrb1 FB b1 VSS rhigh w=0.5u l=25.65u b=0 $ unit of 83.3 kOhm
xrb2 b1 b2 VSS rhigh w=0.5u l=25.65u b=0 $ unit of 83.3 kOhm
xrb3 b2 b3 VSS rhigh w=0.5u l=25.65u b=0 $ unit of 83.3 kOhm
xrb4 b3 b4 VSS rhigh w=0.5u l=25.65u b=0 $ unit of 83.3 kOhm
xrb5 b4 b5 VSS rhigh w=0.5u l=25.65u b=0 $ unit of 83.3 kOhm
xrb6 b5 b6 VSS rhigh w=0.5u l=25.65u b=0 $ unit of 83.3 kOhm
xrb7 b6 b7 VSS rhigh w=0.5u l=25.65u b=0 $ unit of 83.3 kOhm
xrb8 b7 b8 VSS rhigh w=0.5u l=25.65u b=0 $ unit of 83.3 kOhm
xrb9 b8 b9 VSS rhigh w=0.5u l=25.65u b=0 $ unit of 83.3 kOhm
xrb10 b9 b10 VSS rhigh w=0.5u l=25.65u b=0 $ unit of 83.3 kOhm
xrb11 b10 b11 VSS rhigh w=0.5u l=25.65u b=0 $ unit of 83.3 kOhm
xrb12 b11 b12 VSS rhigh w=0.5u l=25.65u b=0 $ unit of 83.3 kOhm
xrb13 b12 b13 VSS rhigh w=0.5u l=25.65u b=0 $ unit of 83.3 kOhm
xrb14 b13 b14 VSS rhigh w=0.5u l=25.65u b=0 $ unit of 83.3 kOhm
xrb15 b14 b15 VSS rhigh w=0.5u l=25.65u b=0 $ unit of 83.3 kOhm
xrb16 b15 b16 VSS rhigh w=0.5u l=25.65u b=0 $ unit of 83.3 kOhm
xrb17 b16 b17 VSS rhigh w=0.5u l=25.65u b=0 $ unit of 83.3 kOhm
xrb18 b17 VSS VSS rhigh w=0.5u l=25.65u b=0 $ unit of 83.3 kOhm

* fast divider
xru1 OUT upper VSS rhigh w=0.5u l=25.65u b=0 $ unit of 83.3 kOhm
xru2 upper tap VSS rhigh w=0.5u l=25.65u b=0 $ unit of 83.3 kOhm
xrl1 tap lower VSS rhigh w=0.5u l=25.65u b=0 $ unit of 83.3 kOhm
xrl2 lower foot VSS rhigh w=0.5u l=25.65u b=0 $ unit of 83.3 kOhm

* Switch the fast divider at its ground end, where the gate sees the full supply.
* Its 70 Ohm adds to the lower fast leg and moves FB by under 0.1 mV.
xmfoot foot RANGE VSS VSS sg13_lv_nmos w=10u l=0.13u ng=1 $ 70 Ohm at slow corner and 1.08 V

* Join the fast tap to FB through a link that carries no DC current.
* Its resistance only adds to R_th, and in economy its source sits at FB with
* the gate at VSS, so it leaks little into FB. Minimum length leaks less than
* long channels in this kit at 85 C.
xmlink tap RANGE FB VSS sg13_lv_nmos w=4u l=0.13u ng=1 $ 1.4 kOhm at FB 0.4 V, slow corner, 1.08 V

* Buffer EN
xn_enable en_n EN VSS VSS sg13_lv_nmos w=0.15u l=0.13u $ least off leakage at 85 C in this kit
xp_enable en_n EN VDD VDD sg13_lv_pmos w=0.15u l=1u $ 56 pA off at the fast corner

* Discharge OUT while off
* Minimum length, because this kit's longer NMOS leak more at 85 C.
xn_discharge OUT en_n VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ 3.2 kOhm on at the slow corner and 1.08 V, 0.39 nA off at 0.8 V at the fast corner

.ends feedback_divider
