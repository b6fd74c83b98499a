* balnest_heavy output discharge in power-down into 100 nF
.include ../../circuits/balnest_heavy.sp
.param cload=100n

* Supply and DAC input
vdd vdd 0 pwl(0 0 1u {vdd})
vin in 0 0.4

* Fast range
ven_fast en_drive_fast 0 pwl(0 0 1u {vdd} 200u {vdd} 200.01u 0)
xren_fast en_drive_fast en_fast 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xrrange_fast vdd range_fast 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xrsource_fast in in_fast 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xfast vdd 0 in_fast out_fast range_fast en_fast balnest_heavy
cw_en_fast en_fast 0 20f
cw_range_fast range_fast 0 20f
cl_fast out_fast 0 {cload}

* Economy range
ven_economy en_drive_economy 0 pwl(0 0 1u {vdd} 200u {vdd} 200.01u 0)
xren_economy en_drive_economy en_economy 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xrrange_economy range_economy 0 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xrsource_economy in in_economy 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xeconomy vdd 0 in_economy out_economy range_economy en_economy balnest_heavy
cw_en_economy en_economy 0 20f
cw_range_economy range_economy 0 20f
cl_economy out_economy 0 {cload}

* Start OUT at its running value
* The run powers up from zero with OUT held by its initial value, so it needs
* no operating point, which failed at the slow corner, and no charging phase.
.ic v(out_fast)=0.8 v(out_economy)=0.8

.control
save v(out_fast) v(out_economy)
save @n.xfast.xreference.xp_diode.nsg13_lv_pmos[ids] @n.xeconomy.xreference.xp_diode.nsg13_lv_pmos[ids]
echo "discharge: EN falls at 200 us, 15 ms run after it"
tran 10u 15.2m 0 20u uic

* Times count from the middle of the driven EN edge
let edge = 200.005u

* Each reading starts at a value that no measure gives, because a failed
* measure keeps the old value; a buffer with one left prints nothing.
let worst = 0
let buffers_read = 0
foreach c fast economy
  let run_out_$c = 1e30
  let run_ref_$c = 1e30
  let end_out_$c = 1e30
  let under_$c = 1e30

  * Check that the buffer ran at 0.8 V before EN fell
  meas tran run_out_$c find v(out_$c) at=199u
  meas tran run_ref_$c find @n.x{$c}.xreference.xp_diode.nsg13_lv_pmos[ids] at=199u
  let run_out = run_out_$c
  let run_ref = run_ref_$c
  let ran = 0
  if run_out gt 1e29 or run_ref gt 1e29
    echo "discharge: $c has no reading before EN fell"
  else
    if abs(run_out - 0.8) gt 0.02 or run_ref lt 0.1u
      echo "discharge: $c was not running at 0.8 V before EN fell, OUT $&run_out V, reference $&run_ref A"
    else
      let ran = 1
    end
  end

  * Read the last fall through 10 mV, where OUT stays under it to the end
  meas tran end_out_$c find v(out_$c) at=15.2m
  meas tran under_$c when v(out_$c)=10m cross=last
  let end_out = end_out_$c
  let under = under_$c
  if under gt 1e29 or end_out gt 0.01
    echo "discharge: OUT of $c does not stay under 10 mV"
  else
    if ran eq 1
      let discharge_us = 1e6 * (under - edge)
      echo "discharge_{$c}_us = $&discharge_us"
      let worst = max(worst, discharge_us)
      let buffers_read = buffers_read + 1
    end
  end
end

if buffers_read eq 2
  let off_discharge_us = worst
  echo "off_discharge_us = $&off_discharge_us"
end
.endc
.end
