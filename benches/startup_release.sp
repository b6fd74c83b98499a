* beta multiplier start-up release
.include ../circuits/balnest.sp
.param vdd=1.2
.param cload=1n
.options method=gear reltol=1e-4

* Reference loaded by the whole buffer in the fast range
* Keep the buffer unpowered in the first operating point, which only reads the
* forced reference. With the buffer's own loop in it, that point failed to
* converge in one of 30 mismatch samples at ss, 1.08 V.
.param buffer_on=0
vsup vdd 0 {vdd}
vsup_buffer vdd_buffer 0 {buffer_on*vdd}
vin in 0 0.3
* EN held high through the kit's 10 kOhm from the case's supply, as RANGE is driven
xren_en vdd_buffer en 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xrsource in in_buffer 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xrrange range vdd_buffer 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xbuffer vdd_buffer 0 in_buffer out range en balnest
cl out 0 {cload}

* Start from the zero-current state
.ic v(xbuffer.xreference.vbp)={vdd} v(xbuffer.vbn)=0 v(xbuffer.xreference.src)=0
.ic v(xbuffer.vbt)={vdd} v(xbuffer.xbias.fast)=0 v(range)={vdd}
.ic v(xbuffer.xbias.range_n)=0 v(xbuffer.xbias.range_p)={vdd}
.param ic_pull1={vdd} ic_pull2={vdd} ic_pull3={vdd} ic_pull4={vdd} ic_pull5={vdd} ic_pull6={vdd} ic_pull7={vdd} ic_pull8={vdd} ic_pull9={vdd} ic_pull10={vdd}
+ ic_pull11={vdd} ic_pull12={vdd} ic_pull13={vdd} ic_pull14={vdd} ic_pull15={vdd} ic_pull16={vdd} ic_pull17={vdd} ic_pull18={vdd} ic_pull19={vdd} ic_chain_end={vdd} ic_detect={vdd}
.ic v(xbuffer.xreference.pull1)={ic_pull1} v(xbuffer.xreference.pull2)={ic_pull2} v(xbuffer.xreference.pull3)={ic_pull3} v(xbuffer.xreference.pull4)={ic_pull4} v(xbuffer.xreference.pull5)={ic_pull5}
.ic v(xbuffer.xreference.pull6)={ic_pull6} v(xbuffer.xreference.pull7)={ic_pull7} v(xbuffer.xreference.pull8)={ic_pull8} v(xbuffer.xreference.pull9)={ic_pull9} v(xbuffer.xreference.pull10)={ic_pull10}
.ic v(xbuffer.xreference.pull11)={ic_pull11} v(xbuffer.xreference.pull12)={ic_pull12} v(xbuffer.xreference.pull13)={ic_pull13} v(xbuffer.xreference.pull14)={ic_pull14} v(xbuffer.xreference.pull15)={ic_pull15}
.ic v(xbuffer.xreference.pull16)={ic_pull16} v(xbuffer.xreference.pull17)={ic_pull17} v(xbuffer.xreference.pull18)={ic_pull18} v(xbuffer.xreference.pull19)={ic_pull19}
.ic v(xbuffer.xreference.chain_end)={ic_chain_end} v(xbuffer.xreference.detect)={ic_detect}

* Zero-current state held by force, for the start-up's own nodes
xren_stuck vdd en_stuck 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xref_stuck vdd 0 vbn_stuck en_stuck beta_multiplier
vstuck vbn_stuck 0 0

.control
set num_threads=1
echo "startup_release: zero-current state held by force"
op
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
  let stuck_node = v(xref_stuck.pull$k)
  alterparam ic_pull$k = $&stuck_node
end
let detect_stuck_v = v(xref_stuck.detect)
let chain_end_stuck_v = v(xref_stuck.chain_end)
alterparam ic_chain_end = $&chain_end_stuck_v
alterparam ic_detect = $&detect_stuck_v
alterparam buffer_on = 1
reset

* Run the start and let the core settle
save @n.xbuffer.xreference.xp_copy.nsg13_lv_pmos[ids] @n.xbuffer.xreference.xn_start.nsg13_lv_nmos[ids]
+ @n.xbuffer.xreference.xp_pull1.nsg13_lv_pmos[ids] v(xbuffer.xreference.detect)
echo "startup_release: held supply from zero current, 50 us"
tran 10n 50u 0 100n

* Read the start-up once the core runs
* Each reading starts at a value that fails its row, because a failed measure
* keeps the old value.
let i_ref = -1
let i_start = 1
let v_detect = 10
let i_pull = 1
meas tran i_ref find @n.xbuffer.xreference.xp_copy.nsg13_lv_pmos[ids] at=50u
meas tran i_start find @n.xbuffer.xreference.xn_start.nsg13_lv_nmos[ids] at=50u
meas tran v_detect find v(xbuffer.xreference.detect) at=50u
meas tran i_pull find @n.xbuffer.xreference.xp_pull1.nsg13_lv_pmos[ids] at=50u
let iref_ua = 1e6 * i_ref
let start_idle_na = 1e9 * abs(i_start)
let detect_run_v = v_detect
let startup_idle_na = 1e9 * abs(i_pull)
echo "iref_ua = $&iref_ua"
echo "start_idle_na = $&start_idle_na"
echo "detect_run_v = $&detect_run_v"
echo "startup_idle_na = $&startup_idle_na"

* Count the start device as let go below 1 nA, 1% of the startup row's 0.1 uA
let start_released = 0
if start_idle_na < 1
  let start_released = 1
end
echo "start_released = $&start_released"
.endc
.end
