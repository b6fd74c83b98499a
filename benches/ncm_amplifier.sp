* ncm amplifier buffer bench

* Set range and bias scale
.param fast=0 iscale=1 cload=100p
.param iunit={iscale*(fast == 1 ? 2.1e-6 : 0.21e-6)}
.param hold={fast == 1 ? 50e-6 : 400e-6}
.param inmid={vdd/4}

* Mark the plateau length for the control block
vhold hold 0 {hold}

* Supply the amplifier through its own meter
vsupply vdd 0 {vdd}
vmeter vdd vdd_amp 0

* Bias the tails from one tail unit as a diode
* The reference follows temperature as the beta multiplier does, 0.6 times
* nominal at -20 C and 1.8 times at 85 C, and iscale trims it further.
bbias vbt 0 i = {iunit}*(temper < 27 ? 1 + 0.0085*(temper - 27) : 1 + 0.0138*(temper - 27))
xbias vbt vbt vdd vdd sg13_lv_pmos w=8u l=2u
cw_vbt vbt 0 5f

* Step the input from mid-supply output through the three checkpoints
vin source 0 pwl(0 {inmid} {hold} {inmid} {hold+1u} 0.1 {2*hold} 0.1 {2*hold+1u} 0.25 {3*hold} 0.25 {3*hold+1u} 0.4 {4*hold} 0.4)
xrin source inp 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt

* Close the loop as a gain-of-two buffer
x1 vdd_amp 0 inp inn out vbt ncm_amplifier
vinject inn fb dc 0 ac 1
vbreak top out dc 0 ac 0
cload out 0 {cload}

* Divide with two equal economy legs of 18 rhigh units
xtop1 top t1 0 rhigh w=0.5u l=28u
xtop2 t1 t2 0 rhigh w=0.5u l=28u
xtop3 t2 t3 0 rhigh w=0.5u l=28u
xtop4 t3 t4 0 rhigh w=0.5u l=28u
xtop5 t4 t5 0 rhigh w=0.5u l=28u
xtop6 t5 t6 0 rhigh w=0.5u l=28u
xtop7 t6 t7 0 rhigh w=0.5u l=28u
xtop8 t7 t8 0 rhigh w=0.5u l=28u
xtop9 t8 t9 0 rhigh w=0.5u l=28u
xtop10 t9 t10 0 rhigh w=0.5u l=28u
xtop11 t10 t11 0 rhigh w=0.5u l=28u
xtop12 t11 t12 0 rhigh w=0.5u l=28u
xtop13 t12 t13 0 rhigh w=0.5u l=28u
xtop14 t13 t14 0 rhigh w=0.5u l=28u
xtop15 t14 t15 0 rhigh w=0.5u l=28u
xtop16 t15 t16 0 rhigh w=0.5u l=28u
xtop17 t16 t17 0 rhigh w=0.5u l=28u
xtop18 t17 fb 0 rhigh w=0.5u l=28u
xbottom1 fb b1 0 rhigh w=0.5u l=28u
xbottom2 b1 b2 0 rhigh w=0.5u l=28u
xbottom3 b2 b3 0 rhigh w=0.5u l=28u
xbottom4 b3 b4 0 rhigh w=0.5u l=28u
xbottom5 b4 b5 0 rhigh w=0.5u l=28u
xbottom6 b5 b6 0 rhigh w=0.5u l=28u
xbottom7 b6 b7 0 rhigh w=0.5u l=28u
xbottom8 b7 b8 0 rhigh w=0.5u l=28u
xbottom9 b8 b9 0 rhigh w=0.5u l=28u
xbottom10 b9 b10 0 rhigh w=0.5u l=28u
xbottom11 b10 b11 0 rhigh w=0.5u l=28u
xbottom12 b11 b12 0 rhigh w=0.5u l=28u
xbottom13 b12 b13 0 rhigh w=0.5u l=28u
xbottom14 b13 b14 0 rhigh w=0.5u l=28u
xbottom15 b14 b15 0 rhigh w=0.5u l=28u
xbottom16 b15 b16 0 rhigh w=0.5u l=28u
xbottom17 b16 b17 0 rhigh w=0.5u l=28u
xbottom18 b17 0 0 rhigh w=0.5u l=28u
cw_fb fb 0 20f

