* balnest_heavy offset, one mismatch sample
.include ../../circuits/balnest_heavy.sp
.param cload=10n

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

* Start the operating point search with OUT at its target, as in balnest's bench
.nodeset v(out_economy)=0.5 v(out_fast)=0.5

.control
set num_threads=1

* Go straight to source stepping, because gmin stepping fails on this circuit
* at the slow corner and then costs four times as long.
option gminsteps=0
op

* Search once more from where the first search stopped, if OUT is off target, as in balnest's bench
if abs(v(out_economy) - 0.5) gt 0.1 or abs(v(out_fast) - 0.5) gt 0.1
  echo "offset: OUT off its target after the first search, searching again"
  op
end
if abs(v(out_economy) - 0.5) gt 0.1 or abs(v(out_fast) - 0.5) gt 0.1
  echo "offset: operating point is off its target, no figures"
  quit 1
end
let offset_economy_mv = 1e3 * (v(out_economy) / 2 - v(in))
let offset_fast_mv = 1e3 * (v(out_fast) / 2 - v(in))
echo "offset_economy_mv = $&offset_economy_mv"
echo "offset_fast_mv = $&offset_fast_mv"
.endc
.end
