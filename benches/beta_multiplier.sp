* beta multiplier reference current
.param vdd=1.2
.options method=gear reltol=1e-4

* Ramp the supply and hold EN high through the kit's 10 kOhm
vsup vdd 0 pwl(0 0 1u {vdd})
xren_en vdd en 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt

* Reference under test
xref vdd 0 vbn en beta_multiplier

* Load VBN with ten mirror units, as the bias mirrors do
* Each unit copies the narrow stack into a drain held at mid-supply. The first
* one is metered, because the extracted block's devices carry no schematic names.
vcopy_meter copy_drain 0 {vdd/2}
vload_drain load_drain 0 {vdd/2}
xn_copy copy_drain vbn copy_mid 0 sg13_lv_nmos w=16u l=1u
xn_copy_bottom copy_mid vbn 0 0 sg13_lv_nmos w=4u l=2u
xn_load load_drain vbn load_mid 0 sg13_lv_nmos w=16u l=1u m=9
xn_load_bottom load_mid vbn 0 0 sg13_lv_nmos w=4u l=2u m=9

.control
set num_threads=1
save i(vcopy_meter)
echo "beta_multiplier: 1 us supply ramp, read after 40 us"
tran 10n 40u 0 100n

* Read the metered unit
let i_unit = 1
meas tran i_unit find i(vcopy_meter) at=40u
if i_unit < 0
  let iref_ua = -i_unit * 1e6
  echo "iref_ua = $&iref_ua"
end
.endc
.end
