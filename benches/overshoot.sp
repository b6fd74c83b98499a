* balnest small-step overshoot into 0.1 nF
.include ../circuits/balnest.sp
.param cload=100p

* supply, range pins and a 5 mV input step up and back
vdd vdd 0 {vdd}
vin in 0 pwl(0 0.25 20u 0.25 20.01u 0.255 120u 0.255 120.01u 0.25 220u 0.25)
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
set wr_singlescale
set wr_vecnames

* check the starting point, then step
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
