package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tb logic.tcl]
source [file join $root tb reset.tcl]
set cases [file join $root tests cases]

proc case_text {name} {
    return [logic::read_log [file join $::cases $name]]
}

# COUNT LINES
test counts-good {a clean log gives its counts} -body {
    logic::counts [case_text logic_log_good.txt]
} -result {passed 121 failed 0}

test counts-failed {a log with failures gives them, and FAIL messages are skipped} -body {
    logic::counts [case_text logic_log_failed.txt]
} -result {passed 117 failed 3}

test counts-garbled {a garbled count line fails} -body {
    logic::counts [case_text logic_log_garbled.txt]
} -returnCodes error -match glob -result {garbled count line*}

test counts-missing {a log cut short fails} -body {
    logic::counts [case_text logic_log_cut.txt]
} -returnCodes error -result {no count line}

test counts-empty {an empty log fails} -body {
    logic::counts ""
} -returnCodes error -result {no count line}

test counts-two {two count lines fail} -body {
    logic::counts "3 passed, 0 failed\n3 passed, 0 failed\n"
} -returnCodes error -result {2 count lines}

test counts-none-made {a count of no checks fails} -body {
    logic::counts "0 passed, 0 failed\n"
} -returnCodes error -result {no checks were made}

test counts-negative {a signed count is garbled} -body {
    logic::counts "5 passed, -1 failed\n"
} -returnCodes error -match glob -result {garbled count line*}

# EXIT STATUS
test judge-status-failed {a non-zero exit goes with reported failures} -body {
    logic::judge [case_text logic_log_failed.txt] 1
} -result {passed 117 failed 3}

test judge-status-clean {a non-zero exit after no failure fails} -body {
    logic::judge [case_text logic_log_good.txt] 1
} -returnCodes error -match glob -result {exit status 1 *}

test execute-status {the exit status of a command is returned} -body {
    set log [makeFile {} logic_execute.log]
    list [logic::execute $log sh -c {exit 0}] [logic::execute $log sh -c {echo x; exit 3}] \
        [string trim [logic::read_log $log]]
} -result {0 3 x}

test execute-missing {a command that cannot start fails} -body {
    logic::execute [makeFile {} logic_execute.log] ./no_such_testbench
} -returnCodes error -match glob -result {*did not run*}

# RESET FIGURES
test reset-good {a clean reset log gives its figures} -body {
    reset::figures [case_text reset_log_good.txt]
} -result {unknown_outputs 0 output_samples 1035 probe_unknown 2}

test reset-unknown {unknown outputs are counted, FAIL lines skipped} -body {
    dict get [reset::figures [case_text reset_log_unknown.txt]] unknown_outputs
} -result 3

test reset-garbled {a garbled figure fails} -body {
    reset::figures [case_text reset_log_garbled.txt]
} -returnCodes error -match glob -result {garbled line*}

test reset-missing {a log cut short fails} -body {
    reset::figures [case_text logic_log_cut.txt]
} -returnCodes error -result {no unknown_outputs line}

test reset-blind {a check that misses its own x and z fails} -body {
    reset::figures [case_text reset_log_blind.txt]
} -returnCodes error -match glob -result {*saw 0 unknowns, not 2}

test reset-twice {a figure printed twice fails} -body {
    reset::figures "unknown_outputs = 0\nunknown_outputs = 0\noutput_samples = 5\nprobe_unknown = 2\n"
} -returnCodes error -result {unknown_outputs printed twice}

test reset-no-samples {no sampled output fails} -body {
    reset::figures "unknown_outputs = 0\noutput_samples = 0\nprobe_unknown = 2\n"
} -returnCodes error -result {no output was sampled}

# RESET OUTPUT LIST
test reset-outputs {output ports are read from a port list} -body {
    reset::core_outputs [case_text reset_core_ports.sv]
} -result {lock reg_rdata state}

test reset-outputs-none {a file without outputs fails} -body {
    reset::core_outputs [case_text logic_log_good.txt]
} -returnCodes error -result {no output ports found}

test reset-checked {checked names are read from the look calls} -body {
    reset::checked_outputs {look("lock", ^lock); look("state", ^state); look("lock", ^lock);}
} -result {lock state}

test reset-unchecked {an output left out of the test fails} -body {
    reset::compare_outputs {lock reg_rdata state} {lock state}
} -returnCodes error -result {outputs of sairo_core not checked: reg_rdata}

test reset-stale {a checked name the core lacks fails} -body {
    reset::compare_outputs {lock state} {kp lock state}
} -returnCodes error -result {checked outputs that sairo_core does not have: kp}

test reset-outputs-match {the same sets in any order pass} -body {
    reset::compare_outputs {lock state} {state lock}
} -result {}

cleanupTests
