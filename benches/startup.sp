* beta multiplier start-up
.include ../circuits/balnest.sp
.param vdd=1.2
.param cload=1n
.options method=gear reltol=1e-4

* Supplies and the DAC input for the three cases
vsup_fast vdd_fast 0 pwl(0 0 1u {vdd})
vsup_slow vdd_slow 0 pwl(0 0 1m {vdd})
* Keep the held case unpowered in the first operating point, which only reads
* the forced reference. With the held buffer's own loop in it, that point
* converged only by source stepping at the slow corner.
.param held_on=0
vsup_held vdd_held 0 {held_on*vdd}
vsup_stuck vdd_stuck 0 {vdd}
vin in 0 0.3

* Each case is a whole buffer in the fast range, so VBN and VBT carry their real loads
* Fast ramp case
* EN held high through the kit's 10 kOhm from the case's supply, as RANGE is driven
xren_en_fast vdd_fast en_fast 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xren_en_slow vdd_slow en_slow 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xren_en_held vdd_held en_held 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xrsource_fast in in_fast 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xrrange_fast range_fast vdd_fast 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xbuffer_fast vdd_fast 0 in_fast out_fast range_fast en_fast balnest
cl_fast out_fast 0 {cload}

* Slow ramp case
xrsource_slow in in_slow 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xrrange_slow range_slow vdd_slow 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xbuffer_slow vdd_slow 0 in_slow out_slow range_slow en_slow balnest
cl_slow out_slow 0 {cload}

* Held supply case, started from the zero-current state
xrsource_held in in_held 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xrrange_held range_held vdd_held 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xbuffer_held vdd_held 0 in_held out_held range_held en_held balnest
cl_held out_held 0 {cload}
.ic v(xbuffer_held.xreference.vbp)={vdd} v(xbuffer_held.vbn)=0 v(xbuffer_held.xreference.src)=0
.ic v(xbuffer_held.vbt)={vdd} v(xbuffer_held.xbias.fast)=0 v(range_held)={vdd}
.ic v(xbuffer_held.xbias.range_n)=0 v(xbuffer_held.xbias.range_p)={vdd}
* The start-up's own nodes start where they sit while the core is stuck; the
* control section below takes these values from the forced case's operating point.
.param ic_pull1={vdd} ic_pull2={vdd} ic_pull3={vdd} ic_pull4={vdd} ic_pull5={vdd} ic_pull6={vdd} ic_pull7={vdd} ic_pull8={vdd} ic_pull9={vdd} ic_pull10={vdd}
+ ic_pull11={vdd} ic_pull12={vdd} ic_pull13={vdd} ic_pull14={vdd} ic_pull15={vdd} ic_pull16={vdd} ic_pull17={vdd} ic_pull18={vdd} ic_pull19={vdd} ic_chain_end={vdd} ic_detect={vdd}
.ic v(xbuffer_held.xreference.pull1)={ic_pull1} v(xbuffer_held.xreference.pull2)={ic_pull2} v(xbuffer_held.xreference.pull3)={ic_pull3} v(xbuffer_held.xreference.pull4)={ic_pull4} v(xbuffer_held.xreference.pull5)={ic_pull5}
.ic v(xbuffer_held.xreference.pull6)={ic_pull6} v(xbuffer_held.xreference.pull7)={ic_pull7} v(xbuffer_held.xreference.pull8)={ic_pull8} v(xbuffer_held.xreference.pull9)={ic_pull9} v(xbuffer_held.xreference.pull10)={ic_pull10}
.ic v(xbuffer_held.xreference.pull11)={ic_pull11} v(xbuffer_held.xreference.pull12)={ic_pull12} v(xbuffer_held.xreference.pull13)={ic_pull13} v(xbuffer_held.xreference.pull14)={ic_pull14} v(xbuffer_held.xreference.pull15)={ic_pull15}
.ic v(xbuffer_held.xreference.pull16)={ic_pull16} v(xbuffer_held.xreference.pull17)={ic_pull17} v(xbuffer_held.xreference.pull18)={ic_pull18} v(xbuffer_held.xreference.pull19)={ic_pull19}
.ic v(xbuffer_held.xreference.chain_end)={ic_chain_end} v(xbuffer_held.xreference.detect)={ic_detect}

* Zero-current state held by force at full supply: VBN tied to VSS, so the
* operating point shows where the start-up sits and what it drives into VBN
xren_en_stuck vdd_stuck en_stuck 0 rhigh w=0.5u l=2.99u b=0 $ kit resistor, 10 kOhm at tt
xref_stuck vdd_stuck 0 vbn_stuck en_stuck beta_multiplier
vstuck vbn_stuck 0 0

