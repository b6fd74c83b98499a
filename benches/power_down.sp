* balnest supply current in power-down
.include ../circuits/balnest.sp
.param cload=100p

* DAC input, shared by the six cases
vin in 0 0.4

* EN driven low after a run, RANGE driven low
vdd_low_low vdd_low_low 0 pwl(0 0 10u {vdd})
ven_low_low en_drive_low_low 0 pwl(0 0 10u {vdd} 100u {vdd} 100.01u 0)
xren_low_low en_drive_low_low en_low_low 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
vrange_low_low range_drive_low_low 0 0
xrrange_low_low range_drive_low_low range_low_low 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xrsource_low_low in in_low_low 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xlow_low vdd_low_low 0 in_low_low out_low_low range_low_low en_low_low balnest
cw_en_low_low en_low_low 0 20f
cw_range_low_low range_low_low 0 20f
cl_low_low out_low_low 0 {cload}

* EN driven low after a run, RANGE driven high
vdd_low_high vdd_low_high 0 pwl(0 0 10u {vdd})
ven_low_high en_drive_low_high 0 pwl(0 0 10u {vdd} 100u {vdd} 100.01u 0)
xren_low_high en_drive_low_high en_low_high 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
vrange_low_high range_drive_low_high 0 pwl(0 0 10u {vdd})
xrrange_low_high range_drive_low_high range_low_high 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xrsource_low_high in in_low_high 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xlow_high vdd_low_high 0 in_low_high out_low_high range_low_high en_low_high balnest
cw_en_low_high en_low_high 0 20f
cw_range_low_high range_low_high 0 20f
cl_low_high out_low_high 0 {cload}

* EN driven low after a run, RANGE open
vdd_low_open vdd_low_open 0 pwl(0 0 10u {vdd})
ven_low_open en_drive_low_open 0 pwl(0 0 10u {vdd} 100u {vdd} 100.01u 0)
xren_low_open en_drive_low_open en_low_open 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xrsource_low_open in in_low_open 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xlow_open vdd_low_open 0 in_low_open out_low_open range_low_open en_low_open balnest
cw_en_low_open en_low_open 0 20f
cw_range_low_open range_low_open 0 20f
cl_low_open out_low_open 0 {cload}

* EN open from power-up, RANGE driven low
vdd_open_low vdd_open_low 0 pwl(0 0 10u {vdd})
vrange_open_low range_drive_open_low 0 0
xrrange_open_low range_drive_open_low range_open_low 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xrsource_open_low in in_open_low 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xopen_low vdd_open_low 0 in_open_low out_open_low range_open_low en_open_low balnest
cw_en_open_low en_open_low 0 20f
cw_range_open_low range_open_low 0 20f
cl_open_low out_open_low 0 {cload}

* EN open from power-up, RANGE driven high
vdd_open_high vdd_open_high 0 pwl(0 0 10u {vdd})
vrange_open_high range_drive_open_high 0 pwl(0 0 10u {vdd})
xrrange_open_high range_drive_open_high range_open_high 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xrsource_open_high in in_open_high 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xopen_high vdd_open_high 0 in_open_high out_open_high range_open_high en_open_high balnest
cw_en_open_high en_open_high 0 20f
cw_range_open_high range_open_high 0 20f
cl_open_high out_open_high 0 {cload}

* EN open from power-up, RANGE open
vdd_open_open vdd_open_open 0 pwl(0 0 10u {vdd})
xrsource_open_open in in_open_open 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xopen_open vdd_open_open 0 in_open_open out_open_open range_open_open en_open_open balnest
cw_en_open_open en_open_open 0 20f
cw_range_open_open range_open_open 0 20f
cl_open_open out_open_open 0 {cload}

