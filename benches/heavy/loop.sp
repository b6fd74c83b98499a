* balnest_heavy loop gain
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
xamplifier_economy vdd 0 inp_economy inn_economy outa_economy vbt_economy ncm4_amplifier
xdivider_economy outd_economy fb_economy vdd 0 range_economy en feedback_divider
cl_economy outa_economy 0 {cload}
vinjout_economy outd_economy outa_economy dc 0 ac 0
vinjfb_economy inn_economy fb_economy dc 0 ac 1
cw_vbn_economy vbn_economy 0 2f
cw_vbt_economy vbt_economy 0 8f
cw_fb_economy fb_economy 0 3f
cw_out_economy outa_economy 0 15f

* fast buffer, the same
xreference_fast vdd 0 vbn_fast en beta_multiplier
xbias_fast vdd 0 vbn_fast range_fast vbt_fast en bias_mirrors
xamplifier_fast vdd 0 inp_fast inn_fast outa_fast vbt_fast ncm4_amplifier
xdivider_fast outd_fast fb_fast vdd 0 range_fast en feedback_divider
cl_fast outa_fast 0 {cload}
vinjout_fast outd_fast outa_fast dc 0 ac 0
vinjfb_fast inn_fast fb_fast dc 0 ac 1
cw_vbn_fast vbn_fast 0 2f
cw_vbt_fast vbt_fast 0 8f
cw_fb_fast fb_fast 0 3f
cw_out_fast outa_fast 0 15f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Go straight to source stepping, because gmin stepping fails on this circuit
* at the slow corner and every analysis below solves the operating point again.
option gminsteps=0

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
  let cfb = 0
  foreach device xm2_l1 xm2_l2 xm2_l3 xm4_l1 xm4_l2 xm4_l3 xm4_l4 xm1_r1 xm3_r1 xm3_r2 xm3_r3 xm3_r4 xm3_r5
    let cfb = cfb + @n.xamplifier_{$range}.{$device}.nsg13_lv_pmos[cgg]
  end
  let cfb_ff = cfb * 1e15
  echo "cfb_gates_{$range}_ff = $&cfb_ff"
end