.control
set num_threads=1
save all i(vstuck)
echo "startup: zero-current state held by force"
op
let detect_stuck_v = v(xref_stuck.detect)
* current that the start-up pushes into VBN, which the source takes to VSS
let start_drive_na = 1e9 * i(vstuck)
echo "detect_stuck_v = $&detect_stuck_v"
echo "start_drive_na = $&start_drive_na"
foreach k 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19
  let stuck_node = v(xref_stuck.pull$k)
  alterparam ic_pull$k = $&stuck_node
end
let chain_end_stuck_v = v(xref_stuck.chain_end)
alterparam ic_chain_end = $&chain_end_stuck_v
alterparam ic_detect = $&detect_stuck_v
alterparam held_on = 1
reset
save @n.xbuffer_fast.xreference.xp_copy.nsg13_lv_pmos[ids] @n.xbuffer_slow.xreference.xp_copy.nsg13_lv_pmos[ids]
+ @n.xbuffer_held.xreference.xp_copy.nsg13_lv_pmos[ids] @n.xbuffer_fast.xreference.xp_pull1.nsg13_lv_pmos[ids]
+ @n.xbuffer_slow.xreference.xp_pull1.nsg13_lv_pmos[ids] @n.xbuffer_held.xreference.xp_pull1.nsg13_lv_pmos[ids]
echo "startup: 1 us ramp, 1 ms ramp and held supply from zero current"

* Start from an operating point with the held nodes forced, not with uic.
* With uic the first step redistributes charge, and the held core without its
* start device already carried 0.17 uA 0.1 ns into the run at the fast corner.
tran 10n 1.1m 0 1u

* Read the ramp cases 20 us after the supply is complete
let i_fast = -1
let i_slow = -1
meas tran i_fast find @n.xbuffer_fast.xreference.xp_copy.nsg13_lv_pmos[ids] at=21u
meas tran i_slow find @n.xbuffer_slow.xreference.xp_copy.nsg13_lv_pmos[ids] at=1.02m

* Read the held case after 100 ns
* The core also starts without its start device, because the PMOS pair mirrors
* the wide devices' subthreshold leakage into VBN (94 nA at the fast corner,
* 5 nA at tt, 0.1 nA at the slow corner). It then reached 0.1 uA after 0.26 us
* at the fast corner, 5 us at tt and 0.16 ms at the slow corner.
* The working start-up carries the core past 0.3 uA within 100 ns at every
* corner, so only a reading this early tells a missing start device from a
* working one at the fast corner.
let i_held = -1
meas tran i_held find @n.xbuffer_held.xreference.xp_copy.nsg13_lv_pmos[ids] at=100n
let i_held_late = -1
meas tran i_held_late find @n.xbuffer_held.xreference.xp_copy.nsg13_lv_pmos[ids] at=1.1m

let iref_fast_ramp_ua = i_fast * 1e6
let iref_slow_ramp_ua = i_slow * 1e6
let iref_held_ua = i_held * 1e6
let iref_held_final_ua = i_held_late * 1e6
let iref_ua = min(iref_fast_ramp_ua, min(iref_slow_ramp_ua, iref_held_ua))
echo "iref_fast_ramp_ua = $&iref_fast_ramp_ua"
echo "iref_slow_ramp_ua = $&iref_slow_ramp_ua"
echo "iref_held_ua = $&iref_held_ua"
echo "iref_held_final_ua = $&iref_held_final_ua"
echo "iref_ua = $&iref_ua"

* Read the pull-up current once the core runs, worst of the three cases
* Each reading starts at a value that fails the row, because a failed measure
* keeps the old value and the figure takes a maximum.
let pull_held = 1
let pull_fast = 1
let pull_slow = 1
meas tran pull_held find @n.xbuffer_held.xreference.xp_pull1.nsg13_lv_pmos[ids] at=1.1m
meas tran pull_fast find @n.xbuffer_fast.xreference.xp_pull1.nsg13_lv_pmos[ids] at=1.1m
meas tran pull_slow find @n.xbuffer_slow.xreference.xp_pull1.nsg13_lv_pmos[ids] at=1.1m
let startup_idle_na = 1e9 * max(abs(pull_held), max(abs(pull_fast), abs(pull_slow)))
echo "startup_idle_na = $&startup_idle_na"
.endc
.end
