* balnest_heavy fast-range settling into 10 nF for the model comparison
.param cload=10n

* supply, range pin and the input steps
vdd vdd 0 {vdd}
vin in 0 pwl(0 0.225 20u 0.225 20.1u 0.375 320u 0.375 320.1u 0.225 620u 0.225)
vrange rangehigh 0 {vdd}
xrrange_fast rangehigh range_fast 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt

* the buffer
* EN held high through the kit's 10 kOhm from the case's supply, as RANGE is driven
xren_en vdd en 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xrsource in in_fast 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xfast vdd 0 in_fast out_fast range_fast en balnest_heavy
cl_fast out_fast 0 {cload}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* check the starting point, then step
op
if abs(v(out_fast) - 0.45) gt 0.05
  echo "model_settle: operating point is off its target, no figures"
  quit 1
end
tran 0.1u 620u 0 0.2u
wrdata settle_fast.txt v(in) v(out_fast)
.endc
.end
