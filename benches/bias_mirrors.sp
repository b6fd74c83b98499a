* bias mirror range switching
.param vdd=1.2
.options method=gear reltol=1e-4

* Supplies
vsup vdd 0 pwl(0 0 1u {vdd})
vblock vdd vdd_block 0
vsup_open vdd_open 0 pwl(0 0 1u {vdd})
vrange range_drive 0 pwl(0 0 100u 0 101u {vdd})
vrange_meter range_drive range_source 0
rrange range_source range 5k

* Reference and mirrors under test
xref vdd_block 0 vbn beta_multiplier
xmir vdd_block 0 vbn range vbt bias_mirrors

* Replica tail units with drains near 0.7 V
btail tail 0 v = min(0.7, 0.58*v(vdd))
vtail_meter tail tail_unit 0
xtail_unit tail_unit vbt vdd vdd sg13_lv_pmos w=8u l=2u
xtail_load tail vbt vdd vdd sg13_lv_pmos w=8u l=2u m=13

* Open RANGE pin
xref_open vdd_open 0 vbn_open beta_multiplier
xmir_open vdd_open 0 vbn_open range_open vbt_open bias_mirrors
btail_open tail_open 0 v = min(0.7, 0.58*v(vdd_open))
vtail_open_meter tail_open tail_open_unit 0
xtail_open_unit tail_open_unit vbt_open vdd_open vdd_open sg13_lv_pmos w=8u l=2u
xtail_open_load tail_open vbt_open vdd_open vdd_open sg13_lv_pmos w=8u l=2u m=13

.control
set num_threads=1
save i(vtail_meter) i(vtail_open_meter) i(vblock) i(vrange_meter) v(range_open) v(vbt)
echo "running economy then fast range"
tran 100n 200u 0 1u

* Read both ranges after settling
meas tran i_economy find i(vtail_meter) at=90u
meas tran i_fast find i(vtail_meter) at=190u
meas tran i_open find i(vtail_open_meter) at=190u
meas tran idd_economy find i(vblock) at=90u
meas tran idd_fast find i(vblock) at=190u
meas tran i_range find i(vrange_meter) at=190u
meas tran v_open find v(range_open) at=190u
let tail_economy_ua = -i_economy * 1e6
let tail_fast_ua = -i_fast * 1e6
let tail_ratio = i_fast / i_economy
let tail_open_ua = -i_open * 1e6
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
