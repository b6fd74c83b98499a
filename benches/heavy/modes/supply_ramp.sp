* balnest_heavy EN during a 1 us supply ramp
.include ../../../circuits/balnest_heavy.sp
.param cload=10n

* DAC input and fast-range RANGE, off the metered supplies
vin in 0 0.4
vrange range_drive 0 pwl(0 0 1u {vdd})

* EN rising halfway up the ramp, then following the supply
vdd_start vdd_start 0 pwl(0 0 1u {vdd})
ven_start en_drive_start 0 pwl(0 0 0.5u 0 0.51u {0.51 * vdd} 1u {vdd})
xren_start en_drive_start en_start 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xrrange_start range_drive range_start 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xrsource_start in in_start 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xstart vdd_start 0 in_start out_start range_start en_start balnest_heavy
cw_en_start en_start 0 20f
cw_range_start range_start 0 20f
cl_start out_start 0 {cload}

* EN held low through the ramp
vdd_held vdd_held 0 pwl(0 0 1u {vdd})
ven_held en_drive_held 0 0
xren_held en_drive_held en_held 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xrrange_held range_drive range_held 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xrsource_held in in_held 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xheld vdd_held 0 in_held out_held range_held en_held balnest_heavy
cw_en_held en_held 0 20f
cw_range_held range_held 0 20f
cl_held out_held 0 {cload}

.control
save i(vdd_held) v(out_start) v(out_held)
save @n.xstart.xreference.xp_diode.nsg13_lv_pmos[ids] @n.xheld.xreference.xp_diode.nsg13_lv_pmos[ids]
echo "supply_ramp: 1 us ramp, EN of one buffer rising at 0.5 us, 800 us run"
tran 0.1u 800u 0 2u

* Times count from the middle of the EN edge
let edge = 0.505u

* Each reading starts at a value that no measure gives, because a failed
* measure keeps the old value; a reading with one left prints nothing.
let start_time = 1e30
let final = 1e30
let before = 1e30
let entry_time = 1e30
let held_reference = 1e30
let held_out = 1e30
let held_supply = 1e30

* Read the start of the buffer with EN high
meas tran start_time when @n.xstart.xreference.xp_diode.nsg13_lv_pmos[ids]=0.1u rise=1
if start_time lt 1e29
  let ramp_start_us = 1e6 * (start_time - edge)
  echo "ramp_start_us = $&ramp_start_us"
end
meas tran final find v(out_start) at=800u
meas tran before find v(out_start) at=780u
if final lt 1e29 and before lt 1e29
  let band_error = abs(v(out_start) - final)
  meas tran entry_time when band_error=8m cross=last
  if entry_time lt 1e29 and abs(final - before) le 0.001 and abs(final - 0.8) le 0.05
    let ramp_wake_us = 1e6 * (entry_time - edge)
    echo "ramp_wake_us = $&ramp_wake_us"
  else
    echo "supply_ramp: the buffer with EN high did not settle at 0.8 V"
  end
end

* Read the buffer held off
meas tran held_reference max @n.xheld.xreference.xp_diode.nsg13_lv_pmos[ids] from=0 to=800u
meas tran held_out max v(out_held) from=0 to=800u
meas tran held_supply avg i(vdd_held) from=750u to=800u
if held_reference lt 1e29
  let ramp_held_reference_na = 1e9 * abs(held_reference)
  echo "ramp_held_reference_na = $&ramp_held_reference_na"
end
if held_out lt 1e29
  let ramp_held_out_mv = 1e3 * abs(held_out)
  echo "ramp_held_out_mv = $&ramp_held_out_mv"
end
if held_supply lt 1e29
  let ramp_held_supply_na = 1e9 * abs(held_supply)
  echo "ramp_held_supply_na = $&ramp_held_supply_na"
end
.endc
.end
