* bias mirror range switching
.param vdd=1.2
.param cload=1n
.options method=gear reltol=1e-4

* Supplies, the DAC input and the range pin
vsup vdd 0 pwl(0 0 1u {vdd})
vsup_open vdd_open 0 pwl(0 0 1u {vdd})
vin in 0 0.3
* Step the RANGE edge in tenths, so that each corner is a breakpoint. With one
* straight 1 us ramp, 3 of 180 mismatch samples stopped on a timestep too small
* at the range node once the buffers turned off sat beside the running ones.
vrange range_drive 0 pwl(0 0 100u 0 100.1u {vdd*0.1} 100.2u {vdd*0.2} 100.3u {vdd*0.3} 100.4u {vdd*0.4} 100.5u {vdd*0.5} 100.6u {vdd*0.6} 100.7u {vdd*0.7} 100.8u {vdd*0.8} 100.9u {vdd*0.9} 101.0u {vdd*1.0})
vrange_meter range_drive range_source 0
xrrange range_source range 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt

* Load the pin with its chip-level wire
* With the gates alone on it, some mismatch samples stopped on the RANGE edge
* with a timestep too small at the range node.
cw_range_pin range 0 20f

* Buffer under test, wired as balnest, with the reference and mirrors on a metered supply
vblock vdd vdd_block 0
* EN held high through the kit's 10 kOhm from the case's supply, as RANGE is driven
venable_meter vdd enable_source 0
xren_en enable_source en 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xren_en_open vdd_open en_open 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xrsource in in_buffer 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xref vdd_block 0 vbn en beta_multiplier
xmir vdd_block 0 vbn range vbt en bias_mirrors
xamp vdd 0 in_buffer fb out vbt ncm_amplifier
xdiv out fb vdd 0 range en feedback_divider
cl out 0 {cload}
cw_vbn vbn 0 2f
cw_vbt vbt 0 5f
cw_fb fb 0 3f
cw_out out 0 10f

* Buffer with its RANGE pin left open
xrsource_open in in_open 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xref_open vdd_open 0 vbn_open en_open beta_multiplier
xmir_open vdd_open 0 vbn_open range_open vbt_open en_open bias_mirrors
xamp_open vdd_open 0 in_open fb_open out_open vbt_open ncm_amplifier
xdiv_open out_open fb_open vdd_open 0 range_open en_open feedback_divider
cl_open out_open 0 {cload}
cw_vbn_open vbn_open 0 2f
cw_vbt_open vbt_open 0 5f
cw_fb_open fb_open 0 3f
cw_out_open out_open 0 10f

