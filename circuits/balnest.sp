* balnest bias buffer
.subckt balnest VDD VSS IN OUT RANGE EN
xreference VDD VSS VBN EN beta_multiplier
xbias VDD VSS VBN RANGE VBT EN bias_mirrors
xamplifier VDD VSS IN FB OUT VBT ncm_amplifier
xdivider OUT FB VDD VSS RANGE EN feedback_divider

* wire load estimates for the nets between the blocks
cw_vbn VBN VSS 2f     $ short run from the reference to the mirrors
cw_vbt VBT VSS 5f     $ tail gate line across the amplifier
cw_fb FB VSS 3f       $ divider tap to the input gates, kept short for the divider pole
cw_out OUT VSS 10f    $ output stage to the pin
.ends balnest
