# Magic, second run: the RC netlist of the .ext / .res.ext that extract_rc.tcl
# left and agwire.char.lod annotated.
load {{cell}}
# Netlist settings as in the C-only deck, plus the .res.ext resistor networks
# (plain-valued R lines; node names NET.nK / NET.tK; pins unchanged).
ext2spice lvs
ext2spice cthresh 0
ext2spice extresist on
ext2spice -o {{out}}

# extresist puts every coupling cap of a net on its resistor nodes as a cap to
# the substrate, yet ext2spice still writes the original coupling caps of the
# nets it keeps by name (the ports: counted twice, +1.9 fF on X of
# isobufsrc_8), and drops the substrate cap of the nets it replaces (killnode).
# Undo both, so each net's total capacitance is the C-only one (couplings
# grounded).  The first is extresist's design (Magic's ResReadCapacitor:
# "Coupling capacitors are added twice, moving the capacitance to the
# substrate"); both are open in Magic's tracker as "`extresist` converts
# coupling capacitance to substrate capacitance and can double-count preserved
# coupling caps".
set cell {{cell}}
set sub ""
array set csub {}
set f [open $cell.ext]
while {[gets $f line] >= 0} {
    regexp {^substrate "([^"]+)"} $line -> sub
    if {[regexp {^node "([^"]+)" \S+ (\S+)} $line -> n c]} { set csub($n) $c }
}
close $f
set killed {}
set f [open $cell.res.ext]
while {[gets $f line] >= 0} {
    if {[regexp {^killnode "([^"]+)"} $line -> n]} { lappend killed $n }
}
close $f
set f [open {{out}}]
set lines [split [read $f] "\n"]
close $f
# Nets with a resistor network, by base name (rnodes are NET.nK / NET.tK).
array set rnet {}
foreach line $lines {
    if {[regexp {^R\S*\s+(\S+)\s+(\S+)} $line -> a b]} {
        foreach t [list $a $b] {
            if {[regexp {^(.+)\.[nt][0-9]+$} $t -> base]} { set rnet($base) 1 }
        }
    }
}
proc ff {v} {
    # Magic writes capacitances as <number>f, or a bare 0
    if {$v eq "0"} { return 0.0 }
    if {![regexp {^([-0-9.eE+]+)f$} $v -> x]} { error "capacitance $v not in fF" }
    return $x
}
# Grounded cap already on each killed net's rnodes, to scale it up by the
# net's lost substrate cap.
array set onr {}
foreach line $lines {
    if {[regexp {^C\S*\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> a b v]} {
        if {$a eq $sub} { set t $a; set a $b; set b $t }
    } else { continue }
    if {$b eq $sub
        && [regexp {^(.+)\.[nt][0-9]+$} $a -> base]} {
        if {![info exists onr($base)]} { set onr($base) 0.0 }
        set onr($base) [expr {$onr($base) + [ff $v]}]
    }
}
array set scale {}
foreach n $killed {
    set base [string trimright $n "#"]
    if {[info exists csub($n)] && [info exists onr($base)] && $onr($base) > 0} {
        set scale($base) [expr {1.0 + $csub($n) / 1000.0 / $onr($base)}]
    }
}
set out {}
set nfix 0
foreach line $lines {
    if {[regexp {^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> name a b v]} {
        if {$a eq $sub} { set t $a; set a $b; set b $t }
        set sa [regexp {\.[nt][0-9]+$} $a]
        set sb [regexp {\.[nt][0-9]+$} $b]
        # An original coupling cap whose share on a resistor-extracted net is
        # already on that net's rnodes: dropped if both nets are extracted,
        # else kept as a cap to substrate on the other net only.
        if {!$sa && !$sb && $a ne $sub && $b ne $sub} {
            set ra [info exists rnet($a)]
            set rb [info exists rnet($b)]
            if {$ra && $rb} { continue }
            if {$ra || $rb} {
                set line "$name [expr {$ra ? $b : $a}] $sub $v"
            }
        }
        if {$b eq $sub && [regexp {^(.+)\.[nt][0-9]+$} $a -> base]
            && [info exists scale($base)]} {
            set line [format "%s %s %s %.6gf" $name $a $b [expr {[ff $v] * $scale($base)}]]
            incr nfix
        }
    }
    lappend out $line
}
set f [open {{out}} w]
puts -nonewline $f [join $out "\n"]
close $f
puts "extract_rc: substrate $sub, killed nets: $killed, rescaled $nfix caps"
quit -noprompt
