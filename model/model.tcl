# Model build and run

source [file join [file dirname [info script]] records.tcl]

namespace eval model {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Run the block simulations of this corner into a parameter file in a folder, passing their
# figures on to stdout or keeping them in a log
proc model::take_parameters {folder {show 1}} {
    variable root
    set parameters [file join $folder parameters.txt]
    set log [file join $folder parameters.log]
    set script [file join $root model parameters.tcl]
    if {$show} {
        set status [catch {exec tclsh $script $parameters >@stdout 2>@stderr} message]
    } else {
        set status [catch {exec tclsh $script $parameters >$log 2>@1} message]
        append message "; see $log"
    }
    if {$status} {
        error "the block runs failed: $message"
    }
    return $parameters
}

# Compile the model with a bench top into an image in a folder
proc model::compile {folder bench} {
    variable root
    set image [file join $folder model.vvp]
    if {[catch {exec iverilog -g2012 -o $image -f [file join $root model sources.f] \
            [file join $root $bench] 2>@1} message]} {
        error "iverilog failed on the model: $message"
    }
    return $image
}

# Run one model case and return its cycle records. The coil's EMF is the model's own 40 mV
# peak unless one is given, in volts.
proc model::run {folder image parameters records cycles start step_ns {emf_peak_v {}}} {
    set log [file join $folder [file rootname [file tail $records]].log]
    set coil {}
    if {$emf_peak_v ne ""} {
        set coil [list +emf_peak_v=$emf_peak_v]
    }
    set status [catch {exec vvp -n $image +parameters=$parameters +records=$records \
            +cycles=$cycles +start=$start +step_ns=$step_ns {*}$coil >$log 2>@1} message]
    set channel [open $log]
    set text [read $channel]
    close $channel
    if {$status || [regexp -line {^.*(ERROR|FATAL|error).*$} $text line]} {
        if {![info exists line]} {
            set line $message
        }
        error "the model run for $records failed: $line; see $log"
    }
    return [records::read_file $records]
}
