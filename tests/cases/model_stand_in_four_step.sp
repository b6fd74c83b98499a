* four-step model deck stand-in core with known answers

* transconductor of 3 mS, 90 uA up and 60 uA down, 1 MOhm, 100 fF on INN, 10 kOhm of input noise
.subckt ncm4_amplifier VDD VSS INP INN OUT VBT
rnoise INP inp_quiet 10k
bcore VSS OUT i = v(inp_quiet, INN) > 0 ? 90u * tanh(3m * v(inp_quiet, INN) / 90u) : 60u * tanh(3m * v(inp_quiet, INN) / 60u)
rout OUT VSS 1meg
cinn INN VSS 100f
xtail_l1 VSS VBT VDD VDD sg13_lv_pmos w=8u l=2u
xtail_r1 VSS VBT VDD VDD sg13_lv_pmos w=8u l=2u
xm1_l1 VSS VBT VDD VDD sg13_lv_pmos w=4u l=0.6u
xm2_l1 VSS VBT VDD VDD sg13_lv_pmos w=4u l=0.6u
xm3_l1 VSS VBT VDD VDD sg13_lv_pmos w=4u l=0.6u
xm4_l1 VSS VBT VDD VDD sg13_lv_pmos w=4u l=0.6u
xm1_r1 VSS VBT VDD VDD sg13_lv_pmos w=4u l=0.6u
xm2_r1 VSS VBT VDD VDD sg13_lv_pmos w=4u l=0.6u
xm3_r1 VSS VBT VDD VDD sg13_lv_pmos w=4u l=0.6u
xm4_r1 VSS VBT VDD VDD sg13_lv_pmos w=4u l=0.6u
.ends ncm4_amplifier
