* balnest supply current
.include ../circuits/balnest.sp
.param cload=100p

* separate supplies for the two ranges, ramped from zero
vdd_economy vdd_economy 0 pwl(0 0 10u {vdd})
vdd_fast vdd_fast 0 pwl(0 0 10u {vdd})
vin in 0 0.3
xrrange_economy range_economy 0 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xrrange_fast vdd_fast range_fast 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt

* one buffer in each range
* EN held high through the kit's 10 kOhm from the case's supply, as RANGE is driven
xren_en_economy vdd_economy en_economy 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xren_en_fast vdd_fast en_fast 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xrsource_economy in in_economy 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xeconomy vdd_economy 0 in_economy out_economy range_economy en_economy balnest
cl_economy out_economy 0 {cload}
xrsource_fast in in_fast 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xfast vdd_fast 0 in_fast out_fast range_fast en_fast balnest
cl_fast out_fast 0 {cload}

.control
tran 0.2u 800u uic

* average over the last 100 us, once the output has settled
meas tran idd_economy avg i(vdd_economy) from=700u to=800u
meas tran idd_fast avg i(vdd_fast) from=700u to=800u
meas tran out_economy find v(out_economy) at=800u
meas tran out_fast find v(out_fast) at=800u
if abs(out_economy - 0.6) gt 0.05 or abs(out_fast - 0.6) gt 0.05
  echo "supply: output has not settled at 0.6 V, no figures"
  quit 1
end
let idd_economy_ua = -1e6 * idd_economy
let idd_fast_ua = -1e6 * idd_fast
echo "idd_economy_ua = $&idd_economy_ua"
echo "idd_fast_ua = $&idd_fast_ua"
.endc
.end
