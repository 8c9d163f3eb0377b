# ============================================================================
# run.tcl
# Builds and runs one logic testbench in Icarus
# ============================================================================

set benches {
    bench elltick_logic_tb
    reset elltick_logic_reset_tb
}

if {[llength $argv] != 1 || ![dict exists $benches [lindex $argv 0]]} {
    puts stderr "usage: tclsh tests/logic/run.tcl bench|reset"
    exit 1
}
set top [dict get $benches [lindex $argv 0]]

cd [file normalize [file join [file dirname [info script]] .. ..]]
file mkdir build
set image build/$top.vvp
set sources [list rtl/elltick_logic.sv tests/logic/ring_model.sv tests/logic/$top.sv]

if {[catch {exec iverilog -g2012 -o $image -s $top {*}$sources 2>@1} message]} {
    puts stderr $message
    exit 1
}

# vvp exits 1 through $fatal when a check fails
set status [catch {exec vvp -n $image 2>@1} output]
regsub {\nchild process exited abnormally$} $output {} output
puts $output
exit [expr {$status != 0}]