* Buffers turned off, each block on its own metered supply
* Their pins stay static. A RANGE edge on a buffer turned off, beside the
* running ones, stopped some mismatch samples on a timestep too small.
vlow low 0 0
vrange_off_meter vdd range_off_high_source 0
xrrange_off_low low range_off_low 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xrrange_off_high range_off_high_source range_off_high 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xren_off_low low en_off_low 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xren_off_high low en_off_high 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xren_off_open low en_off_open 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
cw_range_off_low_pin range_off_low 0 20f
cw_range_off_high_pin range_off_high 0 20f
cw_range_off_open_pin range_off_open 0 20f
cw_range_off_pins_open_pin range_off_pins_open 0 20f
cw_en_off_pins_open_pin en_off_pins_open 0 20f
vreference_off_low vdd vdd_reference_off_low 0
vbias_off_low vdd vdd_bias_off_low 0
vamplifier_off_low vdd vdd_amplifier_off_low 0
vdivider_off_low vdd vdd_divider_off_low 0
xrsource_off_low in in_off_low 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xref_off_low vdd_reference_off_low 0 vbn_off_low en_off_low beta_multiplier
xmir_off_low vdd_bias_off_low 0 vbn_off_low range_off_low vbt_off_low en_off_low bias_mirrors
xamp_off_low vdd_amplifier_off_low 0 in_off_low fb_off_low out_off_low vbt_off_low ncm_amplifier
xdiv_off_low out_off_low fb_off_low vdd_divider_off_low 0 range_off_low en_off_low feedback_divider
cl_off_low out_off_low 0 {cload}
cw_vbn_off_low vbn_off_low 0 2f
cw_vbt_off_low vbt_off_low 0 5f
cw_fb_off_low fb_off_low 0 3f
cw_out_off_low out_off_low 0 10f
vreference_off_high vdd vdd_reference_off_high 0
vbias_off_high vdd vdd_bias_off_high 0
vamplifier_off_high vdd vdd_amplifier_off_high 0
vdivider_off_high vdd vdd_divider_off_high 0
xrsource_off_high in in_off_high 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xref_off_high vdd_reference_off_high 0 vbn_off_high en_off_high beta_multiplier
xmir_off_high vdd_bias_off_high 0 vbn_off_high range_off_high vbt_off_high en_off_high bias_mirrors
xamp_off_high vdd_amplifier_off_high 0 in_off_high fb_off_high out_off_high vbt_off_high ncm_amplifier
xdiv_off_high out_off_high fb_off_high vdd_divider_off_high 0 range_off_high en_off_high feedback_divider
cl_off_high out_off_high 0 {cload}
cw_vbn_off_high vbn_off_high 0 2f
cw_vbt_off_high vbt_off_high 0 5f
cw_fb_off_high fb_off_high 0 3f
cw_out_off_high out_off_high 0 10f
vreference_off_open vdd vdd_reference_off_open 0
vbias_off_open vdd vdd_bias_off_open 0
vamplifier_off_open vdd vdd_amplifier_off_open 0
vdivider_off_open vdd vdd_divider_off_open 0
xrsource_off_open in in_off_open 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xref_off_open vdd_reference_off_open 0 vbn_off_open en_off_open beta_multiplier
xmir_off_open vdd_bias_off_open 0 vbn_off_open range_off_open vbt_off_open en_off_open bias_mirrors
xamp_off_open vdd_amplifier_off_open 0 in_off_open fb_off_open out_off_open vbt_off_open ncm_amplifier
xdiv_off_open out_off_open fb_off_open vdd_divider_off_open 0 range_off_open en_off_open feedback_divider
cl_off_open out_off_open 0 {cload}
cw_vbn_off_open vbn_off_open 0 2f
cw_vbt_off_open vbt_off_open 0 5f
cw_fb_off_open fb_off_open 0 3f
cw_out_off_open out_off_open 0 10f
vreference_off_pins_open vdd vdd_reference_off_pins_open 0
vbias_off_pins_open vdd vdd_bias_off_pins_open 0
vamplifier_off_pins_open vdd vdd_amplifier_off_pins_open 0
vdivider_off_pins_open vdd vdd_divider_off_pins_open 0
xrsource_off_pins_open in in_off_pins_open 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xref_off_pins_open vdd_reference_off_pins_open 0 vbn_off_pins_open en_off_pins_open beta_multiplier
xmir_off_pins_open vdd_bias_off_pins_open 0 vbn_off_pins_open range_off_pins_open vbt_off_pins_open en_off_pins_open bias_mirrors
xamp_off_pins_open vdd_amplifier_off_pins_open 0 in_off_pins_open fb_off_pins_open out_off_pins_open vbt_off_pins_open ncm_amplifier
xdiv_off_pins_open out_off_pins_open fb_off_pins_open vdd_divider_off_pins_open 0 range_off_pins_open en_off_pins_open feedback_divider
cl_off_pins_open out_off_pins_open 0 {cload}
cw_vbn_off_pins_open vbn_off_pins_open 0 2f
cw_vbt_off_pins_open vbt_off_pins_open 0 5f
cw_fb_off_pins_open fb_off_pins_open 0 3f
cw_out_off_pins_open out_off_pins_open 0 10f

.control
set num_threads=1
save i(vblock) i(vrange_meter) v(range_open) v(vbt) v(out) v(out_open)
+ i(venable_meter) i(vrange_off_meter) v(en_off_pins_open) v(range_off_open) v(range_off_pins_open)
+ i(vreference_off_low) i(vbias_off_low) i(vamplifier_off_low) i(vdivider_off_low)
+ i(vreference_off_high) i(vbias_off_high) i(vamplifier_off_high) i(vdivider_off_high)
+ i(vreference_off_open) i(vbias_off_open) i(vamplifier_off_open) i(vdivider_off_open)
+ i(vreference_off_pins_open) i(vbias_off_pins_open) i(vamplifier_off_pins_open) i(vdivider_off_pins_open)
+ @n.xamp.xtail_l1.nsg13_lv_pmos[ids] @n.xamp.xtail_l2.nsg13_lv_pmos[ids] @n.xamp.xtail_l3.nsg13_lv_pmos[ids]
+ @n.xamp.xtail_l4.nsg13_lv_pmos[ids] @n.xamp.xtail_l5.nsg13_lv_pmos[ids] @n.xamp.xtail_l6.nsg13_lv_pmos[ids]
+ @n.xamp.xtail_l7.nsg13_lv_pmos[ids] @n.xamp.xtail_r1.nsg13_lv_pmos[ids] @n.xamp.xtail_r2.nsg13_lv_pmos[ids]
+ @n.xamp.xtail_r3.nsg13_lv_pmos[ids] @n.xamp.xtail_r4.nsg13_lv_pmos[ids] @n.xamp.xtail_r5.nsg13_lv_pmos[ids]
+ @n.xamp.xtail_r6.nsg13_lv_pmos[ids] @n.xamp.xtail_r7.nsg13_lv_pmos[ids]
+ @n.xamp_open.xtail_l1.nsg13_lv_pmos[ids] @n.xamp_open.xtail_l2.nsg13_lv_pmos[ids] @n.xamp_open.xtail_l3.nsg13_lv_pmos[ids]
+ @n.xamp_open.xtail_l4.nsg13_lv_pmos[ids] @n.xamp_open.xtail_l5.nsg13_lv_pmos[ids] @n.xamp_open.xtail_l6.nsg13_lv_pmos[ids]
+ @n.xamp_open.xtail_l7.nsg13_lv_pmos[ids] @n.xamp_open.xtail_r1.nsg13_lv_pmos[ids] @n.xamp_open.xtail_r2.nsg13_lv_pmos[ids]
+ @n.xamp_open.xtail_r3.nsg13_lv_pmos[ids] @n.xamp_open.xtail_r4.nsg13_lv_pmos[ids] @n.xamp_open.xtail_r5.nsg13_lv_pmos[ids]
+ @n.xamp_open.xtail_r6.nsg13_lv_pmos[ids] @n.xamp_open.xtail_r7.nsg13_lv_pmos[ids]
echo "running economy then fast range, beside four buffers turned off"
tran 100n 200u 0 1u

