* balnest_heavy mirror bias and gain, one mismatch sample
.param cload=10n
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
xamplifier_economy vdd 0 inp_economy inn_economy out_economy vbt_economy ncm4_amplifier
xdivider_economy out_economy fb_economy vdd 0 range_economy en feedback_divider
cl_economy out_economy 0 {cload}
vinjfb_economy inn_economy fb_economy dc 0 ac 1
cw_vbn_economy vbn_economy 0 2f
cw_vbt_economy vbt_economy 0 8f
cw_fb_economy fb_economy 0 3f
cw_out_economy out_economy 0 15f

* fast buffer, the same
xreference_fast vdd 0 vbn_fast en beta_multiplier
xbias_fast vdd 0 vbn_fast range_fast vbt_fast en bias_mirrors
xamplifier_fast vdd 0 inp_fast inn_fast out_fast vbt_fast ncm4_amplifier
xdivider_fast out_fast fb_fast vdd 0 range_fast en feedback_divider
cl_fast out_fast 0 {cload}
vinjfb_fast inn_fast fb_fast dc 0 ac 1
cw_vbn_fast vbn_fast 0 2f
cw_vbt_fast vbt_fast 0 8f
cw_fb_fast fb_fast 0 3f
cw_out_fast out_fast 0 15f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Go straight to source stepping, because gmin stepping fails on this circuit
* at the slow corner and then costs four times as long.
option gminsteps=0

* unit numbers of the tails and diodes in ncm4_amplifier, and each diode's share
* The shares follow the input sub-devices of 1, 3, 5 and 4 units and the
* mirrors of 1:1, 2:2 and 3:3, so each diode unit carries one tail unit.
set tail_units = ( 1 2 3 4 5 6 7 8 9 10 11 12 13 )
set first_units = ( 1 )
set second_units = ( 1 2 )
set third_units = ( 1 2 3 )
set last_units = ( 1 )
let first_share = 1
let second_share = 2
let third_share = 3
let last_share = 1
let mid = @vin[dc]

* save the device currents that the ratios need
foreach range economy fast
  foreach half l r
    foreach unit $tail_units
      save @n.xamplifier_{$range}.xtail_{$half}{$unit}.nsg13_lv_pmos[ids]
    end
    foreach unit $first_units
      save @n.xamplifier_{$range}.xfirst_diode_{$half}{$unit}.nsg13_lv_nmos[ids]
    end
    foreach unit $second_units
      save @n.xamplifier_{$range}.xsecond_diode_{$half}{$unit}.nsg13_lv_nmos[ids]
    end
    foreach unit $third_units
      save @n.xamplifier_{$range}.xthird_diode_{$half}{$unit}.nsg13_lv_nmos[ids]
    end
    foreach unit $last_units
      save @n.xamplifier_{$range}.xlast_diode_{$half}{$unit}.nsg13_lv_nmos[ids]
    end
  end
  save v(out_{$range}) v(inn_{$range}) v(fb_{$range})
end
save v(in)

* sweep the input, then read both ends and mid-supply from the sweep
* An operating point from scratch costs about as much as the whole sweep.
echo > yield_ratios.txt
dc vin 0.1 0.4 5m
foreach level 0.1 0.4 $&mid
  let distance = abs(v(in) - $level)
  let point = -1
  let index = 0
  while index lt length(distance)
    if distance[index] lt 1e-6
      let point = index
    end
    let index = index + 1
  end
  if point lt 0
    echo "yield: IN = $level V is not on the sweep's 5 mV grid, no figures"
    quit 1
  end
  foreach range economy fast
    let error = v(out_{$range})[point] - 2 * v(in)[point]
    if abs(error) gt 0.05
      echo "yield: $range output is off its target at IN = $level V, no figures"
      quit 1
    end
    foreach half l r
      let tail = 0
      let count = 0
      foreach unit $tail_units
        let tail = tail + abs(@n.xamplifier_{$range}.xtail_{$half}{$unit}.nsg13_lv_pmos[ids][point])
        let count = count + 1
      end
      let unit_current = tail / count
      let diode = 0
      foreach unit $first_units
        let diode = diode + abs(@n.xamplifier_{$range}.xfirst_diode_{$half}{$unit}.nsg13_lv_nmos[ids][point])
      end
      let ratio_first = diode / (first_share * unit_current)
      let diode = 0
      foreach unit $second_units
        let diode = diode + abs(@n.xamplifier_{$range}.xsecond_diode_{$half}{$unit}.nsg13_lv_nmos[ids][point])
      end
      let ratio_second = diode / (second_share * unit_current)
      let diode = 0
      foreach unit $third_units
        let diode = diode + abs(@n.xamplifier_{$range}.xthird_diode_{$half}{$unit}.nsg13_lv_nmos[ids][point])
      end
      let ratio_third = diode / (third_share * unit_current)
      let diode = 0
      foreach unit $last_units
        let diode = diode + abs(@n.xamplifier_{$range}.xlast_diode_{$half}{$unit}.nsg13_lv_nmos[ids][point])
      end
      let ratio_last = diode / (last_share * unit_current)
      echo $range $half $level $&ratio_first $&ratio_second $&ratio_third $&ratio_last >> yield_ratios.txt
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
