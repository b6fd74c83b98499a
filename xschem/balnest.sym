v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include $::BALNEST_ROOT/circuits/balnest.sp
.include $::BALNEST_ROOT/circuits/beta_multiplier.sp
.include $::BALNEST_ROOT/circuits/bias_mirrors.sp
.include $::BALNEST_ROOT/circuits/ncm_amplifier.sp
.include $::BALNEST_ROOT/circuits/feedback_divider.sp
)"
}
V {}
S {}
E {}
L 4 -120 -60 120 -60 {}
L 4 120 -60 120 60 {}
L 4 120 60 -120 60 {}
L 4 -120 60 -120 -60 {}
L 7 0 -100 0 -60 {}
L 7 0 60 0 100 {}
L 7 -160 -20 -120 -20 {}
L 7 -160 20 -120 20 {}
L 7 120 0 160 0 {}
L 7 -160 50 -120 50 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDD dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
B 5 -162.5 -22.5 -157.5 -17.5 {name=IN dir=in}
B 5 157.5 -2.5 162.5 2.5 {name=OUT dir=out}
B 5 -162.5 17.5 -157.5 22.5 {name=RANGE dir=in}
B 5 -162.5 47.5 -157.5 52.5 {name=EN dir=in}
T {@symname} -42 -10 0 0 0.35 0.35 {}
T {@name} 125 -85 0 0 0.25 0.25 {}
T {VDD} -12 -55 0 0 0.2 0.2 {}
T {VSS} -12 42 0 0 0.2 0.2 {}
T {IN} -114 -27 0 0 0.2 0.2 {}
T {RANGE} -114 13 0 0 0.2 0.2 {}
T {EN} -114 43 0 0 0.2 0.2 {}
T {OUT} 84 -7 0 0 0.2 0.2 {}
