# Logic bench figures

source [file join $root benches logic run.tcl]
set cases [file join $root tests cases logic]

# Read known figures
check "failures of a clean run" {[logic_bench::read_figure [file join $cases bench_pass.log] failures] == 0}
check "cycles of a clean run" {[logic_bench::read_figure [file join $cases bench_pass.log] checked_cycles] == 117}
check "failures of a failing run" {[logic_bench::read_figure [file join $cases bench_failing.log] failures] == 12}
check "cycles of a failing run" {[logic_bench::read_figure [file join $cases bench_failing.log] checked_cycles] == 96}
puts "  known answers done"

# Add the reset test's unknown bits in both orders
set clean [file join $cases reset_clean.log]
set unknown [file join $cases reset_unknown.log]
check "unknown bits of a clean and a failing run" {[logic_bench::total_figure [list $clean $unknown] unknown_outputs] == 7}
check "unknown bits of a failing and a clean run" {[logic_bench::total_figure [list $unknown $clean] unknown_outputs] == 7}
check "unknown bits of a failing run twice" {[logic_bench::total_figure [list $unknown $unknown] unknown_outputs] == 14}

# Refuse missing or garbled figures
check_error "missing log fails" {logic_bench::read_figure [file join $cases absent.log] failures} "no log *absent.log"
check_error "bench stopped before its cycles fails" \
    {logic_bench::read_figure [file join $cases bench_stopped.log] checked_cycles} "*prints no checked_cycles"
check_error "garbled figure fails" {logic_bench::read_figure [file join $cases bench_garbled.log] failures} \
    "*garbled failures*"
check_error "figure printed twice fails" {logic_bench::read_figure [file join $cases bench_twice.log] failures} \
    "*prints failures 2 times"
check_error "one missing reset log fails" \
    {logic_bench::total_figure [list $clean [file join $cases absent.log]] unknown_outputs} "no log *absent.log"
check_error "no reset logs fails" {logic_bench::total_figure {} unknown_outputs} "no logs*"
check_error "empty log fails" {logic_bench::read_figure [scratch_file empty.log ""] unknown_outputs} \
    "*prints no unknown_outputs"
