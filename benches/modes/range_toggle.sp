* balnest RANGE toggled in power-down
.include ../../circuits/balnest.sp
.param cload=100p

* DAC input and RANGE, shared by both buffers
* RANGE rises at 300 us and 500 us and falls at 400 us and 600 us.
vin in 0 0.4
vrange range_drive 0 pwl(0 0 300u 0 300.01u {vdd} 400u {vdd} 400.01u 0 500u 0 500.01u {vdd} 600u {vdd} 600.01u 0)

* EN driven low
vdd_low vdd_low 0 pwl(0 0 10u {vdd})
ven_low en_drive_low 0 0
xren_low en_drive_low en_low 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xrrange_low range_drive range_low 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xrsource_low in in_low 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xlow vdd_low 0 in_low out_low range_low en_low balnest
cw_en_low en_low 0 20f
cw_range_low range_low 0 20f
cl_low out_low 0 {cload}

* EN open
vdd_open vdd_open 0 pwl(0 0 10u {vdd})
xrrange_open range_drive range_open 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xrsource_open in in_open 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xopen vdd_open 0 in_open out_open range_open en_open balnest
cw_en_open en_open 0 20f
cw_range_open range_open 0 20f
cl_open out_open 0 {cload}

.control
save i(vdd_low) i(vdd_open) v(out_low) v(out_open)
echo "range_toggle: both buffers off, RANGE toggled from 300 us to 700 us"
tran 1u 700u 0 2u

* Each reading starts at a value that no measure gives, because a failed
* measure keeps the old value; a buffer with one left prints nothing.
let worst = 0
let windows_read = 0
foreach c low open
  let peak_$c = 1e30
  meas tran peak_$c min i(vdd_$c) from=300u to=700u
  let peak = peak_$c
  if peak lt 1e29
    let peak_ua = -1e6 * peak
    echo "toggle_peak_{$c}_ua = $&peak_ua"
  end

  * Average each 100 us after an edge, the edge's charge included
  let after_rise_$c = 1e30
  let after_fall_$c = 1e30
  let after_second_rise_$c = 1e30
  let after_second_fall_$c = 1e30
  meas tran after_rise_$c avg i(vdd_$c) from=300u to=400u
  meas tran after_fall_$c avg i(vdd_$c) from=400u to=500u
  meas tran after_second_rise_$c avg i(vdd_$c) from=500u to=600u
  meas tran after_second_fall_$c avg i(vdd_$c) from=600u to=700u
  foreach window after_rise after_fall after_second_rise after_second_fall
    let average = {$window}_$c
    if average lt 1e29
      let average_na = 1e9 * abs(average)
      echo "toggle_{$c}_{$window}_na = $&average_na"
      let worst = max(worst, average_na)
      let windows_read = windows_read + 1
    end
  end
end

if windows_read eq 8
  let toggle_supply_na = worst
  echo "toggle_supply_na = $&toggle_supply_na"
end
.endc
.end
