# si_memcell variants with output copies

set here [file dirname [file normalize [info script]]]

proc fail {message} {
    puts stderr "variants: FAIL: $message"
    exit 1
}

proc slurp {path} {
    if {[catch {open $path} channel]} {
        fail "cannot read $path"
    }
    set text [read $channel]
    close $channel
    return $text
}

# Read the copy set: variant copy weight kind ports
proc read_copies {path} {
    set variants [dict create]
    set lineno 0
    foreach line [split [slurp $path] \n] {
        incr lineno
        set line [string trim $line]
        if {$line eq {} || [string index $line 0] eq "#"} {
            continue
        }
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 6} {
            fail "$path:$lineno: expected 'variant copy weight kind port_p port_n', found: $line"
        }
        lassign $fields variant copy weight kind port_p port_n
        if {![regexp {^si_memcell_[a-z0-9]+$} $variant]} {
            fail "$path:$lineno: a variant is named si_memcell_NAME, not $variant"
        }
        if {![regexp {^[a-z][a-z0-9]*$} $copy]} {
            fail "$path:$lineno: bad copy name $copy"
        }
        if {$weight ni {forward feedback ares forward2 feedback2 tap}} {
            fail "$path:$lineno: weight $weight is none of forward, feedback, ares, forward2, feedback2 and tap"
        }
        if {$kind ni {fixed damped}} {
            fail "$path:$lineno: kind $kind is neither fixed nor damped"
        }
        foreach port [list $port_p $port_n] {
            if {![regexp {^[A-Z][A-Z0-9]*$} $port] || $port in {VDD VSS INP INN PHI PHIB IBN IBP RST}} {
                fail "$path:$lineno: bad port name $port"
            }
        }
        dict lappend variants $variant [dict create copy $copy weight $weight kind $kind ports [list $port_p $port_n]]
    }
    if {[dict size $variants] == 0} {
        fail "$path: no copies"
    }
    return $variants
}

# One kit transistor with its sizes from a role of si_memcell.params
proc device {kind name role x y gate drain source body} {
    set text "C {sky130_fd_pr/${kind}_01v8.sym} $x $y 0 0 {name=$name\n"
    append text "W=\"tcleval(\[memcell_size $role W\])\"\n"
    append text "L=\"tcleval(\[memcell_size $role L\])\"\n"
    append text "nf=\"tcleval(\[memcell_size $role nf\])\"\n"
    append text "mult=\"tcleval(\[memcell_size $role m\])\"\n"
    append text "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\n"
    append text "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
    append text "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\n"
    append text "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
    append text "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\n"
    append text "sa=0 sb=0 sd=0\n"
    append text "model=${kind}_01v8\n"
    append text "spiceprefix=X\n"
    append text "}\n"

    # Label each pin where it lies: pfet source on top, nfet drain on top
    if {$kind eq "pfet"} {
        set top $source
        set bottom $drain
    } else {
        set top $drain
        set bottom $source
    }
    foreach {px py net} [list [expr {$x - 20}] $y $gate [expr {$x + 20}] [expr {$y - 30}] $top \
            [expr {$x + 20}] [expr {$y + 30}] $bottom [expr {$x + 20}] $y $body] {
        append text [label $px $py $net]
    }
    return $text
}

proc label {x y net} {
    incr ::labels
    return "C {lab_pin.sym} $x $y 0 0 {name=lc$::labels sig_type=std_logic lab=$net}\n"
}