* Sum the fourteen tail units of each amplifier
let tail = 0
let tail_open = 0
foreach half l r
  foreach unit 1 2 3 4 5 6 7
    let tail = tail + abs(@n.xamp.xtail_{$half}{$unit}.nsg13_lv_pmos[ids])
    let tail_open = tail_open + abs(@n.xamp_open.xtail_{$half}{$unit}.nsg13_lv_pmos[ids])
  end
end

* Read both ranges after settling
* Each reading starts at a value that fails the ratio rows, because a failed measure keeps the old value.
let i_economy = 1
let i_fast = 0
let i_open = 1
let idd_economy = 0
let idd_fast = 0
let i_range = 0
let v_open = 10
meas tran i_economy find tail at=90u
meas tran i_fast find tail at=190u
meas tran i_open find tail_open at=190u
meas tran idd_economy find i(vblock) at=90u
meas tran idd_fast find i(vblock) at=190u
meas tran i_range find i(vrange_meter) at=190u
meas tran v_open find v(range_open) at=190u
let tail_economy_ua = i_economy * 1e6 / 14
let tail_fast_ua = i_fast * 1e6 / 14
let tail_ratio = i_fast / i_economy
let tail_open_ua = i_open * 1e6 / 14
let open_ratio = i_open / i_economy
let idd_bias_economy_ua = idd_economy * 1e6
let idd_bias_fast_ua = idd_fast * 1e6
let range_pulldown_ua = i_range * 1e6
let range_open_v = v_open
echo "tail_economy_ua = $&tail_economy_ua"
echo "tail_fast_ua = $&tail_fast_ua"
echo "tail_ratio = $&tail_ratio"
echo "tail_open_ua = $&tail_open_ua"
echo "open_ratio = $&open_ratio"
echo "idd_bias_economy_ua = $&idd_bias_economy_ua"
echo "idd_bias_fast_ua = $&idd_bias_fast_ua"
echo "range_pulldown_ua = $&range_pulldown_ua"
echo "range_open_v = $&range_open_v"

* Read the buffers turned off
* Each figure starts negative and is printed only once its measure has replaced it.
echo "reading the buffers turned off"
let hold_current = -1
let open_enable = -1
let range_current = -1
let range_level = -1
let pins_level = -1
meas tran hold_current avg i(venable_meter) from=180u to=190u
meas tran open_enable avg v(en_off_pins_open) from=180u to=190u
meas tran range_current avg i(vrange_off_meter) from=180u to=190u
meas tran range_level avg v(range_off_open) from=180u to=190u
meas tran pins_level avg v(range_off_pins_open) from=180u to=190u
if hold_current > -1
  let enable_hold_na = abs(hold_current) * 1e9
  echo "enable_hold_na = $&enable_hold_na"
end
if open_enable > -1
  let enable_open_v = abs(open_enable)
  echo "enable_open_v = $&enable_open_v"
end
if range_current > -1
  let range_off_high_na = abs(range_current) * 1e9
  echo "range_off_high_na = $&range_off_high_na"
end
if range_level > -1
  let range_off_open_v = abs(range_level)
  echo "range_off_open_v = $&range_off_open_v"
end
if pins_level > -1
  let range_pins_open_v = abs(pins_level)
  echo "range_pins_open_v = $&range_pins_open_v"
end

* Supply of each block turned off, RANGE low, high and open
foreach block reference bias amplifier divider
  let idd_off = -1
  meas tran idd_off avg v{$block}_off_low#branch from=180u to=190u
  if idd_off > -1
    let idd_off_na = abs(idd_off) * 1e9
    echo "idd_{$block}_off_low_na = $&idd_off_na"
  end
  let idd_off = -1
  meas tran idd_off avg v{$block}_off_high#branch from=180u to=190u
  if idd_off > -1
    let idd_off_na = abs(idd_off) * 1e9
    echo "idd_{$block}_off_high_na = $&idd_off_na"
  end
  let idd_off = -1
  meas tran idd_off avg v{$block}_off_open#branch from=180u to=190u
  if idd_off > -1
    let idd_off_na = abs(idd_off) * 1e9
    echo "idd_{$block}_off_open_na = $&idd_off_na"
  end
  let idd_off = -1
  meas tran idd_off avg v{$block}_off_pins_open#branch from=180u to=190u
  if idd_off > -1
    let idd_off_na = abs(idd_off) * 1e9
    echo "idd_{$block}_off_pins_open_na = $&idd_off_na"
  end
end
.endc
.end
