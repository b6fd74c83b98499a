* balnest_heavy long sequence
.include ../../circuits/balnest_heavy.sp
.param cload=10n

* supply ramp, input steps and two range changes
* The one economy step is 0.1 V and gets 3 ms, because economy slews a 100 nF
* load at about 0.1 V/ms and then settles with a time constant near 0.5 ms.
* Every other window is also at least twice what 100 nF needs to come within
* 5 mV of its target.
vdd vdd 0 pwl(0 0 10u {vdd})
vin in 0 pwl(0 0.2 1.2m 0.2 1.2001m 0.4 2.4m 0.4 2.4001m 0.1 4.4m 0.1 4.4001m 0.15 7.9m 0.15 7.9001m 0.3 8.9m 0.3)
vrange rangesource 0 pwl(0 0 10u {vdd} 3.9m {vdd} 3.901m 0 7.4m 0 7.401m {vdd})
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

* scale the largest time step with the load
* The loop's time constants grow with the load, so 0.5 us at 1 nF and 50 us
* at 100 nF resolve the same share of each settling. Finer steps (0.1 us at
* 1 nF, 5 us at 100 nF) moved no checked error by more than 1 uV.
let max_step = 500 * @cl[capacitance]
tran 0.5u 8.9m 0 $&max_step uic
wrdata function.txt v(in) v(out)

* check at the end of each settled step and range change
echo 1.19e-3 2.39e-3 3.89e-3 4.39e-3 7.39e-3 7.89e-3 8.89e-3 > function_checks.txt
.endc
.end
