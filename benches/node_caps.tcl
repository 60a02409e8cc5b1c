# ---------------------------------------------------------------------------
# node_caps.tcl
# Total capacitance on nodes of an extracted netlist
# ---------------------------------------------------------------------------
#
# tclsh benches/node_caps.tcl NETLIST SUBCKT NODE [NODE ...]
# Prints "cap_NODE_ff = VALUE" per node, or exits 1 before printing any.

proc fail {message} {
    puts stderr "node_caps: $message"
    exit 1
}

# element lines of one subckt as lists of words, continuations joined
proc read_subckt {path subckt} {
    if {[catch {set file [open $path r]; set text [read $file]; close $file}]} {
        fail "cannot read $path"
    }
    set lines [list]
    foreach line [split $text \n] {
        regsub {\s[$;].*$} $line {} line
        regsub -all {\s*=\s*} [string trim $line] = line
        if {$line ne "" && [string index $line 0] ne "*"} {
            lappend lines $line
        }
    }
    lassign {0 0 {}} inside found elements
    foreach card [split [string map [list \n+ " "] [join $lines \n]] \n] {
        set words [regexp -all -inline {\S+} $card]
        set keyword [string tolower [lindex $words 0]]
        set named [expr {$keyword eq ".subckt" && [string equal -nocase [lindex $words 1] $subckt]}]
        if {$keyword eq ".subckt" && $inside} {
            fail "$path nests a .subckt in $subckt"
        } elseif {$named && $found} {
            fail "$path defines $subckt twice"
        } elseif {$named} {
            lassign {1 1} inside found
        } elseif {$keyword eq ".ends"} {
            set inside 0
        } elseif {$inside && [string index $keyword 0] ne "."} {
            lappend elements $words
        }
    }
    if {!$found || $inside} {
        fail [expr {$found ? "$subckt in $path has no .ends" : "$path has no .subckt $subckt"}]
    }
    return $elements
}

# Nets of an element: its words after the name, less NAME=VALUE words and,
# on elements other than R C L D V I M, the model or subckt name at the end.
proc terminals {words} {
    set nets [lrange [lsearch -all -inline -not $words *=*] 1 end]
    switch -- [string tolower [string index [lindex $words 0] 0]] {
        r - c - l - d - v - i {return [lrange $nets 0 1]}
        m                     {return [lrange $nets 0 3]}
    }
    return [lrange $nets 0 end-1]
}

# A unit after the scale may only be F. Any other letters are refused,
# because ngspice would read 1farad as 1 fF.
proc farads {text} {
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set number {^([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?f?$}
    if {![regexp -nocase $number $text -> value scale]} {
        return ""
    }
    scan $value %g value
    return [expr {$value * ($scale eq "" ? 1 : [dict get $scales [string tolower $scale]])}]
}

# {a b farads} of a capacitor line; m multiplies, any other parameter is refused
proc capacitor {words} {
    lassign $words name a b value
    if {[llength $words] < 4} {
        fail "capacitor line '[join $words]' has too few fields"
    } elseif {[set farads [farads $value]] eq ""} {
        fail "cannot read the value '$value' of capacitor $name"
    }
    foreach word [lrange $words 4 end] {
        if {![regexp -nocase {^m=(.+)$} $word -> count] || [set count [farads $count]] eq "" || $count <= 0} {
            fail "cannot read '$word' on capacitor $name"
        }
        set farads [expr {$farads * $count}]
    }
    return [list $a $b $farads]
}

# NODE itself, or a piece of it: NODE__1 or, from Magic's resistance
# extraction, NODE__ with Magic's own node name and t or n (vss__label3xt23)
proc on_node {name node} {
    set name [string tolower $name]
    set node [string tolower $node]
    if {$name eq $node || [string first ${node}__ $name] != 0} {
        return [expr {$name eq $node}]
    }
    set piece [string range $name [string length ${node}__] end]
    return [expr {[string first __ $piece] < 0 && [regexp {^([0-9]+|[a-z0-9][a-z0-9_]*[nt][0-9]+)$} $piece]}]
}

# ---------------------------------------------------------------------------
# Sum per node
# ---------------------------------------------------------------------------

if {$argc < 3} {
    fail "no node given (usage: tclsh node_caps.tcl NETLIST SUBCKT NODE \[NODE ...\])"
}
lassign $argv path subckt
set elements [read_subckt $path $subckt]

lassign {} capacitors nets
foreach words $elements {
    if {[string match -nocase c* [lindex $words 0]]} {
        lappend capacitors [capacitor $words]
    }
    lappend nets {*}[terminals $words]
}

set lines [list]
foreach node [lrange $argv 2 end] {
    if {[lsearch [lmap net $nets {on_node $net $node}] 1] < 0} {
        fail "no element of $subckt is on the node $node"
    }
    set total 0.0
    foreach capacitor $capacitors {
        lassign $capacitor a b farads
        if {[on_node $a $node] != [on_node $b $node]} {
            set total [expr {$total + $farads}]
        }
    }
    lappend lines [format "cap_%s_ff = %.6g" $node [expr {$total * 1e15}]]
}
puts [join $lines \n]
