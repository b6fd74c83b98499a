* balnest EN low for 2 us
.include ../../circuits/balnest.sp
.param cload=1n

* Supply and DAC input
vdd vdd 0 {vdd}
vin in 0 0.4

* Fast range
ven_fast en_drive_fast 0 pwl(0 {vdd} 30u {vdd} 30.01u 0 32u 0 32.01u {vdd})
xren_fast en_drive_fast en_fast 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xrrange_fast vdd range_fast 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xrsource_fast in in_fast 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xfast vdd 0 in_fast out_fast range_fast en_fast balnest
cw_en_fast en_fast 0 20f
cw_range_fast range_fast 0 20f
cl_fast out_fast 0 {cload}

* Economy range
ven_economy en_drive_economy 0 pwl(0 {vdd} 30u {vdd} 30.01u 0 32u 0 32.01u {vdd})
xren_economy en_drive_economy en_economy 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xrrange_economy range_economy 0 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xrsource_economy in in_economy 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xeconomy vdd 0 in_economy out_economy range_economy en_economy balnest
cw_en_economy en_economy 0 20f
cw_range_economy range_economy 0 20f
cl_economy out_economy 0 {cload}

* Start OUT at its running value
.ic v(out_fast)=0.8 v(out_economy)=0.8

.control
save v(out_fast) v(out_economy)
save @n.xfast.xreference.xp_diode.nsg13_lv_pmos[ids] @n.xeconomy.xreference.xp_diode.nsg13_lv_pmos[ids]
echo "en_pulse: EN low from 30 us to 32 us, 1.2 ms run after it"
tran 1u 1.232m 0 1u

* Times count from the middle of the rising EN edge
let edge = 32.005u

* Each reading starts at a value that no measure gives, because a failed
* measure keeps the old value; a reading with one left prints nothing.
foreach c fast economy
  let run_out_$c = 1e30
  let run_ref_$c = 1e30
  let low_out_$c = 1e30
  let low_ref_$c = 1e30
  let restart_$c = 1e30
  let final_$c = 1e30
  let before_$c = 1e30
  let entry_$c = 1e30

  * Check that the buffer ran at 0.8 V before the pulse
  meas tran run_out_$c find v(out_$c) at=29u
  meas tran run_ref_$c find @n.x{$c}.xreference.xp_diode.nsg13_lv_pmos[ids] at=29u
  let run_out = run_out_$c
  let run_ref = run_ref_$c
  let ran = 0
  if run_out lt 1e29 and run_ref lt 1e29
    if abs(run_out - 0.8) le 0.02 and run_ref ge 0.1u
      let ran = 1
    end
  end
  if ran eq 0
    echo "en_pulse: $c was not running at 0.8 V before the pulse"
  end

  * Read OUT and the reference at the end of the pulse
  meas tran low_out_$c min v(out_$c) from=30u to=32.1u
  meas tran low_ref_$c min @n.x{$c}.xreference.xp_diode.nsg13_lv_pmos[ids] from=30u to=32.1u
  let low_out = low_out_$c
  let low_ref = low_ref_$c
  if ran eq 1 and low_out lt 1e29 and low_ref lt 1e29
    echo "pulse_low_{$c}_v = $&low_out"
    let low_ref_na = 1e9 * low_ref
    echo "pulse_reference_{$c}_na = $&low_ref_na"
  end

  * Read the restart of the reference
  meas tran restart_$c when @n.x{$c}.xreference.xp_diode.nsg13_lv_pmos[ids]=0.1u rise=1 td=32u
  let restart = restart_$c
  if ran eq 1 and restart lt 1e29 and low_ref lt 0.1u
    let restart_us = 1e6 * (restart - edge)
    echo "pulse_restart_{$c}_us = $&restart_us"
  end

  * Read the settling as the last entry into 8 mV of the final OUT
  meas tran final_$c find v(out_$c) at=1.232m
  meas tran before_$c find v(out_$c) at=1.132m
  let final = final_$c
  let before = before_$c
  if final lt 1e29 and before lt 1e29
    let band_error = abs(v(out_$c) - final)
    meas tran entry_$c when band_error=8m cross=last
    let entry = entry_$c
    if entry lt 1e29 and abs(final - before) le 0.001 and abs(final - 0.8) le 0.05 and ran eq 1
      let settle_us = 1e6 * (entry - edge)
      echo "pulse_wake_{$c}_us = $&settle_us"
    else
      echo "en_pulse: $c did not settle at 0.8 V"
    end
  end
end
.endc
.end
