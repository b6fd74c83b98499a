* four-step ncm amplifier core gain
.param inmid={vdd/4}

vsupply vdd 0 {vdd}
vin source 0 {inmid}

* Bias each core from the VBT diode of bias_mirrors
* A tail unit is 0.45 of this diode, so 2.1 uA gives the fast tail unit its
* 0.97 uA at tt. The reference follows temperature as the beta multiplier
* does, 0.6 times nominal at -20 C and 1.8 times at 85 C.
bbias_economy vbt_economy 0 i = {0.21e-6}*(temper < 27 ? 1 + 0.0085*(temper - 27) : 1 + 0.0138*(temper - 27))
bbias_fast vbt_fast 0 i = {2.1e-6}*(temper < 27 ? 1 + 0.0085*(temper - 27) : 1 + 0.0138*(temper - 27))
xdiode_economy vbt_economy vbt_economy vdd vdd sg13_lv_pmos w=8u l=2u $ the VBT diode of bias_mirrors
xdiode_fast vbt_fast vbt_fast vdd vdd sg13_lv_pmos w=8u l=2u $ the VBT diode of bias_mirrors

* Economy core as a gain-of-two buffer, broken at INN for AC
xrin_economy source inp_economy 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xeconomy vdd 0 inp_economy inn_economy out_economy vbt_economy ncm4_amplifier
vinject_economy inn_economy fb_economy dc 0 ac 1
cload_economy out_economy 0 1n
xtop_economy out_economy fb_economy 0 divider_leg
xbottom_economy fb_economy 0 0 divider_leg

* Fast core, the same with the fast legs beside the economy ones
xrin_fast source inp_fast 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xfast vdd 0 inp_fast inn_fast out_fast vbt_fast ncm4_amplifier
vinject_fast inn_fast fb_fast dc 0 ac 1
cload_fast out_fast 0 1n
xtop_fast out_fast fb_fast 0 divider_leg
xbottom_fast fb_fast 0 0 divider_leg
xfasttop1 out_fast f1 0 rhigh w=0.5u l=25.65u b=0 $ unit of the fast divider
xfasttop2 f1 fb_fast 0 rhigh w=0.5u l=25.65u b=0 $ unit of the fast divider
xfastbottom1 fb_fast f2 0 rhigh w=0.5u l=25.65u b=0 $ unit of the fast divider
xfastbottom2 f2 0 0 rhigh w=0.5u l=25.65u b=0 $ unit of the fast divider

* Economy divider leg of 18 rhigh units
.subckt divider_leg top bottom sub
xunit1 top n1 sub rhigh w=0.5u l=25.65u b=0
xunit2 n1 n2 sub rhigh w=0.5u l=25.65u b=0
xunit3 n2 n3 sub rhigh w=0.5u l=25.65u b=0
xunit4 n3 n4 sub rhigh w=0.5u l=25.65u b=0
xunit5 n4 n5 sub rhigh w=0.5u l=25.65u b=0
xunit6 n5 n6 sub rhigh w=0.5u l=25.65u b=0
xunit7 n6 n7 sub rhigh w=0.5u l=25.65u b=0
xunit8 n7 n8 sub rhigh w=0.5u l=25.65u b=0
xunit9 n8 n9 sub rhigh w=0.5u l=25.65u b=0
xunit10 n9 n10 sub rhigh w=0.5u l=25.65u b=0
xunit11 n10 n11 sub rhigh w=0.5u l=25.65u b=0
xunit12 n11 n12 sub rhigh w=0.5u l=25.65u b=0
xunit13 n12 n13 sub rhigh w=0.5u l=25.65u b=0
xunit14 n13 n14 sub rhigh w=0.5u l=25.65u b=0
xunit15 n14 n15 sub rhigh w=0.5u l=25.65u b=0
xunit16 n15 n16 sub rhigh w=0.5u l=25.65u b=0
xunit17 n16 n17 sub rhigh w=0.5u l=25.65u b=0
xunit18 n17 bottom sub rhigh w=0.5u l=25.65u b=0
.ends divider_leg

.options method=gear reltol=1e-4

.control
set num_threads=1

* Check that both buffers follow twice the input
op
let error_economy_mv = 1e3*(v(out_economy) - 2*v(inp_economy))
let error_fast_mv = 1e3*(v(out_fast) - 2*v(inp_fast))
echo "op: out economy = $&v(out_economy) V, error $&error_economy_mv mV"
echo "op: out fast = $&v(out_fast) V, error $&error_fast_mv mV"
set error_economy = $&error_economy_mv
set error_fast = $&error_fast_mv

* Take the open-loop gain at 1 Hz from OUT over the input difference
ac lin 1 1 1
let gain_economy = db(mag(v(out_economy)/(v(inp_economy) - v(inn_economy))))
let gain_fast = db(mag(v(out_fast)/(v(inp_fast) - v(inn_fast))))
let offset_economy = abs($error_economy)
let offset_fast = abs($error_fast)
if offset_economy < 20
  echo "gain_economy_db = $&gain_economy"
end
if offset_fast < 20
  echo "gain_fast_db = $&gain_fast"
end
.endc

.end
