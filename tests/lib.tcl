# Test helpers

namespace eval test {
    variable passed 0
    variable failed 0
    variable misses {}
    variable known_misses {}
}

# Record one check
proc check {name condition} {
    set ok [uplevel 1 [list expr $condition]]
    if {$ok} {
        incr test::passed
        puts "  ok    $name"
    } elseif {$name in $test::known_misses} {
        lappend test::misses $name
        puts "  miss  $name (listed)"
    } else {
        incr test::failed
        puts "  FAIL  $name"
    }
}

# Expect a script to raise an error whose message matches a pattern
proc check_error {name script pattern} {
    set code [catch {uplevel 1 $script} message]
    check $name {$code == 1 && [string match $pattern $message]}
    if {$code != 1} {
        puts "        no error raised"
    } elseif {![string match $pattern $message]} {
        puts "        message was: $message"
    }
}

# Expect two numbers to agree within a tolerance
proc check_near {name value expected tolerance} {
    set ok [expr {[string is double -strict $value] && abs($value - $expected) <= $tolerance}]
    check $name {$ok}
    if {!$ok} {
        puts "        got $value, expected $expected within $tolerance"
    }
}

# Write a scratch file for a case
proc scratch_file {name text} {
    set folder [file join [pwd] build tests]
    file mkdir $folder
    set path [file join $folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}
