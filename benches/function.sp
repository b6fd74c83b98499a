* balnest from power-up, a step in each range
.include ../circuits/balnest.sp
.param cload=1n

* supply ramp, input steps and the range change
vdd vdd 0 pwl(0 0 10u {vdd})
vin in 0 pwl(0 0.2 700u 0.2 700.1u 0.3 1500u 0.3 1500.1u 0.15 1700u 0.15)
vrange rangesource 0 pwl(0 0 1400u 0 1401u {vdd})
xrrange rangesource range 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt

* buffer and load
* EN held high through the kit's 10 kOhm from the case's supply, as RANGE is driven
xren_en vdd en 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xrsource in in_buffer 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xbuffer vdd 0 in_buffer out range en balnest
cl out 0 {cload}

.control
set wr_singlescale
set wr_vecnames
tran 0.2u 1700u 0 1u uic
wrdata function.txt v(in) v(out)

* check at the end of each settled step
echo 690e-6 1390e-6 1490e-6 1690e-6 > function_checks.txt
.endc
.end
