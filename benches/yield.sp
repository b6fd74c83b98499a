* balnest mirror bias and gain, one mismatch sample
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

* economy buffer, probed at the FB gate
* EN held high through the kit's 10 kOhm from the case's supply, as RANGE is driven
xren_en vdd en 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xreference_economy vdd 0 vbn_economy en beta_multiplier
xbias_economy vdd 0 vbn_economy range_economy vbt_economy en bias_mirrors
xamplifier_economy vdd 0 inp_economy inn_economy out_economy vbt_economy ncm_amplifier
xdivider_economy out_economy fb_economy vdd 0 range_economy en feedback_divider
cl_economy out_economy 0 {cload}
vinjfb_economy inn_economy fb_economy dc 0 ac 1
cw_vbn_economy vbn_economy 0 2f
cw_vbt_economy vbt_economy 0 5f
cw_fb_economy fb_economy 0 3f
cw_out_economy out_economy 0 10f

* fast buffer, the same
xreference_fast vdd 0 vbn_fast en beta_multiplier
xbias_fast vdd 0 vbn_fast range_fast vbt_fast en bias_mirrors
xamplifier_fast vdd 0 inp_fast inn_fast out_fast vbt_fast ncm_amplifier
xdivider_fast out_fast fb_fast vdd 0 range_fast en feedback_divider
cl_fast out_fast 0 {cload}
vinjfb_fast inn_fast fb_fast dc 0 ac 1
cw_vbn_fast vbn_fast 0 2f
cw_vbt_fast vbt_fast 0 5f
cw_fb_fast fb_fast 0 3f
cw_out_fast out_fast 0 10f

.control
set wr_singlescale
set wr_vecnames
echo > yield_ratios.txt
* Go straight to source stepping, because gmin stepping fails on this circuit
* at the slow corner and then costs several times as long.
option gminsteps=0
op
let mid = v(in)

* diode currents over their unit share at three output levels
* The unit current is the tail current of the half over its seven units.
foreach level 0.1 0.4 $&mid
  alter vin dc = $level
  op
  foreach range economy fast
    let error = v(out_{$range}) - 2 * v(in)
    if abs(error) gt 0.05
      echo "yield: $range output is off its target at IN = $level V, no figures"
      quit 1
    end
    foreach half l r
      let tail = 0
      foreach unit 1 2 3 4 5 6 7
        let tail = tail + abs(@n.xamplifier_{$range}.xtail_{$half}{$unit}.nsg13_lv_pmos[ids])
      end
      let unit_current = tail / 7
      let m4 = abs(@n.xamplifier_{$range}.xm4_{$half}1.nsg13_lv_nmos[ids]) + abs(@n.xamplifier_{$range}.xm4_{$half}2.nsg13_lv_nmos[ids])
      let m6 = abs(@n.xamplifier_{$range}.xm6_{$half}1.nsg13_lv_nmos[ids])
      let m8 = abs(@n.xamplifier_{$range}.xm8_{$half}1.nsg13_lv_nmos[ids])
      let ratio_m4 = m4 / (2 * unit_current)
      let ratio_m6 = m6 / unit_current
      let ratio_m8 = m8 / unit_current
      echo $range $half $level $&ratio_m4 $&ratio_m6 $&ratio_m8 >> yield_ratios.txt
    end
  end
end

* gain at mid-supply from the gate injection
ac dec 2 0.1 1
foreach range economy fast
  let inn = v(inn_{$range})
  let fb = v(fb_{$range})
  let outd = v(out_{$range})
  wrdata loop_dc_{$range}.txt real(inn) imag(inn) real(fb) imag(fb) real(outd) imag(outd)
end
.endc
.end
