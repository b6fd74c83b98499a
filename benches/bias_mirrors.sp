* bias mirror range switching
.param vdd=1.2
.param cload=1n
.options method=gear reltol=1e-4

* Supplies, the DAC input and the range pin
vsup vdd 0 pwl(0 0 1u {vdd})
vsup_open vdd_open 0 pwl(0 0 1u {vdd})
vin in 0 0.3
vrange range_drive 0 pwl(0 0 100u 0 101u {vdd})
vrange_meter range_drive range_source 0
xrrange range_source range 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt

* Load the pin with its chip-level wire
* With the gates alone on it, some mismatch samples stopped on the RANGE edge
* with a timestep too small at the range node.
cw_range_pin range 0 20f

* Buffer under test, wired as balnest, with the reference and mirrors on a metered supply
vblock vdd vdd_block 0
* EN held high through the kit's 10 kOhm from the case's supply, as RANGE is driven
xren_en vdd en 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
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

.control
set num_threads=1
save i(vblock) i(vrange_meter) v(range_open) v(vbt) v(out) v(out_open)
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
echo "running economy then fast range"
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
.endc
.end
