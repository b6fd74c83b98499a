feedback divider ratio, switches and pole

.param range_level=0
.param out_level=0.6

* supply and drive
vsup vdd 0 {vdd}
vout out 0 dc {out_level} ac 0
vrange range_source 0 dc {range_level*vdd} pwl(0 0 20u 0 21u {vdd})
xrrange range_source range 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt

* divider under test
* EN held high through the kit's 10 kOhm from the case's supply, as RANGE is driven
xren_en vdd en 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
x1 out fb vdd 0 range en feedback_divider

* divider turned off, OUT held 10 mV above VSS for the discharge switch
vout_off out_off 0 dc 10m
xren_off 0 en_off 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
x2 out_off fb_off vdd 0 range en_off feedback_divider
cload_off fb_off 0 0.2p

* amplifier gates and test current
cload fb 0 0.2p
iinj 0 fb dc 0 ac 0

.options method=gear reltol=1e-4
.save v(out) v(fb) i(vout) i(vout_off) onoise_spectrum @n.x1.xmfoot.nsg13_lv_nmos[ids] @n.x1.xmlink.nsg13_lv_nmos[ids]
+ @n.x1.xn_discharge.nsg13_lv_nmos[ids] @n.x2.xn_discharge.nsg13_lv_nmos[ids]

.control
set num_threads=1

* Take the divider current from a transient that switches RANGE high at 20 us.
echo "feedback_divider: transient, economy then fast"
tran 0.1u 50u
let idiv_economy = -1
let idiv_fast = -1
meas tran idiv_economy avg i(vout) from=15u to=19u
meas tran idiv_fast avg i(vout) from=45u to=49u
let idiv_economy_ua = -idiv_economy*1e6
let idiv_fast_ua = -idiv_fast*1e6
if idiv_economy_ua > 0
  echo "idiv_economy_ua = $&idiv_economy_ua"
end
if idiv_fast_ua > 0
  echo "idiv_fast_ua = $&idiv_fast_ua"
end

* Take the discharge switch's on-resistance from the divider turned off
echo "feedback_divider: discharge switch with EN low"
let idischarge = 0
meas tran idischarge find @n.x2.xn_discharge.nsg13_lv_nmos[ids] at=49u
if idischarge > 0
  let r_discharge_kohm = 10m/idischarge/1e3
  echo "r_discharge_kohm = $&r_discharge_kohm"
end

foreach level 0 1
  if $level = 0
    set mode = economy
  else
    set mode = fast
  end
  alterparam range_level = $level
  reset

  * sweep the output for the ratio error and switch currents
  echo "feedback_divider: $mode range, dc sweep of OUT"
  dc vout 0.2 0.8 0.2
  let err = (v(fb) - v(out)/2)*1e3
  let err_max = vecmax(abs(err))
  let err_200 = err[0]
  let err_600 = err[2]
  let err_800 = err[3]
  echo "error_{$mode}_mv = $&err_max"
  echo "error_{$mode}_200_mv = $&err_200"
  echo "error_{$mode}_600_mv = $&err_600"
  echo "error_{$mode}_800_mv = $&err_800"
  let ilink = @n.x1.xmlink.nsg13_lv_nmos[ids]
  let leak_out = vecmax(abs(@n.x1.xn_discharge.nsg13_lv_nmos[ids]))*1e9
  echo "leak_out_{$mode}_na = $&leak_out"
  let ifoot = @n.x1.xmfoot.nsg13_lv_nmos[ids]
  if $level = 0
    let leak_fb = vecmax(abs(ilink))*1e9
    let leak_fb_200 = ilink[0]*1e9
    let leak_foot = vecmax(abs(ifoot))*1e9
    echo "leak_fb_economy_na = $&leak_fb"
    echo "leak_fb_economy_200_na = $&leak_fb_200"
    echo "leak_foot_economy_na = $&leak_foot"
  else
    let ifoot_800 = ifoot[3]*1e6
    let ilink_max = vecmax(abs(ilink))*1e9
    echo "i_foot_fast_800_ua = $&ifoot_800"
    echo "i_link_fast_na = $&ilink_max"
  end

  * inject a current at FB with OUT held
  echo "feedback_divider: $mode range, FB impedance"
  alter @iinj[acmag] = 1
  alter @vout[acmag] = 0
  ac lin 1 1k 1k
  let r_th = mag(v(fb))/1e3
  echo "r_th_{$mode}_kohm = $&r_th"
  ac lin 1 1meg 1meg
  let cdiv = imag(1/v(fb))/(2*pi*frequency)*1e15 - 200
  echo "cdiv_{$mode}_ff = $&cdiv"

  * drive OUT for the divider pole
  echo "feedback_divider: $mode range, V(FB)/V(OUT)"
  alter @iinj[acmag] = 0
  alter @vout[acmag] = 1
  ac dec 50 10k 1g
  let gain = db(v(fb)/v(out))
  let drop = gain - gain[0] + 3
  let fd = -1
  meas ac fd when drop=0 fall=1
  let fd_mhz = fd/1e6
  if fd > 0
    echo "fd_{$mode}_mhz = $&fd_mhz"
  end

  * check that rhigh makes thermal noise
  echo "feedback_divider: $mode range, noise at FB"
  noise v(fb) vout lin 1 10k 10k
  let noise_nv = onoise_spectrum*1e9
  echo "noise_{$mode}_nv = $&noise_nv"
end
.endc
.end
