* loop probe on a known network
* Ideal transconductors stand in for the amplifier so that every figure has a closed form.
.param cload=100p
.param gm_economy=0.18m rout_economy=2meg rleg_economy=1.5meg cgate_economy=0.4244p
.param gm_fast=1.3m rout_fast=80k rleg_fast=150k cgate_fast=0.4244p

* input
vin in 0 0.3

* economy network
gamp_economy 0 outa_economy in inn_economy {gm_economy}
rout_economy outa_economy 0 {rout_economy}
cl_economy outa_economy 0 {cload}
vinjout_economy outd_economy outa_economy dc 0 ac 0
vinjfb_economy inn_economy fb_economy dc 0 ac 1
rtop_economy outd_economy fb_economy {rleg_economy}
rbottom_economy fb_economy 0 {rleg_economy}
cgate_economy inn_economy 0 {cgate_economy}

* fast network
gamp_fast 0 outa_fast in inn_fast {gm_fast}
rout_fast outa_fast 0 {rout_fast}
cl_fast outa_fast 0 {cload}
vinjout_fast outd_fast outa_fast dc 0 ac 0
vinjfb_fast inn_fast fb_fast dc 0 ac 1
rtop_fast outd_fast fb_fast {rleg_fast}
rbottom_fast fb_fast 0 {rleg_fast}
cgate_fast inn_fast 0 {cgate_fast}

.control
set wr_singlescale
set wr_vecnames

* gain at low frequency from the gate injection
ac dec 2 0.1 1
foreach range economy fast
  let inn = v(inn_{$range})
  let fb = v(fb_{$range})
  let outd = v(outd_{$range})
  wrdata loop_dc_{$range}.txt real(inn) imag(inn) real(fb) imag(fb) real(outd) imag(outd)
end

* sweep from the output injection
alter @vinjfb_economy[acmag] = 0
alter @vinjfb_fast[acmag] = 0
alter @vinjout_economy[acmag] = 1
alter @vinjout_fast[acmag] = 1
ac dec 40 0.1 1g
foreach range economy fast
  let outa = v(outa_{$range})
  let outd = v(outd_{$range})
  let fb = v(fb_{$range})
  wrdata loop_ac_{$range}.txt real(outa) imag(outa) real(outd) imag(outd) real(fb) imag(fb)
end
.endc
.end
