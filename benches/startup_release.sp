* beta multiplier start-up release
.param vdd=1.2
.options method=gear reltol=1e-4

* Reference with its mirror load
vsup vdd 0 {vdd}
xref vdd 0 vbn beta_multiplier
xmir vdd 0 vbn range vbt bias_mirrors
rrange range vdd 5k
xtail tail vbt vdd vdd sg13_lv_pmos w=8u l=2u m=14
etail tail 0 vdd 0 0.58

* Start from the zero-current state
.ic v(xref.vbp)={vdd} v(vbn)=0 v(xref.src)=0
.ic v(vbt)={vdd} v(xmir.fast)=0 v(range)={vdd}
.ic v(xmir.range_n)=0 v(xmir.range_p)={vdd}
.param ic_pull1={vdd} ic_pull2={vdd} ic_pull3={vdd} ic_pull4={vdd} ic_pull5={vdd} ic_pull6={vdd} ic_pull7={vdd} ic_pull8={vdd} ic_pull9={vdd} ic_pull10={vdd}
+ ic_pull11={vdd} ic_pull12={vdd} ic_pull13={vdd} ic_pull14={vdd} ic_pull15={vdd} ic_pull16={vdd} ic_pull17={vdd} ic_pull18={vdd} ic_pull19={vdd} ic_detect={vdd}
.ic v(xref.pull1)={ic_pull1} v(xref.pull2)={ic_pull2} v(xref.pull3)={ic_pull3} v(xref.pull4)={ic_pull4} v(xref.pull5)={ic_pull5}
.ic v(xref.pull6)={ic_pull6} v(xref.pull7)={ic_pull7} v(xref.pull8)={ic_pull8} v(xref.pull9)={ic_pull9} v(xref.pull10)={ic_pull10}
.ic v(xref.pull11)={ic_pull11} v(xref.pull12)={ic_pull12} v(xref.pull13)={ic_pull13} v(xref.pull14)={ic_pull14} v(xref.pull15)={ic_pull15}
.ic v(xref.pull16)={ic_pull16} v(xref.pull17)={ic_pull17} v(xref.pull18)={ic_pull18} v(xref.pull19)={ic_pull19}
.ic v(xref.detect)={ic_detect}

* Zero-current state held by force, for the start-up's own nodes
xref_stuck vdd 0 vbn_stuck beta_multiplier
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
alterparam ic_detect = $&detect_stuck_v
reset

* Run the start and let the core settle
save @n.xref.xp_copy.nsg13_lv_pmos[ids] @n.xref.xn_start.nsg13_lv_nmos[ids]
+ @n.xref.xp_pull1.nsg13_lv_pmos[ids] v(xref.detect)
echo "startup_release: held supply from zero current, 50 us"
tran 10n 50u 0 100n

* Read the start-up once the core runs
* Each reading starts at a value that fails its row, because a failed measure
* keeps the old value.
let i_ref = -1
let i_start = 1
let v_detect = 10
let i_pull = 1
meas tran i_ref find @n.xref.xp_copy.nsg13_lv_pmos[ids] at=50u
meas tran i_start find @n.xref.xn_start.nsg13_lv_nmos[ids] at=50u
meas tran v_detect find v(xref.detect) at=50u
meas tran i_pull find @n.xref.xp_pull1.nsg13_lv_pmos[ids] at=50u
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
