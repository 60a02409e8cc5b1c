# ---------------------------------------------------------------------------
# run.tcl
# Unit test runner with a list of known misses
# ---------------------------------------------------------------------------
#
# tclsh tests/run.tcl [FILE ...]   (default: every tests/test_*.tcl)

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib felqo.tcl]

namespace eval ::test {
    variable root $::root
    variable results [list]
    variable misses [dict create]
}

# listed misses: a case that fails stays in, named here with its reason
set path [file join $::test::root tests misses]
if {[file exists $path]} {
    set file [open $path r]
    foreach line [split [read $file] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        dict set ::test::misses [lindex $line 0] [lrange $line 1 end]
    }
    close $file
}

proc ::test::case {name body} {
    variable results
    set code [catch {uplevel 1 $body} message]
    if {$code == 0 || $code == 2} {
        lappend results [list $name pass ""]
    } else {
        lappend results [list $name fail $message]
    }
}

proc ::test::expect {condition message} {
    if {![uplevel 1 [list expr $condition]]} {
        error $message
    }
}

# Run script and require an error whose code starts with prefix and whose
# message holds every fragment.
proc ::test::refused {script prefix fragments} {
    set code [catch {uplevel 1 $script} message options]
    if {$code != 1} {
        error "accepted, expected a refusal"
    }
    set errorcode [dict get $options -errorcode]
    if {[lrange $errorcode 0 [expr {[llength $prefix] - 1}]] ne $prefix} {
        error "refused with code '$errorcode', expected '$prefix': $message"
    }
    foreach fragment $fragments {
        if {[string first $fragment $message] < 0} {
            error "message '$message' lacks '$fragment'"
        }
    }
    return $message
}

# "name = value" lines of a bench's figures file
proc ::test::figures {path} {
    set file [open $path r]
    set figures [dict create]
    foreach line [split [string trim [read $file]] \n] {
        if {![regexp {^(\w+) = (\S+)$} $line -> name value] || ![string is double -strict $value]} {
            close $file
            error "unparsed line '$line' in $path"
        }
        dict set figures $name $value
    }
    close $file
    return $figures
}

# Run a command; return its exit status (-1 when it could not start) and
# its output with stderr.
proc ::test::run_command {args} {
    set status 0
    if {[catch {exec {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    return [list $status $output]
}

proc ::test::read_text {path} {
    set file [open $path r]
    set text [read $file]
    close $file
    return $text
}

proc ::test::write_text {path text} {
    file mkdir [file dirname $path]
    set file [open $path w]
    puts -nonewline $file $text
    close $file
    return $path
}

# A text file where a layout is expected.
proc ::test::garbled_file {path text} {
    return [write_text $path $text\n]
}

# Run a Tcl check script of checks/; return its exit status and output.
proc ::test::run_check {script args} {
    variable root
    return [run_command tclsh [file join $root checks $script] {*}$args]
}

proc ::test::expect_status {result wanted fragments} {
    lassign $result status output
    expect {$status == $wanted} "exit status $status, not $wanted: $output"
    foreach fragment $fragments {
        expect {[string first $fragment $output] >= 0} "output lacks '$fragment': $output"
    }
}

# A check script's refusal: exit status 2, the fragment in its output, and
# no PASS that could be read as a verdict.
proc ::test::script_refused {result fragment} {
    lassign $result status output
    expect {$status == 2} "exit status $status, not 2: $output"
    expect {[string first $fragment $output] >= 0} "output lacks '$fragment': $output"
    expect {[string first PASS $output] < 0} "refusal reads as a pass: $output"
}

# fresh registry for each description read
proc ::test::load {path} {
    set ::felqo::structures [dict create]
    return [::felqo::load_description $path]
}

set files $argv
if {[llength $files] == 0} {
    set files [lsort [glob [file join $::test::root tests test_*.tcl]]]
}
foreach path $files {
    namespace eval ::test [list source $path]
}

# report
set failed 0
set listed 0
foreach result $::test::results {
    lassign $result name status message
    set known [dict exists $::test::misses $name]
    if {$status eq "pass" && !$known} {
        puts [format "PASS  %s" $name]
    } elseif {$status eq "pass" && $known} {
        puts [format "FAIL  %s: listed as a miss but passes; remove it from tests/misses" $name]
        incr failed
    } elseif {$known} {
        puts [format "MISS  %s: %s (listed: %s)" $name $message [dict get $::test::misses $name]]
        incr listed
    } else {
        puts [format "FAIL  %s: %s" $name $message]
        incr failed
    }
}
dict for {name reason} $::test::misses {
    if {[llength $argv] == 0 && [lsearch -index 0 $::test::results $name] < 0} {
        puts "FAIL  $name: listed as a miss but no such case ran"
        incr failed
    }
}
set total [llength $::test::results]
puts "$total cases: [expr {$total - $failed - $listed}] passed, $listed listed misses, $failed failed"
exit [expr {$failed > 0}]
