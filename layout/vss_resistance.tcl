# cd EMPTY_FOLDER && GDS=lattice45.gds magic -dnull -noconsole -rcfile MAGICRC vss_resistance.tcl

drc off
crashbackups stop
units microns

proc fail {message} {
    puts stderr "vss_resistance: $message"
    exit 1
}

proc corner {x1 y1 x2 y2} {
    box [format %.3f $x1]um [format %.3f $y1]um [format %.3f $x2]um [format %.3f $y2]um
}

if {[catch {
    if {![info exists env(GDS)] || ![file exists $env(GDS)]} {
        error "set GDS to the cell's GDS"
    }
    gds read $env(GDS)
    if {[cellname list exists lattice45] eq 0} {
        error "no cell lattice45 in $env(GDS)"
    }
    load lattice45
    select top cell
    lassign [box values] left bottom right top
    flatten vss_flat
    load vss_flat

    # the vss net alone, from the right pin, where nothing else lies under it
    corner [expr {$right - 0.5}] -0.5 $right 0.5
    select area m3
    if {[lindex [what -list] 0] ne "metal3"} {
        error "no Metal3 at the right vss pin"
    }
    select net
    select save vss_only
    load vss_only
    select top cell
    select area

    # each switch ring, from the bulk label of its generated transistor
    set rings {}
    foreach item [lindex [what -list] 1] {
        set name [lindex $item 0]
        if {![string match sg13_lv_nmos_*.B $name]} continue
        box 0 0 0 0
        findlabel $name
        lassign [box values] x y
        corner $x [expr {$y - 0.12}] $x [expr {$y - 0.12}]
        select clear
        select region psd
        lassign [select bbox] x1 y1 x2 y2
        lappend rings [list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}] $x1 $y1 $x2 $y2]
    }

    # names: per half, the series column is the first in x, the cross column the last,
    # and the three trim legs and the supply leg lie between in the order 0, 1a, 1b, supply
    set named {}
    foreach suffix {p n} sign {1 -1} {
        set columns {}
        foreach ring [lsort -real -index 0 $rings] {
            if {[lindex $ring 1] * $sign < 0} continue
            set x [format %.2f [lindex $ring 0]]
            dict lappend columns $x $ring
        }
        set counts [lmap x [dict keys $columns] {llength [dict get $columns $x]}]
        if {$counts ne "2 1 1 1 1 2"} {
            error "expected rings in columns of 2 1 1 1 1 2 in the $suffix half, found $counts"
        }
        set xs [dict keys $columns]
        foreach x [list [lindex $xs 0] [lindex $xs 5]] pair {{S1 S2} {S3 S4}} {
            set column [lsort -real -decreasing -index 0 [lmap r [dict get $columns $x] {
                linsert $r 0 [expr {abs([lindex $r 1])}]}]]
            foreach ring $column name $pair {
                lappend named $name$suffix [lrange $ring 3 end]
            }
        }
        foreach x [lrange $xs 1 4] name {ST0 ST1a ST1b SC0} {
            lappend named $name$suffix [lrange [lindex [dict get $columns $x] 0] 2 end]
        }
    }

    # metal only, then one probe transistor on each ring. Its p+ diffusion is redrawn as
    # n+ under the same contacts and a gate is laid across its contactless side, so that
    # extresist places a terminal on the ring. Magic gives diffusion no sheet resistance,
    # so the ring is one node and the figure is that of its contacts and the metal.
    select top cell
    erase labels
    foreach type {pwell nwell psd ndiff pdiff poly} {
        erase $type
    }
    foreach {name ring} $named {
        lassign $ring x1 y1 x2 y2
        set yc [expr {($y1 + $y2) / 2.0}]
        corner $x1 $y1 $x2 [expr {$y1 + 0.3}]
        paint ndiff
        corner $x1 [expr {$y2 - 0.3}] $x2 $y2
        paint ndiff
        corner $x1 $y1 [expr {$x1 + 0.3}] $y2
        paint ndiff
        corner [expr {$x2 - 0.3}] $y1 $x2 $y2
        paint ndiff
        corner [expr {$x1 + 0.41}] [expr {$y1 + 0.07}] [expr {$x2 - 0.41}] [expr {$y1 + 0.23}]
        paint ndc
        corner [expr {$x1 + 0.41}] [expr {$y2 - 0.23}] [expr {$x2 - 0.41}] [expr {$y2 - 0.07}]
        paint ndc
        corner [expr {$x2 - 0.23}] [expr {$y1 + 0.41}] [expr {$x2 - 0.07}] [expr {$y2 - 0.41}]
        paint ndc
        corner [expr {$x1 - 0.3}] [expr {$yc - 0.065}] [expr {$x1 + 0.6}] [expr {$yc + 0.065}]
        paint poly
        corner [expr {$x1 - 0.3}] [expr {$yc - 0.065}] [expr {$x1 - 0.1}] [expr {$yc + 0.065}]
        label $name c poly
    }

    # both pins drive vss, so extresist takes them as one node
    corner $left -2 [expr {$left + 1}] 2
    label vss c m3
    port make
    corner [expr {$right - 1}] -2 $right 2
    label vss c m3
    port make

    # extraction at the typical corner, resistance of vss only
    extract style ngspice()
    extract do local
    extract no capacitance
    extract no coupling
    extract all
    ext2sim labels on
    ext2sim
    select top cell
    extresist include vss
    extresist all
    extresist
} message]} {
    fail $message
}

# network and probe terminals from the patched extraction
set file [open vss_only.res.ext]
set resistors {}
set terminal {}
while {[gets $file line] >= 0} {
    set words [regexp -all -inline {\S+} [string map {\" ""} $line]]
    switch [lindex $words 0] {
        resist {
            lappend resistors [lrange $words 1 3]
        }
        device {
            set gate [lindex $words 8]
            dict set terminal [lindex $words 11] $gate
            dict set terminal [lindex $words 14] $gate
        }
    }
}
close $file
foreach {name ring} $named {
    if {$name ni [dict values $terminal]} {
        fail "the probe on $name made no transistor"
    }
}

# one operating point for each ring, 1 A into the ring and both pins at 0 V
set deck [open vss_resistance.sp w]
puts $deck "* lattice45 vss resistance"
set count 0
foreach resistor $resistors {
    lassign $resistor a b value
    foreach node {a b} {
        set name [set $node]
        if {$name eq "vss"} {
            set $node 0
        } elseif {[dict exists $terminal $name]} {
            set $node [dict get $terminal $name]
        } else {
            set $node [string map {. _} $name]
        }
    }
    puts $deck "r[incr count] $a $b [expr {max($value, 1e-6)}]"
}
foreach {name ring} $named {
    puts $deck "i$name 0 $name dc 0"
}
puts $deck ".control"
puts $deck "set num_threads=1"
foreach {name ring} $named {
    puts $deck "alter @i$name\[dc\] = 1"
    puts $deck "op"
    puts $deck "print v($name)"
    puts $deck "alter @i$name\[dc\] = 0"
}
puts $deck ".endc"
puts $deck ".end"
close $deck

if {[catch {exec ngspice -b vss_resistance.sp 2> ngspice.err} log]} {
    fail "ngspice: [lindex [split $log \n] end]"
}
set table [open vss_resistance.txt w]
foreach {name ring} $named {
    set lower [string tolower $name]
    if {![regexp "v\\($lower\\) = (\\S+)" $log -> value]} {
        fail "no figure for $name"
    }
    set line [format "%-6s %6.3f ohm" $name $value]
    puts $line
    puts $table $line
}
close $table
quit -noprompt