# Devices of one copy on one half
proc copy_half {copy kind half port x y} {
    set c [string toupper $copy]
    set h [string toupper $half]
    set drain cd_${copy}_$half
    set source_node cs_${copy}_$half
    set sink_node ck_${copy}_$half
    set text {}
    append text [device pfet C${c}_CP$h ${copy}_copy $x $y gate$half $drain VDD VDD]
    append text [device nfet C${c}_F$h ${copy}_fold $x [expr {$y + 120}] reg$half $port $drain VSS]
    append text [device pfet C${c}_S$h ${copy}_source [expr {$x + 160}] $y IBP $source_node VDD VDD]
    append text [device pfet C${c}_SC$h ${copy}_sourcecas [expr {$x + 160}] [expr {$y + 120}] vcasp $port $source_node VDD]
    append text [device nfet C${c}_KC$h ${copy}_sinkcas [expr {$x + 320}] $y vcasn $drain $sink_node VSS]
    append text [device nfet C${c}_K$h ${copy}_sink [expr {$x + 320}] [expr {$y + 120}] IBN $sink_node VSS VSS]
    if {$kind eq "damped"} {
        append text [device pfet C${c}_MS$h ${copy}_sense [expr {$x + 480}] $y gate$half mean_$copy VDD VDD]
        append text [device nfet C${c}_M$h ${copy}_mean [expr {$x + 480}] [expr {$y + 120}] mean_$copy $sink_node VSS VSS]
    }
    return $text
}

# Cascoded diode of the mean mirror, shared by both halves
proc mean_diode {copy x y} {
    set c [string toupper $copy]
    set text {}
    append text [device nfet C${c}_MC ${copy}_meancas $x $y vcasn mean_$copy md_$copy VSS]
    append text [device nfet C${c}_MD ${copy}_meandiode $x [expr {$y + 120}] mean_$copy md_$copy VSS VSS]
    return $text
}

# Write one variant's schematic and symbol
proc write_variant {variant copies base_sch base_sym} {
    set short [string range $variant [string length si_memcell_] end]
    set ::labels 0

    # Give the variant its own C_H row
    set count [regsub -all {memcell_size hold } $base_sch "memcell_size ${short}_hold " sch]
    if {$count != 6} {
        fail "si_memcell.sch: found $count lookups of the hold row, not 6"
    }
    if {![regexp {\nC \{iopin\.sym\} -1500 -340 } $sch]} {
        fail "si_memcell.sch: no VDD pin at -1500 -340"
    }

    append sch "T {Generated by xschem/variants.tcl from si_memcell.sch and si_memcell.copies, do not edit} -1500 880 0 0 0.4 0.4 {}\n"
    set y 1000
    set pin_y -340
    set pins {}
    foreach entry $copies {
        dict with entry {
            lassign $ports port_p port_n
            append sch "T {copy $copy, weight $weight, $kind} -1500 [expr {$y - 80}] 0 0 0.3 0.3 {}\n"
            append sch [copy_half $copy $kind p $port_p -1400 $y]
            append sch [copy_half $copy $kind n $port_n -700 $y]
            if {$kind eq "damped"} {
                append sch [mean_diode $copy 0 $y]
            }
            foreach port $ports {
                incr ::labels
                append sch "C {iopin.sym} -1700 $pin_y 0 0 {name=pc$::labels lab=$port}\n"
                incr pin_y 40
                lappend pins $port
            }
            incr y 400
        }
    }

    # Symbol: the base symbol with the copy ports on the right
    set sym $base_sym
    set pin_at 70
    foreach port $pins {
        append sym "L 4 160 $pin_at 180 $pin_at {}\n"
        append sym "B 5 177.5 [expr {$pin_at - 2.5}] 182.5 [expr {$pin_at + 2.5}] {name=$port dir=inout}\n"
        append sym "T {$port} 155 [expr {$pin_at - 8}] 0 1 0.2 0.2 {}\n"
        incr pin_at 20
    }
    if {$pin_at > 150} {
        fail "$variant: too many copy ports for the symbol"
    }
    set count [regsub -all {memcell_size hold } $sym "memcell_size ${short}_hold " sym]

    foreach {suffix text} [list sch $sch sym $sym] {
        set path [file join $::here $variant.$suffix]
        set channel [open $path w]
        puts -nonewline $channel $text
        close $channel
        puts "variants: wrote $path"
    }
}

set base_sch [slurp [file join $here si_memcell.sch]]
set base_sym [slurp [file join $here si_memcell.sym]]
set variants [read_copies [file join $here si_memcell.copies]]
dict for {variant copies} $variants {
    write_variant $variant $copies $base_sch $base_sym
}
