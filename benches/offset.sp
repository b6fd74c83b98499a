* balnest offset, one mismatch sample
.include ../circuits/balnest.sp
.param cload=1n

* supply, input and range pins
vdd vdd 0 {vdd}
vin in 0 0.25
rrange_economy range_economy 0 10k
vrange rangehigh 0 {vdd}
rrange_fast rangehigh range_fast 10k

* one buffer in each range
rsource_economy in in_economy 10k
xeconomy vdd 0 in_economy out_economy range_economy balnest
cl_economy out_economy 0 {cload}
rsource_fast in in_fast 10k
xfast vdd 0 in_fast out_fast range_fast balnest
cl_fast out_fast 0 {cload}

.control
op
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