* Add the fast legs of two units each, which bring both legs to one tenth
.if (fast == 1)
xfasttop1 top f1 0 rhigh w=0.5u l=28u
xfasttop2 f1 fb 0 rhigh w=0.5u l=28u
xfastbottom1 fb f2 0 rhigh w=0.5u l=28u
xfastbottom2 f2 0 0 rhigh w=0.5u l=28u
.endif

.options method=gear reltol=1e-4

.control
set num_threads=1

* Read the plateau length from its marker source
op
let hold_vector = v(hold)
set hold = $&hold_vector
let out_op = v(out)
set out_op = $&out_op

* Sum the gate capacitance of the seven input units on INN
let cinn = @n.x1.xm1_l1.nsg13_lv_pmos[cgg] + @n.x1.xm1_l2.nsg13_lv_pmos[cgg]
let cinn = cinn + @n.x1.xm3_l1.nsg13_lv_pmos[cgg] + @n.x1.xm3_l2.nsg13_lv_pmos[cgg]
let cinn = cinn + @n.x1.xm3_l3.nsg13_lv_pmos[cgg]
let cinn = cinn + @n.x1.xm2_r1.nsg13_lv_pmos[cgg] + @n.x1.xm2_r2.nsg13_lv_pmos[cgg]
let cinn_ff = cinn*1e15
set cinn_ff = $&cinn_ff

* Estimate the last-mirror and output-mirror poles from their diodes
* The stacked M8 diode conducts the lower half's gm plus its gds times the
* foot voltage, which the upper half sets from the gate.
let gm_upper = @n.x1.xm8_l1.nsg13_lv_nmos[gm] + @n.x1.xm8_l1.nsg13_lv_nmos[gds]
let foot_share = (gm_upper - @n.x1.xm8s_l1.nsg13_lv_nmos[gm])/(gm_upper + @n.x1.xm8_l1.nsg13_lv_nmos[gmb] + @n.x1.xm8s_l1.nsg13_lv_nmos[gds])
let gm_m8 = @n.x1.xm8s_l1.nsg13_lv_nmos[gm] + @n.x1.xm8s_l1.nsg13_lv_nmos[gds]*foot_share
let cgate8 = @n.x1.xm8_l1.nsg13_lv_nmos[cgg] + @n.x1.xm8s_l1.nsg13_lv_nmos[cgg]
let cgate8 = cgate8 + 4*(@n.x1.xm9_l1.nsg13_lv_nmos[cgg] + @n.x1.xm9s_l1.nsg13_lv_nmos[cgg])
let pole_m8 = gm_m8/(2*pi*cgate8)/1e6
let cgate10 = 8*@n.x1.xm10_d1.nsg13_lv_pmos[cgg]
let pole_m10 = 4*@n.x1.xm10_d1.nsg13_lv_pmos[gm]/(2*pi*cgate10)/1e6
set pole_m8 = $&pole_m8
set pole_m10 = $&pole_m10

* Break the loop at the INN gate and take the gain at 1 Hz
ac lin 1 1 1
let loop_gain = -v(fb)/v(inn)
let beta = v(fb)/v(out)
let gain_ac = mag(loop_gain/beta)
let gain_op_db = db(gain_ac)
let beta_op = mag(beta)
set gain_op_db = $&gain_op_db
set beta_op = $&beta_op

* Break the loop at OUT ahead of the divider for the crossover and margin
alter vinject ac = 0
alter vbreak ac = 1
ac dec 50 1k 100meg
let loop_out = -v(out)/v(top)
let loop_mag = mag(loop_out)
let loop_phase = 180/pi*cph(loop_out)
let fc = 0
let phase_c = 1e99
meas ac fc when loop_mag=1 fall=1
meas ac phase_c find loop_phase at=fc
let pm = 180 + phase_c
set have_fc = 0
if fc > 0 & phase_c < 1e90
  set have_fc = 1
  let fc_khz = fc/1e3
  set fc_khz = $&fc_khz
  set pm_deg = $&pm
end

