* balnest long sequence
.include ../circuits/balnest.sp
.param cload=1n

* supply ramp, input steps and two range changes
vdd vdd 0 pwl(0 0 10u {vdd})
vin in 0 pwl(0 0.1 3m 0.1 3.0001m 0.4 6m 0.4 6.0001m 0.25 9.5m 0.25 9.5001m 0.1 10m 0.1 10.0001m 0.4 10.5m 0.4 10.5001m 0.2 14m 0.2)
vrange rangesource 0 pwl(0 0 9m 0 9.001m {vdd} 11m {vdd} 11.001m 0)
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
tran 1u 14m 0 2u uic
wrdata function.txt v(in) v(out)

* check at the end of each settled step
echo 2.99e-3 5.99e-3 8.99e-3 9.49e-3 9.99e-3 10.49e-3 10.99e-3 13.99e-3 > function_checks.txt
.endc
.end
