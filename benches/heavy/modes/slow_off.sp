* balnest_heavy off current 10 ms after EN falls
.include ../../../circuits/balnest_heavy.sp
.param cload=10n

* DAC input and fast-range RANGE, off the metered supplies
vin in 0 0.4
vrange range_drive 0 {vdd}

* Fast range
vdd_fast vdd_fast 0 {vdd}
ven_fast en_drive_fast 0 pwl(0 {vdd} 20u {vdd} 20.01u 0)
xren_fast en_drive_fast en_fast 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xrrange_fast range_drive range_fast 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xrsource_fast in in_fast 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xfast vdd_fast 0 in_fast out_fast range_fast en_fast balnest_heavy
cw_en_fast en_fast 0 20f
cw_range_fast range_fast 0 20f
cl_fast out_fast 0 {cload}

* Economy range
vdd_economy vdd_economy 0 {vdd}
ven_economy en_drive_economy 0 pwl(0 {vdd} 20u {vdd} 20.01u 0)
xren_economy en_drive_economy en_economy 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xrrange_economy range_economy 0 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xrsource_economy in in_economy 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xeconomy vdd_economy 0 in_economy out_economy range_economy en_economy balnest_heavy
cw_en_economy en_economy 0 20f
cw_range_economy range_economy 0 20f
cl_economy out_economy 0 {cload}

* Start OUT at its running value
.ic v(out_fast)=0.8 v(out_economy)=0.8

.control
save i(vdd_fast) i(vdd_economy) v(out_fast) v(out_economy)
save v(xfast.xreference.detect) v(xeconomy.xreference.detect)
save @n.xfast.xreference.xp_diode.nsg13_lv_pmos[ids] @n.xeconomy.xreference.xp_diode.nsg13_lv_pmos[ids]
echo "slow_off: EN falls at 20 us, off current read 10 ms later"
tran 1u 10.02m 0 50u

* Each reading starts at a value that no measure gives, because a failed
* measure keeps the old value; a reading with one left prints nothing.
let supply_worst = 0
let detect_worst = 0
let buffers_read = 0
foreach c fast economy
  let run_out_$c = 1e30
  let run_ref_$c = 1e30
  let off_supply_$c = 1e30
  let off_out_$c = 1e30
  let detect_$c = 1e30
  let detect_edge_$c = 1e30

  * Check that the buffer ran at 0.8 V before EN fell
  meas tran run_out_$c find v(out_$c) at=19u
  meas tran run_ref_$c find @n.x{$c}.xreference.xp_diode.nsg13_lv_pmos[ids] at=19u
  let run_out = run_out_$c
  let run_ref = run_ref_$c
  let ran = 0
  if run_out lt 1e29 and run_ref lt 1e29
    if abs(run_out - 0.8) le 0.02 and run_ref ge 0.1u
      let ran = 1
    end
  end
  if ran eq 0
    echo "slow_off: $c was not running at 0.8 V before EN fell"
  end

  * Read the supply over the last 100 us and detect from 1 us after the edge
  meas tran off_supply_$c avg i(vdd_$c) from=9.92m to=10.02m
  meas tran off_out_$c max v(out_$c) from=9.92m to=10.02m
  meas tran detect_$c max v(x{$c}.xreference.detect) from=21u to=10.02m
  meas tran detect_edge_$c max v(x{$c}.xreference.detect) from=20u to=21u
  let detect_edge = detect_edge_$c
  if detect_edge lt 1e29
    let detect_edge_mv = 1e3 * detect_edge
    echo "slow_off_detect_edge_{$c}_mv = $&detect_edge_mv"
  end
  let off_supply = off_supply_$c
  let off_out = off_out_$c
  let detect = detect_$c
  if ran eq 1 and off_supply lt 1e29 and off_out lt 0.01 and detect lt 1e29
    let supply_na = 1e9 * abs(off_supply)
    let detect_mv = 1e3 * abs(detect)
    echo "slow_off_supply_{$c}_na = $&supply_na"
    echo "slow_off_detect_{$c}_mv = $&detect_mv"
    let supply_worst = max(supply_worst, supply_na)
    let detect_worst = max(detect_worst, detect_mv)
    let buffers_read = buffers_read + 1
  end
end

if buffers_read eq 2
  let slow_off_supply_na = supply_worst
  let slow_off_detect_mv = detect_worst
  echo "slow_off_supply_na = $&slow_off_supply_na"
  echo "slow_off_detect_mv = $&slow_off_detect_mv"
end
.endc
.end
