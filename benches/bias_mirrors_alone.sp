* bias mirrors alone, fast-to-economy tail ratio
.options method=gear reltol=1e-4

vsupply vdd 0 {vdd}

* Set VBN from a unit stack as a diode
* The reference follows temperature as the beta multiplier does, 0.6 times
* nominal at -20 C and 1.8 times at 85 C.
bbias vdd vbn i = {0.21e-6}*(temper < 27 ? 1 + 0.0085*(temper - 27) : 1 + 0.0138*(temper - 27))
xreference vbn vbn reference_mid 0 sg13_lv_nmos w=16u l=1u
xreference_bottom reference_mid vbn 0 0 sg13_lv_nmos w=4u l=2u

* Run one block in each range with EN high
xeconomy vdd 0 vbn 0 vbt_economy vdd bias_mirrors
xfast vdd 0 vbn vdd vbt_fast vdd bias_mirrors

* Copy each VBT into an amplifier tail unit held at mid-supply
xtail_economy tail_economy vbt_economy vdd vdd sg13_lv_pmos w=8u l=2u
xtail_fast tail_fast vbt_fast vdd vdd sg13_lv_pmos w=8u l=2u
vtail_economy tail_economy 0 {vdd/2}
vtail_fast tail_fast 0 {vdd/2}

.control
set num_threads=1
op

* Take the ratio of the two tail currents
let i_economy = abs(i(vtail_economy))
let i_fast = abs(i(vtail_fast))
if i_economy > 0
  let tail_economy_ua = i_economy * 1e6
  let tail_fast_ua = i_fast * 1e6
  let tail_ratio = i_fast / i_economy
  echo "tail_economy_ua = $&tail_economy_ua"
  echo "tail_fast_ua = $&tail_fast_ua"
  echo "tail_ratio = $&tail_ratio"
end
.endc
.end
