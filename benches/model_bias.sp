* balnest model parameters of the bias
.param tail_level=0.7

* supply and range pins
vdd vdd 0 {vdd}
xrrange_economy range_economy 0 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
vrange rangehigh 0 {vdd}
xrrange_fast rangehigh range_fast 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt

* reference and mirrors in each range, loaded by the fourteen tail gates
* EN held high through the kit's 10 kOhm from the case's supply, as RANGE is driven
xren_en vdd en 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xreference_economy vdd 0 vbn_economy en beta_multiplier
xbias_economy vdd 0 vbn_economy range_economy vbt_economy en bias_mirrors
xreference_fast vdd 0 vbn_fast en beta_multiplier
xbias_fast vdd 0 vbn_fast range_fast vbt_fast en bias_mirrors

* Replica tail units with their drains where the tails sit at IN = 0.3 V
vtail tail 0 {min(tail_level, vdd - 0.3)}
xtail_economy tail vbt_economy vdd vdd sg13_lv_pmos w=8u l=2u
xload_economy tail vbt_economy vdd vdd sg13_lv_pmos w=8u l=2u m=13
vmeter_fast tail tail_fast 0
xtail_fast tail_fast vbt_fast vdd vdd sg13_lv_pmos w=8u l=2u
xload_fast tail_fast vbt_fast vdd vdd sg13_lv_pmos w=8u l=2u m=13

.control
set num_threads=1
op
foreach range economy fast
  let idiode = 1e6 * @n.xbias_{$range}.xp_diode.nsg13_lv_pmos[ids]
  let iunit = 1e6 * @n.xtail_{$range}.nsg13_lv_pmos[ids]
  let vbt_drop = v(vdd) - v(vbt_{$range})
  echo "diode_{$range}_ua = $&idiode"
  echo "unit_{$range}_ua = $&iunit"
  echo "vbt_{$range}_v = $&vbt_drop"
end
.endc
.end
