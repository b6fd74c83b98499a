* balnest settling into 1 nF
.include ../circuits/balnest.sp
.param cload=1n

* supply, range pins and the input steps
vdd vdd 0 {vdd}
vin in 0 pwl(0 0.225 20u 0.225 20.1u 0.375 720u 0.375 720.1u 0.225 1420u 0.225)
xrrange_economy range_economy 0 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
vrange rangehigh 0 {vdd}
xrrange_fast rangehigh range_fast 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt

* one buffer in each range
* EN held high through the kit's 10 kOhm from the case's supply, as RANGE is driven
xren_en vdd en 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xrsource_economy in in_economy 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xeconomy vdd 0 in_economy out_economy range_economy en balnest
cl_economy out_economy 0 {cload}
xrsource_fast in in_fast 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xfast vdd 0 in_fast out_fast range_fast en balnest
cl_fast out_fast 0 {cload}

.control
set wr_singlescale
set wr_vecnames

* check the starting point, then step
op
if abs(v(out_economy) - 0.45) gt 0.05 or abs(v(out_fast) - 0.45) gt 0.05
  echo "settle: operating point is off its target, no figures"
  quit 1
end
tran 0.1u 1420u 0 0.2u

* step windows for the measurement
echo up 20e-6 720e-6 > settle_windows.txt
echo down 720e-6 1420e-6 >> settle_windows.txt
wrdata settle.txt v(in) v(out_economy) v(out_fast)
.endc
.end