* mirror poles, the diodes' gm over the capacitance on their node
* Each row gives the gm and the devices' capacitance; measure.py adds the
* node's wiring from the simulated netlist, so the extracted core counts its
* real wires and the schematic none.
* The kit's cgg leaves out the overlap and fringe capacitance, which is most of
* the short lower devices' gate, so each gate adds cgsol and cgdol as well, and
* each drain on the node its junction and overlap. A diode's own drain takes
* back the charge that cdg stands for.
echo > loop_poles.txt
foreach range economy fast
  set amp = n.xamplifier_$range
  let left = 1
  foreach half l r
    * first mirror
    let gm = @{$amp}.xfirst_diode_{$half}1.nsg13_lv_nmos[gm]
    let cap = 0
    let cap = cap + @{$amp}.xfirst_diode_{$half}1.nsg13_lv_nmos[cgg] + @{$amp}.xfirst_diode_{$half}1.nsg13_lv_nmos[cgsol] + @{$amp}.xfirst_diode_{$half}1.nsg13_lv_nmos[cjd] - @{$amp}.xfirst_diode_{$half}1.nsg13_lv_nmos[cdg]
    let cap = cap + @{$amp}.xfirst_copy_{$half}1.nsg13_lv_nmos[cgg] + @{$amp}.xfirst_copy_{$half}1.nsg13_lv_nmos[cgsol] + @{$amp}.xfirst_copy_{$half}1.nsg13_lv_nmos[cgdol]
    let cap = cap + @{$amp}.xm1_{$half}1.nsg13_lv_pmos[cjd] + @{$amp}.xm1_{$half}1.nsg13_lv_pmos[cgdol]
    let gm_us = 1e6 * gm
    let cap_ff = 1e15 * cap
    echo $range first_{$half} $&gm_us $&cap_ff >> loop_poles.txt

    * second mirror
    let gm = 0
    let cap = 0
    foreach unit 1 2
      let gm = gm + @{$amp}.xsecond_diode_{$half}{$unit}.nsg13_lv_nmos[gm]
      let cap = cap + @{$amp}.xsecond_diode_{$half}{$unit}.nsg13_lv_nmos[cgg] + @{$amp}.xsecond_diode_{$half}{$unit}.nsg13_lv_nmos[cgsol] + @{$amp}.xsecond_diode_{$half}{$unit}.nsg13_lv_nmos[cjd] - @{$amp}.xsecond_diode_{$half}{$unit}.nsg13_lv_nmos[cdg]
      let cap = cap + @{$amp}.xsecond_copy_{$half}{$unit}.nsg13_lv_nmos[cgg] + @{$amp}.xsecond_copy_{$half}{$unit}.nsg13_lv_nmos[cgsol] + @{$amp}.xsecond_copy_{$half}{$unit}.nsg13_lv_nmos[cgdol]
    end
    let cap = cap + @{$amp}.xfirst_copy_{$half}1.nsg13_lv_nmos[cjd] + @{$amp}.xfirst_copy_{$half}1.nsg13_lv_nmos[cgdol]
    foreach unit 1 2 3
      let cap = cap + @{$amp}.xm2_{$half}{$unit}.nsg13_lv_pmos[cjd] + @{$amp}.xm2_{$half}{$unit}.nsg13_lv_pmos[cgdol]
    end
    let gm_us = 1e6 * gm
    let cap_ff = 1e15 * cap
    echo $range second_{$half} $&gm_us $&cap_ff >> loop_poles.txt

    * third mirror
    let gm = 0
    let cap = 0
    foreach unit 1 2 3
      let gm = gm + @{$amp}.xthird_diode_{$half}{$unit}.nsg13_lv_nmos[gm]
      let cap = cap + @{$amp}.xthird_diode_{$half}{$unit}.nsg13_lv_nmos[cgg] + @{$amp}.xthird_diode_{$half}{$unit}.nsg13_lv_nmos[cgsol] + @{$amp}.xthird_diode_{$half}{$unit}.nsg13_lv_nmos[cjd] - @{$amp}.xthird_diode_{$half}{$unit}.nsg13_lv_nmos[cdg]
      let cap = cap + @{$amp}.xthird_copy_{$half}{$unit}.nsg13_lv_nmos[cgg] + @{$amp}.xthird_copy_{$half}{$unit}.nsg13_lv_nmos[cgsol] + @{$amp}.xthird_copy_{$half}{$unit}.nsg13_lv_nmos[cgdol]
    end
    foreach unit 1 2
      let cap = cap + @{$amp}.xsecond_copy_{$half}{$unit}.nsg13_lv_nmos[cjd] + @{$amp}.xsecond_copy_{$half}{$unit}.nsg13_lv_nmos[cgdol]
    end
    foreach unit 1 2 3 4 5
      let cap = cap + @{$amp}.xm3_{$half}{$unit}.nsg13_lv_pmos[cjd] + @{$amp}.xm3_{$half}{$unit}.nsg13_lv_pmos[cgdol]
    end
    let gm_us = 1e6 * gm
    let cap_ff = 1e15 * cap
    echo $range third_{$half} $&gm_us $&cap_ff >> loop_poles.txt

    * The last diode is a stack, so its gm is the lower device's gm plus its gds
    * times the share of the gate swing that reaches the foot.
    let upper_gm = @{$amp}.xlast_diode_{$half}1.nsg13_lv_nmos[gm]
    let upper_gds = @{$amp}.xlast_diode_{$half}1.nsg13_lv_nmos[gds]
    let upper_gmb = @{$amp}.xlast_diode_{$half}1.nsg13_lv_nmos[gmb]
    let lower_gm = @{$amp}.xlast_foot_{$half}1.nsg13_lv_nmos[gm]
    let lower_gds = @{$amp}.xlast_foot_{$half}1.nsg13_lv_nmos[gds]
    let foot_share = (upper_gm + upper_gds - lower_gm) / (upper_gm + upper_gmb + upper_gds + lower_gds)
    let gm = lower_gm + lower_gds * foot_share
    let cap = 0
    let cap = cap + @{$amp}.xlast_diode_{$half}1.nsg13_lv_nmos[cgg] + @{$amp}.xlast_diode_{$half}1.nsg13_lv_nmos[cgsol] + @{$amp}.xlast_diode_{$half}1.nsg13_lv_nmos[cjd] - @{$amp}.xlast_diode_{$half}1.nsg13_lv_nmos[cdg]
    let cap = cap + @{$amp}.xlast_foot_{$half}1.nsg13_lv_nmos[cgg] + @{$amp}.xlast_foot_{$half}1.nsg13_lv_nmos[cgsol] + @{$amp}.xlast_foot_{$half}1.nsg13_lv_nmos[cgdol]
    foreach unit 1 2 3 4 5 6 7 8 9 10 11 12
      let cap = cap + @{$amp}.xout_{$half}{$unit}.nsg13_lv_nmos[cgg] + @{$amp}.xout_{$half}{$unit}.nsg13_lv_nmos[cgsol] + @{$amp}.xout_{$half}{$unit}.nsg13_lv_nmos[cgdol] + @{$amp}.xout_foot_{$half}{$unit}.nsg13_lv_nmos[cgg] + @{$amp}.xout_foot_{$half}{$unit}.nsg13_lv_nmos[cgsol] + @{$amp}.xout_foot_{$half}{$unit}.nsg13_lv_nmos[cgdol]
    end
    foreach unit 1 2 3
      let cap = cap + @{$amp}.xthird_copy_{$half}{$unit}.nsg13_lv_nmos[cjd] + @{$amp}.xthird_copy_{$half}{$unit}.nsg13_lv_nmos[cgdol]
    end
    foreach unit 1 2 3 4
      let cap = cap + @{$amp}.xm4_{$half}{$unit}.nsg13_lv_pmos[cjd] + @{$amp}.xm4_{$half}{$unit}.nsg13_lv_pmos[cgdol]
    end

    * The left outputs drain into the PMOS diode, which swings about as far as
    * their gate in the other direction, so their gate-drain overlap counts twice.
    if left
      foreach unit 1 2 3 4 5 6 7 8 9 10 11 12
        let cap = cap + @{$amp}.xout_l{$unit}.nsg13_lv_nmos[cgdol]
      end
    end
    let gm_us = 1e6 * gm
    let cap_ff = 1e15 * cap
    echo $range last_{$half} $&gm_us $&cap_ff >> loop_poles.txt
    let left = 0
  end

  * PMOS output mirror
  let gm = 0
  let cap = 0
  foreach unit 1 2 3 4 5 6 7 8 9 10 11 12
    let gm = gm + @{$amp}.xpdiode{$unit}.nsg13_lv_pmos[gm]
    let cap = cap + @{$amp}.xpdiode{$unit}.nsg13_lv_pmos[cgg] + @{$amp}.xpdiode{$unit}.nsg13_lv_pmos[cgsol] + @{$amp}.xpdiode{$unit}.nsg13_lv_pmos[cjd] - @{$amp}.xpdiode{$unit}.nsg13_lv_pmos[cdg]
    let cap = cap + @{$amp}.xpout{$unit}.nsg13_lv_pmos[cgg] + @{$amp}.xpout{$unit}.nsg13_lv_pmos[cgsol] + @{$amp}.xpout{$unit}.nsg13_lv_pmos[cgdol]
    let cap = cap + @{$amp}.xout_l{$unit}.nsg13_lv_nmos[cjd] + @{$amp}.xout_l{$unit}.nsg13_lv_nmos[cgdol]
  end
  let gm_us = 1e6 * gm
  let cap_ff = 1e15 * cap
  echo $range output $&gm_us $&cap_ff >> loop_poles.txt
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
