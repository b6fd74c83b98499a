* balnest_heavy settling into 10 nF
.include ../../circuits/balnest_heavy.sp
.param cload=10n

* supply, range pins and the input steps
vdd vdd 0 {vdd}
vin in 0 pwl(0 0.225 20u 0.225 20.1u 0.375 1620u 0.375 1620.1u 0.225 3220u 0.225)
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
set num_threads=1
set wr_singlescale
set wr_vecnames

* Go straight to source stepping, because gmin stepping fails on this circuit
* at the slow corner and then costs four times as long.
option gminsteps=0

* check the starting point, then step
op
if abs(v(out_economy) - 0.45) gt 0.05 or abs(v(out_fast) - 0.45) gt 0.05
  echo "settle: operating point is off its target, no figures"
  quit 1
end
save v(in) v(out_economy) v(out_fast)
tran 0.5u 3220u 0 1u

* step windows for the measurement
echo up 20e-6 1620e-6 > settle_windows.txt
echo down 1620e-6 3220e-6 >> settle_windows.txt
wrdata settle.txt v(in) v(out_economy) v(out_fast)
.endc
.end