* Step the input and record the settled points
save v(out) v(source) v(vdd_amp) v(x1.tail_l) v(x1.tail_r) i(vmeter)
+ @n.x1.xm8_l1.nsg13_lv_nmos[ids] @n.x1.xm8_r1.nsg13_lv_nmos[ids]
+ @n.x1.xtail_l1.nsg13_lv_pmos[ids] @n.x1.xtail_r1.nsg13_lv_pmos[ids]
+ @n.x1.xm1_l1.nsg13_lv_pmos[vds] @n.x1.xm1_l1.nsg13_lv_pmos[vdss]
+ @n.x1.xm2_l1.nsg13_lv_pmos[vds] @n.x1.xm2_l1.nsg13_lv_pmos[vdss]
+ @n.x1.xm3_l1.nsg13_lv_pmos[vds] @n.x1.xm3_l1.nsg13_lv_pmos[vdss]
+ @n.x1.xm1_r1.nsg13_lv_pmos[vds] @n.x1.xm1_r1.nsg13_lv_pmos[vdss]
+ @n.x1.xm2_r1.nsg13_lv_pmos[vds] @n.x1.xm2_r1.nsg13_lv_pmos[vdss]
+ @n.x1.xm3_r1.nsg13_lv_pmos[vds] @n.x1.xm3_r1.nsg13_lv_pmos[vdss]
+ @n.x1.xm9_l1.nsg13_lv_nmos[vds] @n.x1.xm9_l1.nsg13_lv_nmos[vdss]
+ @n.x1.xm9_r1.nsg13_lv_nmos[vds] @n.x1.xm9_r1.nsg13_lv_nmos[vdss]
let tstop = 4*$hold
let tmax = $hold/200
tran $&tmax $&tstop

