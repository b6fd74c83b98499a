* balnest accuracy over the input range
.include ../circuits/balnest.sp
.param cload=1n

* supply, input and range pins
vdd vdd 0 {vdd}
vin in 0 0.25
xrrange_economy range_economy 0 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
vrange rangehigh 0 {vdd}
xrrange_fast rangehigh range_fast 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt

* one buffer in each range
* EN held high through the kit's 10 kOhm from the case's supply, as RANGE is driven
xren_en vdd en 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xrsource_economy in in_economy 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xeconomy vdd 0 in_economy out_economy range_economy en balnest
cl_economy out_economy 0 {cload}
xrsource_fast in in_fast 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xfast vdd 0 in_fast out_fast range_fast en balnest
cl_fast out_fast 0 {cload}

.control
* start from a checked operating point, then sweep
op
if abs(v(out_economy) - 0.5) gt 0.1 or abs(v(out_fast) - 0.5) gt 0.1
  echo "accuracy: operating point is off its target, no figures"
  quit 1
end
dc vin 0.1 0.4 0.005

* keep the sweep for the datasheet
set wr_singlescale
set wr_vecnames
wrdata accuracy.txt v(in) v(out_economy) v(out_fast)

* worst error from twice the input
let error_economy = v(out_economy) - 2 * v(in)
let error_fast = v(out_fast) - 2 * v(in)
let error_economy_mv = 1e3 * vecmax(abs(error_economy))
let error_fast_mv = 1e3 * vecmax(abs(error_fast))
echo "error_economy_mv = $&error_economy_mv"
echo "error_fast_mv = $&error_fast_mv"

* divider midpoint against half the output
let divider_economy_mv = 1e3 * vecmax(abs(v(xeconomy.fb) - v(out_economy) / 2))
let divider_fast_mv = 1e3 * vecmax(abs(v(xfast.fb) - v(out_fast) / 2))
echo "divider_economy_mv = $&divider_economy_mv"
echo "divider_fast_mv = $&divider_fast_mv"

* headroom and divider switches at IN = 0.1 V
alter vin dc=0.1
op
foreach range economy fast
  let headroom_mv = 1e3 * min(abs(@n.x{$range}.xamplifier.xm1_l1.nsg13_lv_pmos[vds]) - abs(@n.x{$range}.xamplifier.xm1_l1.nsg13_lv_pmos[vdss]), abs(@n.x{$range}.xamplifier.xm1_r1.nsg13_lv_pmos[vds]) - abs(@n.x{$range}.xamplifier.xm1_r1.nsg13_lv_pmos[vdss]))
  echo "headroom_m1_{$range}_mv = $&headroom_mv"
  let headroom_mv = 1e3 * min(abs(@n.x{$range}.xamplifier.xm2_l1.nsg13_lv_pmos[vds]) - abs(@n.x{$range}.xamplifier.xm2_l1.nsg13_lv_pmos[vdss]), abs(@n.x{$range}.xamplifier.xm2_r1.nsg13_lv_pmos[vds]) - abs(@n.x{$range}.xamplifier.xm2_r1.nsg13_lv_pmos[vdss]))
  echo "headroom_m2_{$range}_mv = $&headroom_mv"
  let headroom_mv = 1e3 * min(abs(@n.x{$range}.xamplifier.xm3_l1.nsg13_lv_pmos[vds]) - abs(@n.x{$range}.xamplifier.xm3_l1.nsg13_lv_pmos[vdss]), abs(@n.x{$range}.xamplifier.xm3_r1.nsg13_lv_pmos[vds]) - abs(@n.x{$range}.xamplifier.xm3_r1.nsg13_lv_pmos[vdss]))
  echo "headroom_m3_{$range}_mv = $&headroom_mv"
  let headroom_mv = 1e3 * min(abs(@n.x{$range}.xamplifier.xm9_l1.nsg13_lv_nmos[vds]) - abs(@n.x{$range}.xamplifier.xm9_l1.nsg13_lv_nmos[vdss]), abs(@n.x{$range}.xamplifier.xm9_r1.nsg13_lv_nmos[vds]) - abs(@n.x{$range}.xamplifier.xm9_r1.nsg13_lv_nmos[vdss]))
  echo "headroom_m9_{$range}_mv = $&headroom_mv"
  let switch_na = 1e9 * @n.x{$range}.xdivider.xmfoot.nsg13_lv_nmos[ids]
  echo "foot_{$range}_na = $&switch_na"
  let switch_na = 1e9 * @n.x{$range}.xdivider.xmlink.nsg13_lv_nmos[ids]
  echo "link_{$range}_na = $&switch_na"
  let divider_low_mv = 1e3 * (v(x{$range}.fb) - v(out_{$range}) / 2)
  echo "divider_{$range}_low_mv = $&divider_low_mv"
end

* output mirror and tails at IN = 0.4 V
alter vin dc=0.4
op
foreach range economy fast
  let headroom_mv = 1e3 * (abs(@n.x{$range}.xamplifier.xm10_o1.nsg13_lv_pmos[vds]) - abs(@n.x{$range}.xamplifier.xm10_o1.nsg13_lv_pmos[vdss]))
  echo "headroom_m10_{$range}_mv = $&headroom_mv"
  let headroom_mv = 1e3 * min(abs(@n.x{$range}.xamplifier.xtail_l1.nsg13_lv_pmos[vds]) - abs(@n.x{$range}.xamplifier.xtail_l1.nsg13_lv_pmos[vdss]), abs(@n.x{$range}.xamplifier.xtail_r1.nsg13_lv_pmos[vds]) - abs(@n.x{$range}.xamplifier.xtail_r1.nsg13_lv_pmos[vdss]))
  echo "headroom_tail_{$range}_mv = $&headroom_mv"
end
.endc
.end
