# Model run records

source [file join $root model records.tcl]
set cases [file join $root tests cases records]
puts "  reading the cycle records of tests/cases/records"

# Read a case file
set settling [records::read_file [file join $cases settling.txt]]
check "records: five cycles read" {[llength $settling] == 5}

# Count the rise to the first cycle of the last run inside every window
check "rise: rail 3 back in window in cycle 4, so the rise ends at cycle 4" \
    {[records::rise_cycles $settling -60 100] == 4}
check "rise: a narrower low side moves the rise to cycle 5" \
    {[records::rise_cycles $settling -20 100] == 5}
check "rise: a high side under 100 mV leaves the last cycle out" \
    {[records::rise_cycles $settling -60 99.9] eq ""}
check "rise: a rail over its window in the last cycle never settles" \
    {[records::rise_cycles [records::read_file [file join $cases unsettled.txt]] -60 100] eq ""}

# Take the efficiency over a range of cycles
check_near "efficiency: cycles 2 to 4 take 1.50 nJ of 1.75 nJ" \
    [records::efficiency_pct $settling 2 4] [expr {100.0 * 1.5 / 1.75}] 1e-9
check_near "efficiency: cycle 2 alone is 90 %" [records::efficiency_pct $settling 2 2] 90.0 1e-9
check_error "efficiency: no energy from the coil fails" \
    {records::efficiency_pct [records::read_file [file join $cases no_energy.txt]] 1 1} "*no energy left the coil*"
check_error "efficiency: cycles beyond the run fail" {records::efficiency_pct $settling 4 6} "*not in a run of 5 cycles*"

# Average each rail over a range of cycles
set means [records::rail_means_mv $settling 4 5]
check_near "means: rail 1 over cycles 4 and 5" [lindex $means 0] 67.0 1e-9
check_near "means: rail 5 over cycles 4 and 5" [lindex $means 4] 331.0 1e-9

# Pick the largest difference whatever its sign or side
set first {70 130 200 260 330}
set second {71 137 199 255 330}
check_near "difference: the largest is rail 2, 7 mV" [records::largest_difference $first $second] 7.0 1e-9
check_near "difference: the same with the sides swapped" [records::largest_difference $second $first] 7.0 1e-9
check_near "difference: a larger negative difference on rail 4 wins" \
    [records::largest_difference {70 130 200 250 330} {71 137 199 259 330}] 9.0 1e-9
check_error "difference: four means fail" {records::largest_difference {1 2 3 4} {1 2 3 4 5}} "*five rail means*"

# Refuse records that are short, garbled, out of order, empty or missing
check_error "records: a short line fails" {records::read_file [file join $cases short_line.txt]} "*expected 18 fields*"
check_error "records: a word in place of a number fails" {records::read_file [file join $cases not_a_number.txt]} "*not a number*"
check_error "records: a skipped cycle fails" {records::read_file [file join $cases out_of_order.txt]} "*out of order*"
check_error "records: a file without records fails" {records::read_file [file join $cases empty.txt]} "*holds no cycle records*"
check_error "records: a missing file fails" {records::read_file [file join $cases none.txt]} "*no records file*"
