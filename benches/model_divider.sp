* balnest model parameters of the feedback divider
.param level=0.6

* supply and range pins
vdd vdd 0 {vdd}
xrrange_economy range_economy 0 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
vrange rangehigh 0 {vdd}
xrrange_fast rangehigh range_fast 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt

* one divider in each range, OUT held, FB free for a test current
* EN held high through the kit's 10 kOhm from the case's supply, as RANGE is driven
xren_en vdd en 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xdivider_economy out_economy fb_economy vdd 0 range_economy en feedback_divider
vout_economy out_economy 0 dc {level} ac 0
iinj_economy 0 fb_economy dc 0 ac 1
xdivider_fast out_fast fb_fast vdd 0 range_fast en feedback_divider
vout_fast out_fast 0 dc {level} ac 0
iinj_fast 0 fb_fast dc 0 ac 1

.control
set num_threads=1
foreach level 0.2 0.6 0.8
  alterparam level = $level
  reset

  * ratio and load current
  op
  foreach range economy fast
    let ratio = v(fb_{$range}) / v(out_{$range})
    let rdiv = 1e-6 * v(out_{$range}) / (-i(vout_{$range}))
    echo "ratio_{$range}_{$level} = $&ratio"
    echo "rdiv_{$range}_{$level}_mohm = $&rdiv"
  end

  * Thevenin resistance at 1 kHz and own capacitance at 1 MHz
  ac lin 1 1k 1k
  foreach range economy fast
    let rth = 1e-3 * real(v(fb_{$range}))
    echo "rth_{$range}_{$level}_kohm = $&rth"
  end
  ac lin 1 1meg 1meg
  foreach range economy fast
    let cdiv = 1e15 * imag(1 / v(fb_{$range})) / (2 * pi * frequency)
    echo "cdiv_{$range}_{$level}_ff = $&cdiv"
  end
end
.endc
.end
