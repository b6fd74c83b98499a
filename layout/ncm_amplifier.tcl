# NCM amplifier core layout

# Unit sizes: type, total w and l in um, fingers
array set family {
    tail  {pmos 8 2 1}
    input {pmos 4 0.6 1}
    m10   {pmos 8 3 1}
    m47   {nmos 8 2 1}
    m8s   {nmos 12 0.5 1}
    m8    {nmos 12 2 1}
    m9s   {nmos 12 0.5 1}
    m9    {nmos 12 2 1}
}

# Units: name prefix, count, family, drain, gate, source
set groups {
    xtail_l 7 tail  tail_l  VBT     VDD
    xtail_r 7 tail  tail_r  VBT     VDD
    xm1_l   2 input gate4_l INN     tail_l
    xm2_l   2 input gate6_l INP     tail_l
    xm3_l   3 input gate8_l INN     tail_l
    xm1_r   2 input gate4_r INP     tail_r
    xm2_r   2 input gate6_r INN     tail_r
    xm3_r   3 input gate8_r INP     tail_r
    xm4_l   2 m47   gate4_l gate4_l VSS
    xm5_l   1 m47   gate6_l gate4_l VSS
    xm6_l   1 m47   gate6_l gate6_l VSS
    xm7_l   2 m47   gate8_l gate6_l VSS
    xm8s_l  1 m8s   foot8_l gate8_l VSS
    xm8_l   1 m8    gate8_l gate8_l foot8_l
    xm9s_l  4 m9s   foot9_l gate8_l VSS
    xm9_l   4 m9    gate10  gate8_l foot9_l
    xm4_r   2 m47   gate4_r gate4_r VSS
    xm5_r   1 m47   gate6_r gate4_r VSS
    xm6_r   1 m47   gate6_r gate6_r VSS
    xm7_r   2 m47   gate8_r gate6_r VSS
    xm8s_r  1 m8s   foot8_r gate8_r VSS
    xm8_r   1 m8    gate8_r gate8_r foot8_r
    xm9s_r  4 m9s   foot9_r gate8_r VSS
    xm9_r   4 m9    OUT     gate8_r foot9_r
    xm10_d  4 m10   gate10  gate10  VDD
    xm10_o  4 m10   OUT     gate10  VDD
}

# Rows from top to bottom: region, side of the drain and source wires, slots
# Every row is centred on x = 0 and mirrored units share a column, so each
# group below has its centroid on the array centre line. The tail and input
# rows form one array around the INN/INP channel between the input rows.
set rows {
    pmos north {dummy:tail  xtail_l1 xtail_r1 xtail_l2 xtail_r2 xtail_l3 xtail_r3 xtail_l4 dummy:tail}
    pmos north {dummy:input xm1_l1 xm2_l1 xm3_l1 xm3_l2 xm3_r1 xm2_r1 xm1_r1 dummy:input}
    pmos south {dummy:input xm1_r2 xm2_r2 xm3_r2 xm3_r3 xm3_l3 xm2_l2 xm1_l2 dummy:input}
    pmos south {dummy:tail  xtail_r4 xtail_l5 xtail_r5 xtail_l6 xtail_r6 xtail_l7 xtail_r7 dummy:tail}
    pmos south {dummy:m10   xm10_d1 xm10_o1 xm10_o2 xm10_d2 xm10_d3 xm10_o3 xm10_o4 xm10_d4 dummy:m10}
    nmos north {dummy:m9    xm9s_l1 xm9_l1 xm9s_l2 xm9_l2 xm8s_l1 xm8_l1 xm9s_l3 xm9_l3 xm9s_l4 xm9_l4
                xm9s_r1 xm9_r1 xm9s_r2 xm9_r2 xm8s_r1 xm8_r1 xm9s_r3 xm9_r3 xm9s_r4 xm9_r4 dummy:m9}
    nmos south {dummy:m47   xm7_l1 xm6_l1 xm7_l2 xm7_r1 xm6_r1 xm7_r2 dummy:m47}
    nmos north {dummy:m47   xm4_l1 xm5_l1 xm4_l2 xm4_r1 xm5_r1 xm4_r2 dummy:m47}
}

# Vertical Metal4 trunks: left of the array, right of it, or at its centre
set left_trunks {tail_l gate4_l gate6_l gate8_l foot8_l foot9_l VBT}
set right_trunks {tail_r gate4_r gate6_r gate8_r foot8_r foot9_r gate10 OUT}
set centre_trunks {INN -1.2 INP 1.2}
set ports {VDD VSS INP INN OUT VBT}

# Track order inside a channel
set net_order {VDD VSS VBT tail_l tail_r INN INP gate4_l gate4_r gate6_l gate6_r gate8_l gate8_r foot8_l foot8_r foot9_l foot9_r gate10 OUT}

# Rows with a tie strip in the channel above them, which keeps every PMOS
# diffusion within 20 um of a well tie (LU.a) and every NMOS diffusion within
# 20 um of a substrate tie (LU.b)
set tie_rows {1 3 6}

# Draw the rows, channels and trunks
set core ncm_amplifier
source [file join [file dirname [info script]] ncm_rows.tcl]
