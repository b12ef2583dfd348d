# Reference step figure

source [file join $root scripts refstep_figure.tcl]

# Write a simulator log whose taps sit at given errors (percent) above a mid rail
proc step_log {name vmid errors {suffix ""}} {
    set lines [list "Circuit: * trim search" "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000"]
    lappend lines [format "vmid%s             =  %.6e" $suffix $vmid]
    set k 0
    foreach error $errors {
        incr k
        lappend lines [format "tap%d%s             =  %.6e" $k $suffix [expr {$vmid + $k * 0.066 * (1 + $error / 100.0)}]]
    }
    return [scratch_file $name "[join $lines \n]\n"]
}

# Check known answers
set path [step_log known.log 1.5 {0 0.5 -1 1 2.5}]
check_near "positive worst on tap 5" [refstep::step_error_pct $path] 2.5 0.001
set path [step_log negative.log 1.5 {0.2 0 -3 1 0.5}]
check_near "negative worst keeps its sign" [refstep::step_error_pct $path] -3.0 0.001
set path [step_log shifted.log 1.47 {0 0 0 0 4}]
check_near "taps counted from the measured mid rail" [refstep::step_error_pct $path] 4.0 0.001
set path [scratch_file absolute.log "vmid = 1.5\ntap1 = 1.567\ntap2 = 1.632\ntap3 = 1.698\ntap4 = 1.764\ntap5 = 1.8135\n"]
check_near "tap k judged against k steps" [refstep::step_error_pct $path] -5.0 0.001
puts "  known answers done"

# Pick the worst in either order
set first [step_log first.log 1.5 {3 -5 0 0 0}]
set second [step_log second.log 1.5 {-5 3 0 0 0}]
check_near "worst negative after a smaller positive" [refstep::step_error_pct $first] -5.0 0.001
check_near "worst negative before a smaller positive" [refstep::step_error_pct $second] -5.0 0.001
set first [step_log third.log 1.5 {0 0 6 -2 0}]
set second [step_log fourth.log 1.5 {0 0 -2 6 0}]
check_near "worst positive before a smaller negative" [refstep::step_error_pct $first] 6.0 0.001
check_near "worst positive after a smaller negative" [refstep::step_error_pct $second] 6.0 0.001

# Read one code of a search log
set text ""
foreach {code errors} {0 {-20 -20 -20 -20 -20} 3 {1 -1.5 0 0 0}} {
    set channel [open [step_log code$code.log 1.5 $errors _c$code]]
    append text [read $channel]
    close $channel
}
set path [scratch_file search.log $text]
check_near "code 3 read by its suffix" [refstep::step_error_pct $path _c3] -1.5 0.001
check_near "code 0 read by its suffix" [refstep::step_error_pct $path _c0] -20.0 0.001

# Choose the trim code with the smallest worst error
check "smaller magnitude wins over a smaller value" {[refstep::best_code {0 -3.0 1 2.0}] == 1}
check "smaller magnitude wins in the other order" {[refstep::best_code {0 2.0 1 -3.0}] == 0}
check "lower code wins a tie" {[refstep::best_code {5 1.5 4 -1.5}] == 4}
check_error "no code measured fails" {refstep::best_code {}} "trim_code*"

# Refuse missing, empty and garbled output
set missing [file join [pwd] build tests absent.log]
file delete $missing
check_error "missing output fails" {refstep::step_error_pct $missing} "*absent.log*step_error_pct*missing*"
set empty [scratch_file empty.log ""]
check_error "empty output fails" {refstep::step_error_pct $empty} "*empty.log*step_error_pct*empty*"
set garbled [scratch_file garbled.log "vmid = 1.5\ntap1 = 1.566\ntap2 = 1.632\ntap3 = 1.6x8\ntap4 = 1.764\ntap5 = 1.83\n"]
check_error "garbled value fails" {refstep::step_error_pct $garbled} "*garbled.log*step_error_pct*tap3*"
set failed [scratch_file failed.log "vmid = 1.5\ntap1 = 1.566\ntap2 = 1.632\n meas tran tap3 find v(tap3) at=55u failed!\ntap4 = 1.764\ntap5 = 1.83\n"]
check_error "failed measure fails" {refstep::step_error_pct $failed} "*failed.log*step_error_pct*tap3*"
set twice [scratch_file twice.log "vmid = 1.5\ntap1 = 1.566\ntap1 = 1.600\ntap2 = 1.632\ntap3 = 1.698\ntap4 = 1.764\ntap5 = 1.83\n"]
check_error "value printed twice fails" {refstep::step_error_pct $twice} "*twice.log*step_error_pct*tap1*"
set nan [scratch_file nan.log "vmid = 1.5\ntap1 = nan\ntap2 = 1.632\ntap3 = 1.698\ntap4 = 1.764\ntap5 = 1.83\n"]
check_error "nan fails" {refstep::step_error_pct $nan} "*nan.log*step_error_pct*tap1*"
