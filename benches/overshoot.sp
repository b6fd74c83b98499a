* balnest small-step overshoot into 0.1 nF
.include ../circuits/balnest.sp
.param cload=100p

* supply, range pins and a 5 mV input step up and back
vdd vdd 0 {vdd}
vin in 0 pwl(0 0.25 20u 0.25 20.01u 0.255 120u 0.255 120.01u 0.25 220u 0.25)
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
* Go straight to source stepping, because gmin stepping fails on this circuit
* at some crossings and leaves a transient operating point off its target.
option gminsteps=0
op
if abs(v(out_economy) - 0.5) gt 0.05 or abs(v(out_fast) - 0.5) gt 0.05
  echo "overshoot: operating point is off its target, no figures"
  quit 1
end
tran 20n 220u 0 50n

* step windows for the measurement
echo up 20e-6 120e-6 > overshoot_windows.txt
echo down 120e-6 220e-6 >> overshoot_windows.txt
wrdata overshoot.txt v(in) v(out_economy) v(out_fast)
.endc
.end
