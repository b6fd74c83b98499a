* balnest_heavy wake from power-down into 10 nF
.include ../../circuits/balnest_heavy.sp
.param cload=10n

* Supply and DAC input
* Both buffers power up with EN low and wake at 50 us, once OUT sits under 10 mV
* and the start-up chain behind its off switch has filled.
vdd vdd 0 pwl(0 0 10u {vdd})
vin in 0 0.4

* Fast range
ven_fast en_drive_fast 0 pwl(0 0 50u 0 50.01u {vdd})
xren_fast en_drive_fast en_fast 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xrrange_fast vdd range_fast 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xrsource_fast in in_fast 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xfast vdd 0 in_fast out_fast range_fast en_fast balnest_heavy
cw_en_fast en_fast 0 20f
cw_range_fast range_fast 0 20f
cl_fast out_fast 0 {cload}

* Economy range
ven_economy en_drive_economy 0 pwl(0 0 50u 0 50.01u {vdd})
xren_economy en_drive_economy en_economy 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xrrange_economy range_economy 0 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xrsource_economy in in_economy 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xeconomy vdd 0 in_economy out_economy range_economy en_economy balnest_heavy
cw_en_economy en_economy 0 20f
cw_range_economy range_economy 0 20f
cl_economy out_economy 0 {cload}

.control
save v(out_fast) v(out_economy) i(ven_fast) i(ven_economy)
save @n.xfast.xreference.xp_diode.nsg13_lv_pmos[ids] @n.xeconomy.xreference.xp_diode.nsg13_lv_pmos[ids]
echo "wake: EN rises at 50 us, 3.5 ms run after it"
tran 1u 3.55m 0 2u

* Keep OUT for the datasheet's plot
set wr_singlescale
set wr_vecnames
wrdata wake.txt v(out_economy) v(out_fast)

* Times count from the middle of the driven EN edge
let edge = 50.005u

* Each reading starts at a value that no measure gives, because a failed
* measure keeps the old value; a buffer with one left prints nothing.
let hold_worst = 0
let holds_read = 0
foreach c fast economy
  let off_out_$c = 1e30
  let off_ref_$c = 1e30
  let final_$c = 1e30
  let before_$c = 1e30
  let start_$c = 1e30
  let entry_$c = 1e30
  let hold_$c = 1e30

  * Check the off state at the edge
  meas tran off_out_$c find v(out_$c) at=50u
  meas tran off_ref_$c find @n.x{$c}.xreference.xp_diode.nsg13_lv_pmos[ids] at=50u
  let off_out = off_out_$c
  let off_ref = off_ref_$c
  let ready = 1
  if off_out gt 1e29 or off_ref gt 1e29
    echo "wake: $c has no reading of its off state"
    let ready = 0
  else
    if abs(off_out) gt 0.01 or abs(off_ref) gt 1n
      echo "wake: $c was not off at the edge, OUT $&off_out V, reference $&off_ref A"
      let ready = 0
    end
  end

  * Read the start delay
  meas tran start_$c when @n.x{$c}.xreference.xp_diode.nsg13_lv_pmos[ids]=0.1u rise=1 td=50u
  let started = start_$c
  if started lt 1e29 and ready eq 1
    let start_delay_us = 1e6 * (started - edge)
    echo "start_delay_{$c}_us = $&start_delay_us"
  end

  * Read the wake as the last entry into 8 mV of the final OUT
  * The final value counts only if OUT moved under 1 mV over the last 100 us.
  meas tran final_$c find v(out_$c) at=3.55m
  meas tran before_$c find v(out_$c) at=3.45m
  let final = final_$c
  let before = before_$c
  if final lt 1e29 and before lt 1e29
    let band_error = abs(v(out_$c) - final)
    meas tran entry_$c when band_error=8m cross=last
    let entry = entry_$c
    if entry gt 1e29
      echo "wake: $c never entered its band"
    else
      if abs(final - before) gt 0.001 or abs(final - 0.8) gt 0.05
        echo "wake: $c ends at $&final V after $&before V, not settled at 0.8 V"
      else
        if ready eq 1
          let wake_us = 1e6 * (entry - edge)
          echo "wake_{$c}_us = $&wake_us"
        end
      end
    end
  end

  * Read the current into EN, held high after the wake
  meas tran hold_$c avg i(ven_$c) from=3.45m to=3.55m
  let hold = hold_$c
  if hold lt 1e29
    let hold_na = 1e9 * abs(hold)
    echo "enable_hold_{$c}_na = $&hold_na"
    let hold_worst = max(hold_worst, hold_na)
    let holds_read = holds_read + 1
  end
end

if holds_read eq 2
  let enable_hold_na = hold_worst
  echo "enable_hold_na = $&enable_hold_na"
end
.endc
.end
