#!/usr/bin/env tclsh
# Sizing bench of dfpt_tspc_1's second stage (the source paper, section 3: M5 and M6 are
# sized for VOUT = VDD/2). Both clocked devices of the stage (M4, M7) are held on, N1 is
# swept, and the N1 voltage at which N2 crosses VDD/2 is printed. Widths are read from the
# cell's CDL source. Usage: tclsh trip_m5m6.tcl [run dir]   (tt corner, 1.20 V, 25 C)
set here [file dirname [file normalize [info script]]]
set run [expr {[llength $argv] ? [lindex $argv 0] : "/tmp/ditap_trip_m5m6"}]
file mkdir $run
set kit $env(PDK_ROOT)/ihp-sg13g2
set f [open $here/dfpt_tspc_1.cdl]; set cdl [read $f]; close $f
foreach m {M4 M5 M6 M7} {
    if {![regexp -line "^$m \[^\\n\]* W=(\[0-9.\]+)u L=(\[0-9.\]+)u" $cdl -> w($m) l($m)]} {
        puts stderr "trip_m5m6: ERROR: $m not found in the CDL"; exit 1
    }
}
set f [open $run/.spiceinit w]
puts $f "set num_threads=1"
puts $f "osdi '$kit/libs.tech/ngspice/osdi/psp103.osdi'"
puts $f "osdi '$kit/libs.tech/ngspice/osdi/psp103_nqs.osdi'"
close $f
set f [open $run/trip.sp w]
puts $f "* dfpt_tspc_1 stage-2 switching point
.lib $kit/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.temp 25
VDD VDD 0 1.2
VN1 N1 0 0.6
XM4 n4a 0 VDD VDD sg13_lv_pmos w=$w(M4)u l=$l(M4)u
XM5 N2 N1 n4a VDD sg13_lv_pmos w=$w(M5)u l=$l(M5)u
XM6 N2 N1 n4b 0 sg13_lv_nmos w=$w(M6)u l=$l(M6)u
XM7 n4b VDD 0 0 sg13_lv_nmos w=$w(M7)u l=$l(M7)u
.control
dc VN1 0 1.2 0.001
meas dc vtrip find v(N1) when v(N2)=0.6
quit 0
.endc
.end"
close $f
cd $run
set out [exec ngspice -b trip.sp 2>@1]
if {![regexp {vtrip\s+=\s+([-0-9.eE+]+)} $out -> v]} { puts stderr "trip_m5m6: ERROR: no vtrip in ngspice output"; exit 1 }
puts [format "stage-2 switching point: N1 = %.3f V for N2 = 0.600 V (VDD/2); M5 W=%su, M6 W=%su" $v $w(M5) $w(M6)]
