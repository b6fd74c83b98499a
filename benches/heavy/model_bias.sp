* balnest_heavy model parameters of the bias
.param level=0.6

* supply and range pins
vdd vdd 0 {vdd}
xrrange_economy range_economy 0 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
vrange rangehigh 0 {vdd}
xrrange_fast rangehigh range_fast 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt

* Reference and mirrors in each range, loaded by the four-step core itself
* Both inputs sit at IN = 0.3 V and OUT is held at mid-output, so the tails sit where they do in the buffer.
* EN held high through the kit's 10 kOhm from the case's supply, as RANGE is driven
xren_en vdd en 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xreference_economy vdd 0 vbn_economy en beta_multiplier
xbias_economy vdd 0 vbn_economy range_economy vbt_economy en bias_mirrors
xamplifier_economy vdd 0 in_economy in_economy out_economy vbt_economy ncm4_amplifier
vin_economy in_economy 0 {level/2}
vout_economy out_economy 0 {level}

* the same in the fast range
xreference_fast vdd 0 vbn_fast en beta_multiplier
xbias_fast vdd 0 vbn_fast range_fast vbt_fast en bias_mirrors
xamplifier_fast vdd 0 in_fast in_fast out_fast vbt_fast ncm4_amplifier
vin_fast in_fast 0 {level/2}
vout_fast out_fast 0 {level}

.control
set num_threads=1
op
foreach range economy fast
  let idiode = -1
  let iunit = -1
  let idiode = 1e6 * @n.xbias_{$range}.xp_diode.nsg13_lv_pmos[ids]
  let iunit = 1e6 * @n.xamplifier_{$range}.xtail_l1.nsg13_lv_pmos[ids]
  let vbt_drop = v(vdd) - v(vbt_{$range})
  echo "diode_{$range}_ua = $&idiode"
  echo "unit_{$range}_ua = $&iunit"
  echo "vbt_{$range}_v = $&vbt_drop"
end
.endc
.end
