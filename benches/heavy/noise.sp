* balnest_heavy input noise, fast range
.include ../../circuits/balnest_heavy.sp
.param cload=10n

* supply, input and range pin
vdd vdd 0 {vdd}
vin in 0 dc 0.3 ac 1
vrange rangehigh 0 {vdd}
xrrange_fast rangehigh range_fast 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt

* The kit resistor stands for the DAC's source and adds its own 13 nV/rtHz, because it cannot be silenced.
* EN held high through the kit's 10 kOhm from the case's supply, as RANGE is driven
xren_en vdd en 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xrsource in in_fast 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xfast vdd 0 in_fast out range_fast en balnest_heavy
cl out 0 {cload}

.control
set num_threads=1

* Go straight to source stepping, because gmin stepping fails on this circuit
* at the slow corner and then costs four times as long.
option gminsteps=0
op
if abs(v(out) - 0.6) gt 0.05
  echo "noise: operating point is off its target, no figures"
  quit 1
end
noise v(out) vin lin 1 10k 10k
setplot noise1
let in_fast_nv = 1e9 * inoise_spectrum
let out_fast_nv = 1e9 * onoise_spectrum
echo "in_fast_nv = $&in_fast_nv"
echo "out_fast_nv = $&out_fast_nv"
.endc
.end
