* balnest EN falling during a 0.3 V output step
.include ../../circuits/balnest.sp
.param cload=1n

* Supply
vdd vdd 0 {vdd}

* Step up from 0.5 V to 0.8 V, EN falling 3 us into it
vin_up in_up 0 pwl(0 0.25 30u 0.25 30.01u 0.4)
ven_up en_drive_up 0 pwl(0 {vdd} 33u {vdd} 33.01u 0)
xren_up en_drive_up en_up 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xrrange_up vdd range_up 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xrsource_up in_up in_buffer_up 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xup vdd 0 in_buffer_up out_up range_up en_up balnest
cw_en_up en_up 0 20f
cw_range_up range_up 0 20f
cl_up out_up 0 {cload}

* Step down from 0.8 V to 0.5 V, EN falling 3 us into it
vin_down in_down 0 pwl(0 0.4 30u 0.4 30.01u 0.25)
ven_down en_drive_down 0 pwl(0 {vdd} 33u {vdd} 33.01u 0)
xren_down en_drive_down en_down 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xrrange_down vdd range_down 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xrsource_down in_down in_buffer_down 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xdown vdd 0 in_buffer_down out_down range_down en_down balnest
cw_en_down en_down 0 20f
cw_range_down range_down 0 20f
cl_down out_down 0 {cload}

* Start OUT at its running values
.ic v(out_up)=0.5 v(out_down)=0.8

.control
save v(vdd) v(out_up) v(out_down) v(xup.xamplifier.foot9_r) v(xdown.xamplifier.foot9_r)
save @n.xup.xreference.xp_diode.nsg13_lv_pmos[ids] @n.xdown.xreference.xp_diode.nsg13_lv_pmos[ids]
echo "en_fall_step: IN steps at 30 us, EN falls at 33 us, 400 us run after it"
tran 0.1u 433u 0 1u

* Times count from the middle of the falling EN edge
let edge = 33.005u

* Each reading starts at a value that no measure gives, because a failed
* measure keeps the old value; a reading with one left prints nothing.
foreach c up down
  let run_out_$c = 1e30
  let run_ref_$c = 1e30
  let edge_out_$c = 1e30
  let out_low_$c = 1e30
  let out_high_$c = 1e30
  let foot_low_$c = 1e30
  let end_out_$c = 1e30
  let under_$c = 1e30

  * Check the running value before the step
  meas tran run_out_$c find v(out_$c) at=29u
  meas tran run_ref_$c find @n.x{$c}.xreference.xp_diode.nsg13_lv_pmos[ids] at=29u
  let run_out = run_out_$c
  let run_ref = run_ref_$c
  let ran = 0
  if run_out lt 1e29 and run_ref lt 1e29
    if run_ref ge 0.1u
      let ran = 1
    end
  end
  meas tran edge_out_$c find v(out_$c) at=33u
  let edge_out = edge_out_$c
  if ran eq 1 and edge_out lt 1e29
    echo "step_edge_{$c}_v = $&edge_out"
    if abs(edge_out - run_out) lt 0.02 or abs(edge_out - 1.3 + run_out) lt 0.02
      echo "en_fall_step: EN fell outside the step of $c"
      let ran = 0
    end
  else
    let ran = 0
    echo "en_fall_step: $c was not running before the step"
  end

  * Read the most forward junction at OUT and in the NMOS output stack
  * A reverse-biased junction counts as 0, so the figure never passes by its sign.
  let over_supply_$c = v(out_$c) - v(vdd)
  meas tran out_low_$c min v(out_$c) from=0 to=433u
  meas tran out_high_$c max over_supply_$c from=0 to=433u
  meas tran foot_low_$c min v(x{$c}.xamplifier.foot9_r) from=0 to=433u
  let out_low = out_low_$c
  let out_high = out_high_$c
  let foot_low = foot_low_$c
  if ran eq 1 and out_low lt 1e29 and out_high lt 1e29 and foot_low lt 1e29
    let out_low_mv = 1e3 * out_low
    let out_over_mv = 1e3 * out_high
    let foot_low_mv = 1e3 * foot_low
    echo "step_out_lowest_{$c}_mv = $&out_low_mv"
    echo "step_out_over_supply_{$c}_mv = $&out_over_mv"
    echo "step_foot_lowest_{$c}_mv = $&foot_low_mv"
    let forward = max(0, max(-out_low, max(out_high, -foot_low)))
    let forward_mv = 1e3 * forward
    echo "step_forward_{$c}_mv = $&forward_mv"
  end

  * Read the last fall of OUT through 10 mV
  meas tran end_out_$c find v(out_$c) at=433u
  meas tran under_$c when v(out_$c)=10m cross=last
  let end_out = end_out_$c
  let under = under_$c
  if ran eq 1 and under lt 1e29 and end_out le 0.01
    let discharge_us = 1e6 * (under - edge)
    echo "step_discharge_{$c}_us = $&discharge_us"
  end
end
.endc
.end