* Measure each plateau just before the next edge
let ok = 1
let worst_ratio = 1e9
foreach k 1 2 3 4
  let tk = $k*$hold - 1e-6
  let out_k = 1e99
  let in_k = 1e99
  let m8l_k = 1e99
  let m8r_k = 1e99
  let unitl_k = 1e99
  let unitr_k = 1e99
  meas tran out_k find v(out) at=$&tk
  meas tran in_k find v(source) at=$&tk
  meas tran m8l_k find @n.x1.xm8_l1.nsg13_lv_nmos[ids] at=$&tk
  meas tran m8r_k find @n.x1.xm8_r1.nsg13_lv_nmos[ids] at=$&tk
  meas tran unitl_k find @n.x1.xtail_l1.nsg13_lv_pmos[ids] at=$&tk
  meas tran unitr_k find @n.x1.xtail_r1.nsg13_lv_pmos[ids] at=$&tk
  if out_k > 1e90 | in_k > 1e90 | m8l_k > 1e90 | m8r_k > 1e90 | unitl_k > 1e90 | unitr_k > 1e90
    let ok = 0
  else
    let error_mv = 1e3*(out_k - 2*in_k)
    let ratio_l = abs(m8l_k/unitl_k)
    let ratio_r = abs(m8r_k/unitr_k)
    echo "checkpoint $k: in = $&in_k out = $&out_k m8 left = $&ratio_l m8 right = $&ratio_r"
    if $k > 1
      let worst_ratio = min(worst_ratio, min(ratio_l, ratio_r))
    end
    if $k = 1
      let out_mid = out_k
      let idd_k = 1e99
      meas tran idd_k find i(vmeter) at=$&tk
      if idd_k < 1e90
        let idd_amp_ua = 1e6*idd_k
        echo "idd_amp_ua = $&idd_amp_ua"
      else
        let ok = 0
      end
    end
    if $k = 2
      echo "error_100_mv = $&error_mv"
      let vds_m1_l1 = 1e99
      let vdss_m1_l1 = 1e99
      meas tran vds_m1_l1 find @n.x1.xm1_l1.nsg13_lv_pmos[vds] at=$&tk
      meas tran vdss_m1_l1 find @n.x1.xm1_l1.nsg13_lv_pmos[vdss] at=$&tk
      let vds_m1_r1 = 1e99
      let vdss_m1_r1 = 1e99
      meas tran vds_m1_r1 find @n.x1.xm1_r1.nsg13_lv_pmos[vds] at=$&tk
      meas tran vdss_m1_r1 find @n.x1.xm1_r1.nsg13_lv_pmos[vdss] at=$&tk
      let vds_m2_l1 = 1e99
      let vdss_m2_l1 = 1e99
      meas tran vds_m2_l1 find @n.x1.xm2_l1.nsg13_lv_pmos[vds] at=$&tk
      meas tran vdss_m2_l1 find @n.x1.xm2_l1.nsg13_lv_pmos[vdss] at=$&tk
      let vds_m2_r1 = 1e99
      let vdss_m2_r1 = 1e99
      meas tran vds_m2_r1 find @n.x1.xm2_r1.nsg13_lv_pmos[vds] at=$&tk
      meas tran vdss_m2_r1 find @n.x1.xm2_r1.nsg13_lv_pmos[vdss] at=$&tk
      let vds_m3_l1 = 1e99
      let vdss_m3_l1 = 1e99
      meas tran vds_m3_l1 find @n.x1.xm3_l1.nsg13_lv_pmos[vds] at=$&tk
      meas tran vdss_m3_l1 find @n.x1.xm3_l1.nsg13_lv_pmos[vdss] at=$&tk
      let vds_m3_r1 = 1e99
      let vdss_m3_r1 = 1e99
      meas tran vds_m3_r1 find @n.x1.xm3_r1.nsg13_lv_pmos[vds] at=$&tk
      meas tran vdss_m3_r1 find @n.x1.xm3_r1.nsg13_lv_pmos[vdss] at=$&tk
      let vds_m9_l1 = 1e99
      let vdss_m9_l1 = 1e99
      meas tran vds_m9_l1 find @n.x1.xm9_l1.nsg13_lv_nmos[vds] at=$&tk
      meas tran vdss_m9_l1 find @n.x1.xm9_l1.nsg13_lv_nmos[vdss] at=$&tk
      let vds_m9_r1 = 1e99
      let vdss_m9_r1 = 1e99
      meas tran vds_m9_r1 find @n.x1.xm9_r1.nsg13_lv_nmos[vds] at=$&tk
      meas tran vdss_m9_r1 find @n.x1.xm9_r1.nsg13_lv_nmos[vdss] at=$&tk
      let vds_all = vds_m1_l1 + vds_m1_r1 + vds_m2_l1 + vds_m2_r1 + vds_m3_l1 + vds_m3_r1 + vds_m9_l1 + vds_m9_r1
      let vdss_all = vdss_m1_l1 + vdss_m1_r1 + vdss_m2_l1 + vdss_m2_r1 + vdss_m3_l1 + vdss_m3_r1 + vdss_m9_l1 + vdss_m9_r1
      if vds_all > 1e90 | vdss_all > 1e90
        let ok = 0
      else
        let margin_m1_mv = 1e3*min(vds_m1_l1 - vdss_m1_l1, vds_m1_r1 - vdss_m1_r1)
        let margin_m2_mv = 1e3*min(vds_m2_l1 - vdss_m2_l1, vds_m2_r1 - vdss_m2_r1)
        let margin_m3_mv = 1e3*min(vds_m3_l1 - vdss_m3_l1, vds_m3_r1 - vdss_m3_r1)
        let margin_m9_mv = 1e3*min(vds_m9_l1 - vdss_m9_l1, vds_m9_r1 - vdss_m9_r1)
        echo "margin_m1_mv = $&margin_m1_mv"
        echo "margin_m2_mv = $&margin_m2_mv"
        echo "margin_m3_mv = $&margin_m3_mv"
        echo "margin_m9_mv = $&margin_m9_mv"
      end
    end
    if $k = 3
      echo "error_250_mv = $&error_mv"
    end
    if $k = 4
      echo "error_400_mv = $&error_mv"
      let supply_k = 1e99
      let tail_l_k = 1e99
      let tail_r_k = 1e99
      meas tran supply_k find v(vdd_amp) at=$&tk
      meas tran tail_l_k find v(x1.tail_l) at=$&tk
      meas tran tail_r_k find v(x1.tail_r) at=$&tk
      if supply_k > 1e90 | tail_l_k > 1e90 | tail_r_k > 1e90
        let ok = 0
      else
        let tail_vsd_mv = 1e3*(supply_k - max(tail_l_k, tail_r_k))
        let input_vsg_mv = 1e3*(max(tail_l_k, tail_r_k) - in_k)
        echo "tail_vsd_mv = $&tail_vsd_mv"
        echo "input_vsg_mv = $&input_vsg_mv"
      end
    end
  end
end

* Trust the AC gain only where the operating point matches the transient
if ok = 1
  echo "ratio_m8_min = $&worst_ratio"
  let op_shift_mv = 1e3*abs($out_op - out_mid)
  echo "op_shift_mv = $&op_shift_mv"
  if op_shift_mv < 5
    echo "gain_db = $gain_op_db"
    echo "beta = $beta_op"
    echo "cinn_ff = $cinn_ff"
    echo "pole_m8_mhz = $pole_m8"
    echo "pole_m10_mhz = $pole_m10"
    if $have_fc = 1
      echo "fc_khz = $fc_khz"
      echo "pm_deg = $pm_deg"
    end
  end
end
.endc

.end
