# balnest xschem set-up

# kit libraries and models
if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq {}} {
  set env(PDK_ROOT) /opt/pdk
}
set env(PDK) ihp-sg13g2
source $env(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc

# project symbols and circuits
set BALNEST_ROOT [file dirname [file dirname [file normalize [info script]]]]
append XSCHEM_LIBRARY_PATH :$BALNEST_ROOT/xschem
