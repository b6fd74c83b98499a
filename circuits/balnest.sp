* balnest bias buffer
.subckt balnest VDD VSS IN OUT RANGE
xreference VDD VSS VBN beta_multiplier
xbias VDD VSS VBN RANGE VBT bias_mirrors
xamplifier VDD VSS IN FB OUT VBT ncm_amplifier
xdivider OUT FB VDD VSS RANGE feedback_divider

* wire load estimates
cw_vbn VBN VSS 2f
cw_vbt VBT VSS 5f
cw_fb FB VSS 3f
cw_out OUT VSS 10f
.ends balnest
