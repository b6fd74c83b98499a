* model deck stand-in cells with known answers

* reference of fixed gate voltage
.subckt beta_multiplier VDD VSS VBN EN
vbn VBN VSS 0.3
.ends beta_multiplier

* one tail-unit diode fed 1 uA in economy and 10 uA in fast
.subckt bias_mirrors VDD VSS VBN RANGE VBT EN
bunit VBT VSS i = v(RANGE, VSS) > 0.6 ? 10u : 1u
xp_diode VBT VBT VDD VDD sg13_lv_pmos w=8u l=2u
.ends bias_mirrors

* transconductor of 1 mS, 40 uA up and 20 uA down, 2 MOhm, 50 fF on INN, 10 kOhm of input noise
.subckt ncm_amplifier VDD VSS INP INN OUT VBT
rnoise INP inp_quiet 10k
bcore VSS OUT i = v(inp_quiet, INN) > 0 ? 40u * tanh(1m * v(inp_quiet, INN) / 40u) : 20u * tanh(1m * v(inp_quiet, INN) / 20u)
rout OUT VSS 2meg
cinn INN VSS 50f
xtail_l1 VSS VBT VDD VDD sg13_lv_pmos w=8u l=2u
xtail_r1 VSS VBT VDD VDD sg13_lv_pmos w=8u l=2u
xm1_l1 VSS VBT VDD VDD sg13_lv_pmos w=4u l=0.6u
xm1_l2 VSS VBT VDD VDD sg13_lv_pmos w=4u l=0.6u
xm2_l1 VSS VBT VDD VDD sg13_lv_pmos w=4u l=0.6u
xm2_l2 VSS VBT VDD VDD sg13_lv_pmos w=4u l=0.6u
xm3_l1 VSS VBT VDD VDD sg13_lv_pmos w=4u l=0.6u
xm3_l2 VSS VBT VDD VDD sg13_lv_pmos w=4u l=0.6u
xm3_l3 VSS VBT VDD VDD sg13_lv_pmos w=4u l=0.6u
xm1_r1 VSS VBT VDD VDD sg13_lv_pmos w=4u l=0.6u
xm1_r2 VSS VBT VDD VDD sg13_lv_pmos w=4u l=0.6u
xm2_r1 VSS VBT VDD VDD sg13_lv_pmos w=4u l=0.6u
xm2_r2 VSS VBT VDD VDD sg13_lv_pmos w=4u l=0.6u
xm3_r1 VSS VBT VDD VDD sg13_lv_pmos w=4u l=0.6u
xm3_r2 VSS VBT VDD VDD sg13_lv_pmos w=4u l=0.6u
xm3_r3 VSS VBT VDD VDD sg13_lv_pmos w=4u l=0.6u
.ends ncm_amplifier

* divider of 1 MOhm over 3 MOhm in economy, a tenth of both in fast, 50 fF on FB
.subckt feedback_divider OUT FB VDD VSS RANGE EN
rupper OUT FB 1meg
rlower FB VSS 3meg
cfb FB VSS 50f
bupper_fast OUT FB i = v(RANGE, VSS) > 0.6 ? v(OUT, FB) * 9 / 1meg : 0
blower_fast FB VSS i = v(RANGE, VSS) > 0.6 ? v(FB, VSS) * 9 / 3meg : 0
.ends feedback_divider
