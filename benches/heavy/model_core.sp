* balnest_heavy model parameters of the four-step amplifier core
.param level=0.6

* supply and range pins
vdd vdd 0 {vdd}
xrrange_economy range_economy 0 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
vrange rangehigh 0 {vdd}
xrrange_fast rangehigh range_fast 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt

* economy core with its bias, OUT held at the level
* EN held high through the kit's 10 kOhm from the case's supply, as RANGE is driven
xren_en vdd en 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xreference_economy vdd 0 vbn_economy en beta_multiplier
xbias_economy vdd 0 vbn_economy range_economy vbt_economy en bias_mirrors
xamplifier_economy vdd 0 inp_economy inn_economy out_economy vbt_economy ncm4_amplifier
vinp_economy inp_economy 0 dc {level/2}
vinn_economy inn_economy 0 dc {level/2} ac 1
vout_economy out_economy 0 dc {level} ac 0
hsense_economy sense_economy 0 vout_economy 1

* fast core, the same
xreference_fast vdd 0 vbn_fast en beta_multiplier
xbias_fast vdd 0 vbn_fast range_fast vbt_fast en bias_mirrors
xamplifier_fast vdd 0 inp_fast inn_fast out_fast vbt_fast ncm4_amplifier
vinp_fast inp_fast 0 dc {level/2}
vinn_fast inn_fast 0 dc {level/2} ac 1
vout_fast out_fast 0 dc {level} ac 0
hsense_fast sense_fast 0 vout_fast 1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

foreach level 0.2 0.6 0.8
  alterparam level = $level
  reset
  alter @vinn_economy[acmag] = 1
  alter @vinn_fast[acmag] = 1
  alter @vout_economy[acmag] = 0
  alter @vout_fast[acmag] = 0

  * operating point, with the output current at zero input difference
  op
  foreach range economy fast
    let isys = 1e6 * i(vout_{$range})
    echo "isys_{$range}_{$level}_ua = $&isys"
    foreach device m1 m2 m3 m4
      let gsub = -1
      let gsub = 1e6 * (@n.xamplifier_{$range}.x{$device}_l1.nsg13_lv_pmos[gm] + @n.xamplifier_{$range}.x{$device}_r1.nsg13_lv_pmos[gm]) / 2
      echo "gm_{$device}_{$range}_{$level}_us = $&gsub"
    end
    let itail = -1
    let itail = 1e6 * (@n.xamplifier_{$range}.xtail_l1.nsg13_lv_pmos[ids] + @n.xamplifier_{$range}.xtail_r1.nsg13_lv_pmos[ids]) / 2
    echo "tail_unit_{$range}_{$level}_ua = $&itail"
  end

  * transconductance from INN and gate capacitance at 1 MHz
  ac lin 1 1 1
  foreach range economy fast
    let gm_core = -1e6 * real(i(vout_{$range}))
    echo "gm_core_{$range}_{$level}_us = $&gm_core"
  end
  ac lin 1 1meg 1meg
  foreach range economy fast
    let cinn = 1e15 * imag(-i(vinn_{$range})) / (2 * pi * frequency)
    echo "cinn_{$range}_{$level}_ff = $&cinn"
  end

  * output resistance from OUT
  alter @vinn_economy[acmag] = 0
  alter @vinn_fast[acmag] = 0
  alter @vout_economy[acmag] = 1
  alter @vout_fast[acmag] = 1
  ac lin 1 1 1
  foreach range economy fast
    let rout = 1e-6 / real(-i(vout_{$range}))
    echo "rout_{$range}_{$level}_mohm = $&rout"
  end
end

* output current against the input difference, OUT at mid-output
alterparam level = 0.6
reset
dc vinn_economy 0.1 0.5 0.002
wrdata core_transfer_economy.txt i(vout_economy)
dc vinn_fast 0.1 0.5 0.002
wrdata core_transfer_fast.txt i(vout_fast)

* input-referred noise of the core alone
alter @vinn_economy[acmag] = 1
alter @vinn_fast[acmag] = 1
alter @vout_economy[acmag] = 0
alter @vout_fast[acmag] = 0
noise v(sense_economy) vinn_economy dec 10 1 1meg
setplot previous
wrdata core_noise_economy.txt inoise_spectrum
noise v(sense_fast) vinn_fast dec 10 1 1meg
setplot previous
wrdata core_noise_fast.txt inoise_spectrum
.endc
.end
