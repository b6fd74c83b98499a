# Four-step NCM amplifier core layout

# Unit sizes: type, total w and l in um, fingers
array set family {
    tail   {pmos 3.6 2 1}
    input  {pmos 6 0.9 1}
    output {pmos 6 2 1}
    mirror {nmos 6 6 1}
    upper  {nmos 8 1.5 1}
    lower  {nmos 24 0.2 1}
}

# Units: name prefix, count, family, drain, gate, source
set groups {
    xtail_l         13 tail   tail_l       VBT      VDD
    xtail_r         13 tail   tail_r       VBT      VDD
    xm1_l            1 input  first_l      INP      tail_l
    xm2_l            3 input  second_l     INN      tail_l
    xm3_l            5 input  third_l      INP      tail_l
    xm4_l            4 input  last_l       INN      tail_l
    xm1_r            1 input  first_r      INN      tail_r
    xm2_r            3 input  second_r     INP      tail_r
    xm3_r            5 input  third_r      INN      tail_r
    xm4_r            4 input  last_r       INP      tail_r
    xpdiode         12 output pgate        pgate    VDD
    xpout           12 output OUT          pgate    VDD
    xfirst_diode_l   1 mirror first_l      first_l  VSS
    xfirst_copy_l    1 mirror second_l     first_l  VSS
    xsecond_diode_l  2 mirror second_l     second_l VSS
    xsecond_copy_l   2 mirror third_l      second_l VSS
    xthird_diode_l   3 mirror third_l      third_l  VSS
    xthird_copy_l    3 mirror last_l       third_l  VSS
    xfirst_diode_r   1 mirror first_r      first_r  VSS
    xfirst_copy_r    1 mirror second_r     first_r  VSS
    xsecond_diode_r  2 mirror second_r     second_r VSS
    xsecond_copy_r   2 mirror third_r      second_r VSS
    xthird_diode_r   3 mirror third_r      third_r  VSS
    xthird_copy_r    3 mirror last_r       third_r  VSS
    xlast_diode_l    1 upper  last_l       last_l   diode_foot_l
    xout_l          12 upper  pgate        last_l   out_foot_l
    xlast_foot_l     1 lower  diode_foot_l last_l   VSS
    xout_foot_l     12 lower  out_foot_l   last_l   VSS
    xlast_diode_r    1 upper  last_r       last_r   diode_foot_r
    xout_r          12 upper  OUT          last_r   out_foot_r
    xlast_foot_r     1 lower  diode_foot_r last_r   VSS
    xout_foot_r     12 lower  out_foot_r   last_r   VSS
}

# Rows from top to bottom: region, side of the drain and source wires, slots
# Every row is centred on x = 0 and each group below has its centroid on the
# array centre line. A group with one unit sits in the middle of its row.
# The second tail and input rows repeat the first with the halves swapped,
# which puts both halves of every input sub-device on the centre line. The
# nested mirrors take four rows, left, right, right and left, so both halves
# also share their centroid across the rows.
set rows {
    pmos north {dummy:tail xtail_l1 xtail_r1 xtail_l2 xtail_r2 xtail_l3 xtail_r3 xtail_l4
                xtail_r4 xtail_l5 xtail_r5 xtail_l6 xtail_r6 xtail_l7 dummy:tail}
    pmos north {dummy:input xm4_l1 xm3_l1 xm4_r1 xm2_l1 xm3_r1 xm3_l2 xm1_l1
                xm2_r1 xm2_l2 xm3_r2 xm4_l2 xm3_r3 xm4_r2 dummy:input}
    pmos south {dummy:input xm4_r3 xm3_r4 xm4_l3 xm2_r2 xm3_l3 xm3_r5 xm1_r1
                xm2_l3 xm2_r3 xm3_l4 xm4_r4 xm3_l5 xm4_l4 dummy:input}
    pmos south {dummy:tail xtail_r7 xtail_l8 xtail_r8 xtail_l9 xtail_r9 xtail_l10 xtail_r10
                xtail_l11 xtail_r11 xtail_l12 xtail_r12 xtail_l13 xtail_r13 dummy:tail}
    pmos north {dummy:output xpdiode1 xpout1 xpout2 xpdiode2 xpdiode3 xpout3
                xpout4 xpdiode4 xpdiode5 xpout5 xpout6 xpdiode6 dummy:output}
    pmos south {dummy:output xpout7 xpdiode7 xpdiode8 xpout8 xpout9 xpdiode9
                xpdiode10 xpout10 xpout11 xpdiode11 xpdiode12 xpout12 dummy:output}
    nmos north {dummy:mirror xsecond_diode_l1 xthird_diode_l1 xthird_copy_l1 xfirst_diode_l1
                xthird_diode_l2 xthird_copy_l2 xsecond_diode_l2 dummy:mirror}
    nmos south {dummy:mirror xsecond_diode_r1 xthird_copy_r1 xthird_diode_r1 xfirst_diode_r1
                xthird_copy_r2 xthird_diode_r2 xsecond_diode_r2 dummy:mirror}
    nmos north {dummy:mirror xsecond_copy_r1 xthird_diode_r3 xfirst_copy_r1 xthird_copy_r3
                xsecond_copy_r2 dummy:mirror}
    nmos south {dummy:mirror xsecond_copy_l1 xthird_copy_l3 xfirst_copy_l1 xthird_diode_l3
                xsecond_copy_l2 dummy:mirror}
    nmos north {dummy:upper xout_l1 xout_l2 xout_l3 xout_l4 xout_l5 xout_l6 xlast_diode_l1
                xout_l7 xout_l8 xout_l9 xout_l10 xout_l11 xout_l12 dummy:upper}
    nmos south {dummy:lower xout_foot_l1 xout_foot_l2 xout_foot_l3 xout_foot_l4 xout_foot_l5
                xout_foot_l6 xlast_foot_l1 xout_foot_l7 xout_foot_l8 xout_foot_l9 xout_foot_l10
                xout_foot_l11 xout_foot_l12 dummy:lower}
    nmos north {dummy:lower xout_foot_r1 xout_foot_r2 xout_foot_r3 xout_foot_r4 xout_foot_r5
                xout_foot_r6 xlast_foot_r1 xout_foot_r7 xout_foot_r8 xout_foot_r9 xout_foot_r10
                xout_foot_r11 xout_foot_r12 dummy:lower}
    nmos south {dummy:upper xout_r1 xout_r2 xout_r3 xout_r4 xout_r5 xout_r6 xlast_diode_r1
                xout_r7 xout_r8 xout_r9 xout_r10 xout_r11 xout_r12 dummy:upper}
}

# Vertical Metal4 trunks: left of the array, right of it, or at its centre
set left_trunks {tail_l first_l second_l third_l last_l diode_foot_l out_foot_l VBT}
set right_trunks {tail_r first_r second_r third_r last_r diode_foot_r out_foot_r pgate OUT}
set centre_trunks {INN -1.2 INP 1.2}
set ports {VDD VSS INP INN OUT VBT}

# Track order inside a channel
set net_order {VDD VSS VBT tail_l tail_r INN INP first_l first_r second_l second_r third_l third_r
    last_l last_r diode_foot_l diode_foot_r out_foot_l out_foot_r pgate OUT}

# Rows with a tie strip in the channel above them, which keeps every PMOS
# diffusion within 20 um of a well tie (LU.a) and every NMOS diffusion within
# 20 um of a substrate tie (LU.b)
set tie_rows {1 3 5 8 10 11 12 13}

# Draw the rows, channels and trunks
set core ncm4_amplifier
source [file join [file dirname [info script]] ncm_rows.tcl]
