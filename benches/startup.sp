* beta multiplier start-up
.param vdd=1.2
.options method=gear reltol=1e-4

* Supplies for the three cases
vsup_fast vdd_fast 0 pwl(0 0 1u {vdd})
vsup_slow vdd_slow 0 pwl(0 0 1m {vdd})
vsup_held vdd_held 0 {vdd}

* Fast ramp case
xref_fast vdd_fast 0 vbn_fast beta_multiplier
xmir_fast vdd_fast 0 vbn_fast range_fast vbt_fast bias_mirrors
rrange_fast range_fast vdd_fast 5k
xtail_fast tail_fast vbt_fast vdd_fast vdd_fast sg13_lv_pmos w=8u l=2u m=14
etail_fast tail_fast 0 vdd_fast 0 0.58

* Slow ramp case
xref_slow vdd_slow 0 vbn_slow beta_multiplier
xmir_slow vdd_slow 0 vbn_slow range_slow vbt_slow bias_mirrors
rrange_slow range_slow vdd_slow 5k
xtail_slow tail_slow vbt_slow vdd_slow vdd_slow sg13_lv_pmos w=8u l=2u m=14
etail_slow tail_slow 0 vdd_slow 0 0.58

* Held supply case, started from the zero-current state
xref_held vdd_held 0 vbn_held beta_multiplier
xmir_held vdd_held 0 vbn_held range_held vbt_held bias_mirrors
rrange_held range_held vdd_held 5k
xtail_held tail_held vbt_held vdd_held vdd_held sg13_lv_pmos w=8u l=2u m=14
etail_held tail_held 0 vdd_held 0 0.58
.ic v(xref_held.vbp)={vdd} v(vbn_held)=0 v(xref_held.src)=0
.ic v(vbt_held)={vdd} v(xmir_held.fast)=0 v(range_held)={vdd}
.ic v(xmir_held.range_n)=0 v(xmir_held.range_p)={vdd}

.control
set num_threads=1
save @n.xref_fast.xp_copy.nsg13_lv_pmos[ids] @n.xref_slow.xp_copy.nsg13_lv_pmos[ids]
+ @n.xref_held.xp_copy.nsg13_lv_pmos[ids] @n.xref_held.xp_pull1.nsg13_lv_pmos[ids]
echo "startup: 1 us ramp, 1 ms ramp and held supply from zero current"
tran 100n 1.1m 0 1u uic

* Read each case 20 us after its supply is complete
* The core also leaves the zero-current state on leakage alone, within about
* 100 us at the slow corner, so a late reading cannot tell a working start-up
* from a missing one.
let i_fast = -1
let i_slow = -1
let i_held = -1
meas tran i_fast find @n.xref_fast.xp_copy.nsg13_lv_pmos[ids] at=21u
meas tran i_slow find @n.xref_slow.xp_copy.nsg13_lv_pmos[ids] at=1.02m
meas tran i_held find @n.xref_held.xp_copy.nsg13_lv_pmos[ids] at=20u
let iref_fast_ramp_ua = i_fast * 1e6
let iref_slow_ramp_ua = i_slow * 1e6
let iref_held_ua = i_held * 1e6
let iref_ua = min(iref_fast_ramp_ua, min(iref_slow_ramp_ua, iref_held_ua))
echo "iref_fast_ramp_ua = $&iref_fast_ramp_ua"
echo "iref_slow_ramp_ua = $&iref_slow_ramp_ua"
echo "iref_held_ua = $&iref_held_ua"
echo "iref_ua = $&iref_ua"

* Time the held start to half the final current
let i_final = -1
meas tran i_final find @n.xref_held.xp_copy.nsg13_lv_pmos[ids] at=1.1m
let i_half = i_final / 2
let t_half = -1
meas tran t_half when @n.xref_held.xp_copy.nsg13_lv_pmos[ids]=$&i_half rise=1
let start_held_us = t_half * 1e6
echo "start_held_us = $&start_held_us"

* Read the start-up current once the core runs
let i_pull = -1
meas tran i_pull find @n.xref_held.xp_pull1.nsg13_lv_pmos[ids] at=1.1m
let startup_idle_na = i_pull * 1e9
echo "startup_idle_na = $&startup_idle_na"
.endc
.end
