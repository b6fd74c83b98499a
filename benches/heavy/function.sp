* balnest_heavy from power-up, a step in each range
.include ../../circuits/balnest_heavy.sp
.param cload=10n

* supply ramp, input steps and the range change
* Each window is at least twice the time that the slow corner needs to bring
* OUT within 5 mV of its target.
vdd vdd 0 pwl(0 0 10u {vdd})
vin in 0 pwl(0 0.2 1500u 0.2 1500.1u 0.3 2800u 0.3 2800.1u 0.15 3100u 0.15)
vrange rangesource 0 pwl(0 0 2500u 0 2501u {vdd})
xrrange rangesource range 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt

* buffer and load
* EN held high through the kit's 10 kOhm from the case's supply, as RANGE is driven
xren_en vdd en 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xrsource in in_buffer 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xbuffer vdd 0 in_buffer out range en balnest_heavy
cl out 0 {cload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(in) v(out)
tran 0.5u 3100u 0 1u uic
wrdata function.txt v(in) v(out)

* check at the end of each settled step and after the range change
echo 1490e-6 2490e-6 2790e-6 3090e-6 > function_checks.txt
.endc
.end
