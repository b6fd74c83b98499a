* balnest_heavy transfer, OUT against twice IN
.include ../../circuits/balnest_heavy.sp
.param cload=1n

* supply, input and range pins
vdd vdd 0 {vdd}
vin in 0 0.25
xrrange_economy range_economy 0 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
vrange rangehigh 0 {vdd}
xrrange_fast rangehigh range_fast 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt

* one buffer in each range
* EN held high through the kit's 10 kOhm from the case's supply, as RANGE is driven
xren_en vdd en 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xrsource_economy in in_economy 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xeconomy vdd 0 in_economy out_economy range_economy en balnest_heavy
cl_economy out_economy 0 {cload}
xrsource_fast in in_fast 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xfast vdd 0 in_fast out_fast range_fast en balnest_heavy
cl_fast out_fast 0 {cload}

.control
op
dc vin 0.1 0.4 0.05

* print one line a point
let point = 0
while point lt length(v(in))
  let in_mv = 1e3 * v(in)[point]
  let out_economy_mv = 1e3 * v(out_economy)[point]
  let out_fast_mv = 1e3 * v(out_fast)[point]
  let twice_mv = 2 * in_mv
  echo "in $&in_mv mV: 2*in $&twice_mv mV, out economy $&out_economy_mv mV, out fast $&out_fast_mv mV"
  let point = point + 1
end
let error_economy_mv = 1e3 * vecmax(abs(v(out_economy) - 2 * v(in)))
let error_fast_mv = 1e3 * vecmax(abs(v(out_fast) - 2 * v(in)))
echo "transfer_error_economy_mv = $&error_economy_mv"
echo "transfer_error_fast_mv = $&error_fast_mv"

* IN outside its range, 0 V to 0.1 V and 0.4 V to 0.6 V
dc vin 0 0.6 0.05
let point = 0
while point lt length(v(in))
  if v(in)[point] lt 0.099 or v(in)[point] gt 0.401
    let in_mv = 1e3 * v(in)[point]
    let out_economy_mv = 1e3 * v(out_economy)[point]
    let out_fast_mv = 1e3 * v(out_fast)[point]
    let twice_mv = 2 * in_mv
    echo "outside: in $&in_mv mV: 2*in $&twice_mv mV, out economy $&out_economy_mv mV, out fast $&out_fast_mv mV"
  end
  let point = point + 1
end
.endc
.end