.control
save i(vdd_low_low) i(vdd_low_high) i(vdd_low_open) i(vdd_open_low) i(vdd_open_high) i(vdd_open_open)
save i(ven_low_low) i(ven_low_high) i(ven_low_open)
save i(vrange_low_low) i(vrange_low_high) i(vrange_open_low) i(vrange_open_high)
save v(out_low_low) v(out_low_high) v(out_low_open) v(out_open_low) v(out_open_high) v(out_open_open)
save @n.xlow_low.xreference.xp_diode.nsg13_lv_pmos[ids] @n.xlow_high.xreference.xp_diode.nsg13_lv_pmos[ids]
save @n.xlow_open.xreference.xp_diode.nsg13_lv_pmos[ids]
echo "power_down: six buffers, EN falls at 100 us in three of them"

* Run 1.9 ms past the EN edge with steps of up to 2 us
* At the slow corner the leakage paths take about 1 ms to settle after EN falls.
* With every block extracted, steps of up to 10 us stopped on a timestep too
* small at 50 us, while the buffers ran, at the slow corner.
tran 1u 2m 0 2u

* Each reading starts at a value that no measure gives, because a failed
* measure keeps the old value; a case with one left prints nothing.
let worst = 0
let cases_read = 0

* Check that the EN-low cases ran before EN fell
let ran = 1
foreach c low_low low_high low_open
  let run_ref_$c = 1e30
  let run_out_$c = 1e30
  meas tran run_ref_$c find @n.x{$c}.xreference.xp_diode.nsg13_lv_pmos[ids] at=99u
  meas tran run_out_$c find v(out_$c) at=99u
  let reference = run_ref_$c
  let output = run_out_$c
  if reference gt 1e29 or output gt 1e29
    echo "power_down: case $c has no reading before EN fell"
    let ran = 0
  else
    if reference lt 0.1u or abs(output - 0.8) gt 0.02
      echo "power_down: case $c was not running before EN fell"
      let ran = 0
    end
  end
end

* Read each case's supply current once OUT has discharged
* The two windows must agree within 5% or 0.1 nA, or a node is still moving.
foreach c low_low low_high low_open open_low open_high open_open
  let early_$c = 1e30
  let late_$c = 1e30
  let out_peak_$c = 1e30
  meas tran early_$c avg i(vdd_$c) from=1.2m to=1.6m
  meas tran late_$c avg i(vdd_$c) from=1.6m to=2m
  meas tran out_peak_$c max v(out_$c) from=1.2m to=2m
  let early = early_$c
  let late = late_$c
  let output = out_peak_$c
  if early gt 1e29 or late gt 1e29 or output gt 1e29
    echo "power_down: case $c has no current reading"
  else
    if output gt 0.01
      echo "power_down: case $c has OUT at $&output V, not discharged"
    else
      if abs(late - early) gt max(0.05 * abs(late), 0.1n)
        echo "power_down: case $c still moves from $&early A to $&late A"
      else
        let current_na = 1e9 * abs(late)
        echo "off_supply_{$c}_na = $&current_na"
        let worst = max(worst, current_na)
        let cases_read = cases_read + 1
      end
    end
  end
end

* Read the current drawn from the EN and RANGE drivers while off
foreach c low_low low_high low_open
  let en_drawn_$c = 1e30
  meas tran en_drawn_$c avg i(ven_$c) from=1.6m to=2m
  let drawn = en_drawn_$c
  if drawn lt 1e29
    let drawn_na = -1e9 * drawn
    echo "en_driver_{$c}_na = $&drawn_na"
  end
end
foreach c low_low low_high open_low open_high
  let range_drawn_$c = 1e30
  meas tran range_drawn_$c avg i(vrange_$c) from=1.6m to=2m
  let drawn = range_drawn_$c
  if drawn lt 1e29
    let drawn_na = -1e9 * drawn
    echo "range_driver_{$c}_na = $&drawn_na"
  end
end

* Take the worst of the six only when every case was read
if cases_read eq 6 and ran eq 1
  let off_supply_na = worst
  echo "off_supply_na = $&off_supply_na"
else
  echo "power_down: $&cases_read of 6 cases read, no worst figure"
end
.endc
.end
