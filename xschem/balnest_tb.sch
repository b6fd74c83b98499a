v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {balnest from power-up, with IN stepped from 0.2 V to 0.35 V in the fast range} -780 -280 0 0 0.4 0.4 {}
T {Cload is the decoupling on the pin, off the chip} 340 160 0 0 0.25 0.25 {}
N -760 -110 -760 -30 {lab=VDD}
N -760 30 -760 80 {lab=GND}
N -620 -110 -620 -30 {lab=DAC}
N -620 30 -620 80 {lab=GND}
N -440 -110 -440 -30 {lab=DAC}
N -440 30 -440 80 {lab=IN}
N -220 -110 -220 -30 {lab=VDD}
N -220 30 -220 80 {lab=RANGE}
N 200 -140 200 -100 {lab=VDD}
N 200 100 200 140 {lab=GND}
N 0 -20 40 -20 {lab=IN}
N 0 20 40 20 {lab=RANGE}
N 0 50 40 50 {lab=EN}
N -100 -110 -100 -30 {lab=VDD}
N -100 30 -100 80 {lab=EN}
N 360 0 460 0 {lab=OUT}
N 460 0 460 10 {lab=OUT}
N 460 70 460 140 {lab=GND}
C {devices/vsource.sym} -760 0 0 0 {name=Vsupply value="pwl(0 0 10u 1.2)"}
C {devices/lab_pin.sym} -760 -110 0 0 {name=p1 lab=VDD}
C {devices/gnd.sym} -760 80 0 0 {name=l1 lab=GND}
C {devices/vsource.sym} -620 0 0 0 {name=Vdac value="pwl(0 0.2 60u 0.2 60.1u 0.35)"}
C {devices/lab_pin.sym} -620 -110 0 0 {name=p2 lab=DAC}
C {devices/gnd.sym} -620 80 0 0 {name=l2 lab=GND}
C {sg13g2_pr/rhigh.sym} -440 0 0 0 {name=Rsource
w=0.5e-6
l=2.99e-6
model=rhigh
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -440 -110 0 0 {name=p3 lab=DAC}
C {devices/lab_pin.sym} -440 80 0 0 {name=p4 lab=IN}
C {sg13g2_pr/rhigh.sym} -220 0 0 0 {name=Rrange
w=0.5e-6
l=2.99e-6
model=rhigh
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -220 -110 0 0 {name=p5 lab=VDD}
C {devices/lab_pin.sym} -220 80 0 0 {name=p6 lab=RANGE}
C {balnest.sym} 200 0 0 0 {name=xbuffer}
C {devices/lab_pin.sym} 200 -140 0 0 {name=p7 lab=VDD}
C {devices/gnd.sym} 200 140 0 0 {name=l3 lab=GND}
C {devices/lab_pin.sym} 0 -20 0 0 {name=p8 lab=IN}
C {devices/lab_pin.sym} 0 20 0 0 {name=p9 lab=RANGE}
C {devices/lab_pin.sym} 0 50 0 0 {name=p11 lab=EN}
C {sg13g2_pr/rhigh.sym} -100 0 0 0 {name=Ren
w=0.5e-6
l=2.99e-6
model=rhigh
body=GND
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} -100 -110 0 0 {name=p12 lab=VDD}
C {devices/lab_pin.sym} -100 80 0 0 {name=p13 lab=EN}
C {devices/capa.sym} 460 40 0 0 {name=Cload
m=1
value=1n
footprint=1206
device="ceramic capacitor"}
C {devices/lab_pin.sym} 460 0 0 1 {name=p10 lab=OUT}
C {devices/gnd.sym} 460 140 0 0 {name=l4 lab=GND}
C {devices/code_shown.sym} -780 240 0 0 {name=MODELS only_toplevel=true
format="tcleval( @value )"
value="
.lib $::MODELS_NGSPICE/cornerMOSlv.lib mos_tt
.lib $::MODELS_NGSPICE/cornerRES.lib res_typ
.control
pre_osdi $::PDK_ROOT/$::PDK/libs.tech/ngspice/osdi/psp103.osdi
pre_osdi $::PDK_ROOT/$::PDK/libs.tech/ngspice/osdi/psp103_nqs.osdi
pre_osdi $::PDK_ROOT/$::PDK/libs.tech/ngspice/osdi/r3_cmc.osdi
.endc
"}
C {devices/code_shown.sym} 0 240 0 0 {name=NGSPICE only_toplevel=true
value="
.temp 27
.options method=gear reltol=1e-4 noinit
.control
set num_threads=1
save v(in) v(out) v(vdd)
tran 0.1u 120u 0 0.5u

* read the settled values before the step and at the end
meas tran in_before find v(in) at=59u
meas tran out_before find v(out) at=59u
meas tran in_end find v(in) at=120u
meas tran out_end find v(out) at=120u
let error_before_mv = 1e3 * (out_before - 2 * in_before)
let in_mv = 1e3 * in_end
let out_mv = 1e3 * out_end
let error_mv = 1e3 * (out_end - 2 * in_end)
echo \\"error_before_step_mv = $&error_before_mv\\"
echo \\"in_mv = $&in_mv\\"
echo \\"out_mv = $&out_mv\\"
echo \\"error_mv = $&error_mv\\"
.endc
"}
