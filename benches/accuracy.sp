* balnest accuracy over the input range
.include ../circuits/balnest.sp
.param cload=1n

* supply, input and range pins
vdd vdd 0 {vdd}
vin in 0 0.25
rrange_economy range_economy 0 10k
vrange rangehigh 0 {vdd}
rrange_fast rangehigh range_fast 10k

* one buffer in each range
rsource_economy in in_economy 10k
xeconomy vdd 0 in_economy out_economy range_economy balnest
cl_economy out_economy 0 {cload}
rsource_fast in in_fast 10k
xfast vdd 0 in_fast out_fast range_fast balnest
cl_fast out_fast 0 {cload}

.control
* start from a checked operating point, then sweep
op
if abs(v(out_economy) - 0.5) gt 0.1 or abs(v(out_fast) - 0.5) gt 0.1
  echo "accuracy: operating point is off its target, no figures"
  quit 1
end
dc vin 0.1 0.4 0.005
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
let headroom_m1_economy_mv = 1e3 * min(abs(@n.xeconomy.xamplifier.xm1_l1.nsg13_lv_pmos[vds]) - abs(@n.xeconomy.xamplifier.xm1_l1.nsg13_lv_pmos[vdss]), abs(@n.xeconomy.xamplifier.xm1_r1.nsg13_lv_pmos[vds]) - abs(@n.xeconomy.xamplifier.xm1_r1.nsg13_lv_pmos[vdss]))
echo "headroom_m1_economy_mv = $&headroom_m1_economy_mv"
let headroom_m2_economy_mv = 1e3 * min(abs(@n.xeconomy.xamplifier.xm2_l1.nsg13_lv_pmos[vds]) - abs(@n.xeconomy.xamplifier.xm2_l1.nsg13_lv_pmos[vdss]), abs(@n.xeconomy.xamplifier.xm2_r1.nsg13_lv_pmos[vds]) - abs(@n.xeconomy.xamplifier.xm2_r1.nsg13_lv_pmos[vdss]))
echo "headroom_m2_economy_mv = $&headroom_m2_economy_mv"
let headroom_m3_economy_mv = 1e3 * min(abs(@n.xeconomy.xamplifier.xm3_l1.nsg13_lv_pmos[vds]) - abs(@n.xeconomy.xamplifier.xm3_l1.nsg13_lv_pmos[vdss]), abs(@n.xeconomy.xamplifier.xm3_r1.nsg13_lv_pmos[vds]) - abs(@n.xeconomy.xamplifier.xm3_r1.nsg13_lv_pmos[vdss]))
echo "headroom_m3_economy_mv = $&headroom_m3_economy_mv"
let headroom_m9_economy_mv = 1e3 * min(abs(@n.xeconomy.xamplifier.xm9_l1.nsg13_lv_nmos[vds]) - abs(@n.xeconomy.xamplifier.xm9_l1.nsg13_lv_nmos[vdss]), abs(@n.xeconomy.xamplifier.xm9_r1.nsg13_lv_nmos[vds]) - abs(@n.xeconomy.xamplifier.xm9_r1.nsg13_lv_nmos[vdss]))
echo "headroom_m9_economy_mv = $&headroom_m9_economy_mv"
let foot_economy_na = 1e9 * @n.xeconomy.xdivider.xmfoot.nsg13_lv_nmos[ids]
let link_economy_na = 1e9 * @n.xeconomy.xdivider.xmlink.nsg13_lv_nmos[ids]
let divider_economy_low_mv = 1e3 * (v(xeconomy.fb) - v(out_economy) / 2)
echo "foot_economy_na = $&foot_economy_na"
echo "link_economy_na = $&link_economy_na"
echo "divider_economy_low_mv = $&divider_economy_low_mv"
let headroom_m1_fast_mv = 1e3 * min(abs(@n.xfast.xamplifier.xm1_l1.nsg13_lv_pmos[vds]) - abs(@n.xfast.xamplifier.xm1_l1.nsg13_lv_pmos[vdss]), abs(@n.xfast.xamplifier.xm1_r1.nsg13_lv_pmos[vds]) - abs(@n.xfast.xamplifier.xm1_r1.nsg13_lv_pmos[vdss]))
echo "headroom_m1_fast_mv = $&headroom_m1_fast_mv"
let headroom_m2_fast_mv = 1e3 * min(abs(@n.xfast.xamplifier.xm2_l1.nsg13_lv_pmos[vds]) - abs(@n.xfast.xamplifier.xm2_l1.nsg13_lv_pmos[vdss]), abs(@n.xfast.xamplifier.xm2_r1.nsg13_lv_pmos[vds]) - abs(@n.xfast.xamplifier.xm2_r1.nsg13_lv_pmos[vdss]))
echo "headroom_m2_fast_mv = $&headroom_m2_fast_mv"
let headroom_m3_fast_mv = 1e3 * min(abs(@n.xfast.xamplifier.xm3_l1.nsg13_lv_pmos[vds]) - abs(@n.xfast.xamplifier.xm3_l1.nsg13_lv_pmos[vdss]), abs(@n.xfast.xamplifier.xm3_r1.nsg13_lv_pmos[vds]) - abs(@n.xfast.xamplifier.xm3_r1.nsg13_lv_pmos[vdss]))
echo "headroom_m3_fast_mv = $&headroom_m3_fast_mv"
let headroom_m9_fast_mv = 1e3 * min(abs(@n.xfast.xamplifier.xm9_l1.nsg13_lv_nmos[vds]) - abs(@n.xfast.xamplifier.xm9_l1.nsg13_lv_nmos[vdss]), abs(@n.xfast.xamplifier.xm9_r1.nsg13_lv_nmos[vds]) - abs(@n.xfast.xamplifier.xm9_r1.nsg13_lv_nmos[vdss]))
echo "headroom_m9_fast_mv = $&headroom_m9_fast_mv"
let foot_fast_na = 1e9 * @n.xfast.xdivider.xmfoot.nsg13_lv_nmos[ids]
let link_fast_na = 1e9 * @n.xfast.xdivider.xmlink.nsg13_lv_nmos[ids]
let divider_fast_low_mv = 1e3 * (v(xfast.fb) - v(out_fast) / 2)
echo "foot_fast_na = $&foot_fast_na"
echo "link_fast_na = $&link_fast_na"
echo "divider_fast_low_mv = $&divider_fast_low_mv"
.endc
.end
