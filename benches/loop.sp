* balnest loop gain
.param cload=1n
.param vin={vdd/4}

* supply, input and range pins
vdd vdd 0 {vdd}
vin in 0 {vin}
xrsource_economy in inp_economy 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xrsource_fast in inp_fast 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xrrange_economy range_economy 0 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
vrange rangehigh 0 {vdd}
xrrange_fast rangehigh range_fast 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt

* economy buffer, broken at OUT and probed at FB
* EN held high through the kit's 10 kOhm from the case's supply, as RANGE is driven
xren_en vdd en 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xreference_economy vdd 0 vbn_economy en beta_multiplier
xbias_economy vdd 0 vbn_economy range_economy vbt_economy en bias_mirrors
xamplifier_economy vdd 0 inp_economy inn_economy outa_economy vbt_economy ncm_amplifier
xdivider_economy outd_economy fb_economy vdd 0 range_economy en feedback_divider
cl_economy outa_economy 0 {cload}
vinjout_economy outd_economy outa_economy dc 0 ac 0
vinjfb_economy inn_economy fb_economy dc 0 ac 1
cw_vbn_economy vbn_economy 0 2f
cw_vbt_economy vbt_economy 0 5f
cw_fb_economy fb_economy 0 3f
cw_out_economy outa_economy 0 10f

* fast buffer, the same
xreference_fast vdd 0 vbn_fast en beta_multiplier
xbias_fast vdd 0 vbn_fast range_fast vbt_fast en bias_mirrors
xamplifier_fast vdd 0 inp_fast inn_fast outa_fast vbt_fast ncm_amplifier
xdivider_fast outd_fast fb_fast vdd 0 range_fast en feedback_divider
cl_fast outa_fast 0 {cload}
vinjout_fast outd_fast outa_fast dc 0 ac 0
vinjfb_fast inn_fast fb_fast dc 0 ac 1
cw_vbn_fast vbn_fast 0 2f
cw_vbt_fast vbt_fast 0 5f
cw_fb_fast fb_fast 0 3f
cw_out_fast outa_fast 0 10f

.control
set wr_singlescale
set wr_vecnames

* check the operating point before trusting it
op
let target = 2 * v(in)
let bad_economy = abs(v(outa_economy) - target) gt 0.05
let bad_fast = abs(v(outa_fast) - target) gt 0.05
echo "out_economy_v = $&v(outa_economy)"
echo "out_fast_v = $&v(outa_fast)"
if bad_economy or bad_fast
  echo "loop: operating point is off its target, no figures"
  quit 1
end

* sum the input gate capacitance on FB
foreach range economy fast
  let cfb = @n.xamplifier_{$range}.xm1_l1.nsg13_lv_pmos[cgg] + @n.xamplifier_{$range}.xm1_l2.nsg13_lv_pmos[cgg]
  let cfb = cfb + @n.xamplifier_{$range}.xm3_l1.nsg13_lv_pmos[cgg] + @n.xamplifier_{$range}.xm3_l2.nsg13_lv_pmos[cgg]
  let cfb = cfb + @n.xamplifier_{$range}.xm3_l3.nsg13_lv_pmos[cgg]
  let cfb = cfb + @n.xamplifier_{$range}.xm2_r1.nsg13_lv_pmos[cgg] + @n.xamplifier_{$range}.xm2_r2.nsg13_lv_pmos[cgg]
  let cfb_ff = cfb * 1e15
  echo "cfb_gates_{$range}_ff = $&cfb_ff"
end

* gain at low frequency from the gate injection
ac dec 2 0.1 1
foreach range economy fast
  let inn = v(inn_{$range})
  let fb = v(fb_{$range})
  let outd = v(outd_{$range})
  wrdata loop_dc_{$range}.txt real(inn) imag(inn) real(fb) imag(fb) real(outd) imag(outd)
end

* FB node capacitance, gates and wiring, from the gate-side current at 1 MHz
ac lin 1 1meg 1meg
foreach range economy fast
  let cfb_ff = 1e15 * imag(-i(vinjfb_{$range}) / v(inn_{$range})) / (2 * pi * frequency)
  echo "cfb_node_{$range}_ff = $&cfb_ff"
end

* sweep from the output injection
alter @vinjfb_economy[acmag] = 0
alter @vinjfb_fast[acmag] = 0
alter @vinjout_economy[acmag] = 1
alter @vinjout_fast[acmag] = 1
ac dec 40 0.1 1g
foreach range economy fast
  let outa = v(outa_{$range})
  let outd = v(outd_{$range})
  let fb = v(fb_{$range})
  wrdata loop_ac_{$range}.txt real(outa) imag(outa) real(outd) imag(outd) real(fb) imag(fb)
end
.endc
.end
