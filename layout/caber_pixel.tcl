# Caber pixel layout, drawn in batch by `make layout`.
#
# Every device is a cell from the kit's generators, in a guard ring that it shares with the
# devices of its type beside it (one ring side each). Devices stand in rows, in five tiers
# (see the floorplan below). Each row has a channel of
# horizontal metal2 lanes above it (drains and sources, rings) and one below it (gates);
# each terminal reaches its net's lane by a straight metal1 stub and one via1. A net on
# both sides of a row crosses it by a metal1 riser in a free column. Metal3 bridges, each
# at an x of its own, join the lanes of different rows. The MIM arrays sit over the transistors: metal3
# bottom plates, metal4 top plates, and every plate reaches metal2 through a via2 tab
# outside its MIMs.

set root [file normalize [file join [file dirname [info script]] ..]]
set out [file join $root build layout]
file mkdir [file join $out cells]

addpath [file join $out cells]
drc off
cellname rename (UNNAMED) caber_pixel
load caber_pixel

# ---------------------------------------------------------------- drawing primitives

# box values are in internal units of 5 nm
proc u {v} { expr {round($v * 200.0)} }

# The script runs its floorplan twice (see the end): the first pass draws nothing and only
# measures each lane's span, so that the second can pack lanes.
set PASS 2
proc rect {layer x1 y1 x2 y2} {
    if {$::PASS == 1} return
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    box values [u $x1] [u $y1] [u $x2] [u $y2]
    paint $layer
}

proc square {layer x y half} { rect $layer [expr {$x-$half}] [expr {$y-$half}] [expr {$x+$half}] [expr {$y+$half}] }

# via1 at a lane crossing: metal1 stub runs vertically, metal2 lane horizontally
proc via1 {x y} {
    square via1 $x $y 0.13
    rect m1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    rect m2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
}

# metal2 to metal3, with pads big enough for the area rules
proc via2 {x y} {
    square via2 $x $y 0.14
    square m2 $x $y 0.185
    square m3 $x $y 0.25
}

proc via3 {x y} {
    square via3 $x $y 0.16
    square m3 $x $y 0.25
    square m4 $x $y 0.25
}

# ---------------------------------------------------------------- generated devices

set gap 1.4        ;# between device rings
set gsame 0.0      ;# between rings of one device type
set gdiff 0.6      ;# between rings of different types with no column between them
set gshare 0.53    ;# overlap of rings sharing a side: 0.18 um well margin twice, 0.17 um tap
set pitch 0.46     ;# lane pitch: a via2 pad on one lane keeps 0.14 um from the next
set lanew 0.26     ;# lane width, as the via1 pad
set tgap 0.0       ;# added between the lanes of two tiers, over one lane pitch
# From a row's devices to its first lane: 0.4 um clears the rings' metal1 by 0.5 um. Row F
# keeps 0.8 um, for the photodiode and gate lanes nearest it.
proc lgap {rowname} { expr {$rowname eq "F" ? 0.8 : 0.4} }
set stubw 0.26     ;# metal1 riser width
set tstubw 0.14    ;# terminal stub width, minimum to keep it off the gate

# bounding box of a list of rectangles
proc span {rs} {
    set a 1e9; set b -1e9; set c 1e9; set d -1e9
    foreach r $rs {
        lassign $r x1 y1 x2 y2
        set a [expr {min($a,$x1)}]; set c [expr {min($c,$y1)}]
        set b [expr {max($b,$x2)}]; set d [expr {max($d,$y2)}]
    }
    return [list $a $c $b $d]
}

# Generate a device once for each size, save it, and read its contacts back from the
# saved cell: source and drain contact columns, the gate contact and the ring's left
# metal1 column. Coordinates in the .mag file are 5 nm units.
proc devcell {type w l {extra {}}} {
    global DEV out
    set key "$type/$w/$l/$extra"
    if {[info exists DEV($key)]} { return $DEV($key) }
    set params [dict merge [sky130::sky130_fd_pr__${type}_defaults] \
        [list w $w l $l nf 1 topc 0 botc 1 viagl 100 polycov 50] $extra]
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$type {*}$params]
    load $cell
    save [file join $out cells $cell]
    load caber_pixel
    set f [open [file join $out cells $cell.mag]]
    set text [read $f]
    close $f
    set layer ""
    set bx1 1e9; set by1 1e9; set bx2 -1e9; set by2 -1e9
    set sd {}; set gate {}; set vial {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} { continue }
        if {![regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x1 y1 x2 y2]} { continue }
        foreach v {x1 y1 x2 y2} { set $v [expr {[set $v] * 0.005}] }
        if {$x1 < $bx1} { set bx1 $x1 }
        if {$y1 < $by1} { set by1 $y1 }
        if {$x2 > $bx2} { set bx2 $x2 }
        if {$y2 > $by2} { set by2 $y2 }
        switch -- $layer {
            ndiffc - pdiffc { lappend sd [list $x1 $y1 $x2 $y2] }
            polycont { lappend gate [list $x1 $y1 $x2 $y2] }
            viali { lappend vial [list $x1 $y1 $x2 $y2] }
        }
    }
    # source/drain columns: left and right of the gate
    set left {}; set right {}
    foreach r $sd {
        lassign $r x1 y1 x2 y2
        if {($x1 + $x2) < 0} { lappend left $r } else { lappend right $r }
    }
    lassign [span $left] lx1 ly1 lx2 ly2
    lassign [span $right] rx1 ry1 rx2 ry2
    lassign [span $gate] gx1 gy1 gx2 gy2
    # ring contact column: the leftmost viali
    set ringx 1e9
    foreach r $vial { lassign $r x1 y1 x2 y2; if {$x1 < $ringx} { set ringx $x1; set ringw [expr {$x2-$x1}] } }
    set rx [expr {$ringx + $ringw / 2.0}]
    # does the gate contact carry a viali (metal1) of its own?
    set gm1 0
    foreach r $vial { lassign $r x1 y1 x2 y2
        if {$x1 >= $gx1 - 0.01 && $x2 <= $gx2 + 0.01 && $y1 >= $gy1 - 0.01 && $y2 <= $gy2 + 0.01} { set gm1 1 } }
    set d [dict create cell $cell bbox [list $bx1 $by1 $bx2 $by2] \
        dx [expr {($lx1+$lx2)/2.0}] dy [expr {($ly1+$ly2)/2.0}] \
        sx [expr {($rx1+$rx2)/2.0}] sy [expr {($ry1+$ry2)/2.0}] \
        gx [expr {($gx1+$gx2)/2.0}] gy [expr {($gy1+$gy2)/2.0}] gm1 $gm1 \
        bx $rx by 0.0]
    set DEV($key) $d
    return $d
}

# cap_mim_m3_1 unit, 2 um x 2 um; its geometry about its origin (from the generator):
# MIM x -1.73..0.27, metal3 +-1.93 x +-1.2, top metal4 pad x -1.535..0.075, y +-0.805,
# bottom-plate via3 column (metal4) x 1.43..1.91, y +-1.14.
set MIM [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 \
    {*}[dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] {w 2 l 2}]]
load caber_pixel

proc unit {x y s} {
    global MIM
    if {$::PASS == 1} return
    box values [u $x] [u $y] [u $x] [u $y]
    if {$s > 0} { getcell $MIM child 0 0 } else { getcell $MIM child 0 0 h }
}

# ---------------------------------------------------------------- rows of devices
#
# Items, left to right:
#   {d NAME TYPE W L DRAIN GATE SOURCE {GENERATOR KEYS}}
#                                         a device; nfets' rings go to VSS, pfets' to VDD
#   {r NET [BELOW]}                       a riser of NET through the row; BELOW names the
#                                         lane it reaches under the row, if not NET's own
#   {f NAME}                              a free column, remembered as FREE(NAME)
#   {c NAME}                              two free columns for a MIM block's risers
#   {m}                                   mark: MARK(row) sets the origin for anchors
#   {a NAME OFFSET}                       a free column at MARK + OFFSET
#   {s WIDTH}                             space
# Terminals go to TERM(row,side) as {net x y}; side is top (drains, sources, rings) or
# bottom (gates). With mirror M, every x becomes M - x (devices keep their orientation).

# The width of a row, without drawing it.
set DRY 0
proc rowwidth {items {markvar ""} {dry dry}} {
    global DRY XMAX MARK TERM RISE
    set DRY 1
    row $dry 0.0 $items
    set DRY 0
    array unset TERM $dry,*
    array unset RISE $dry
    if {$markvar ne ""} { upvar $markvar m; set m $MARK($dry) }
    return $XMAX($dry)
}

# Rows whose devices of one type do not share rings: row C keeps its spacing under the
# arrays (past its mark).
set NOMERGE {C dryC}

# Does item i of a row share its ring with item j (the next or the one before)?
proc merged {items netmap name i j} {
    if {$j < 0 || $j >= [llength $items]} { return 0 }
    if {[lsearch -exact $::NOMERGE $name] >= 0} {
        # in row C only ahead of the mark
        set mk [lsearch -exact $items {m}]
        if {$mk < 0 || $i > $mk || $j > $mk} { return 0 }
    }
    set a [string map $netmap [lindex $items $i]]
    set b [string map $netmap [lindex $items $j]]
    if {[lindex $a 0] ne "d" || [lindex $b 0] ne "d"} { return 0 }
    return [expr {[lindex $a 2] eq [lindex $b 2]}]
}

# Rows whose risers between two devices stand in a 0.6 um gap; between two pfets the gap is
# filled with n-well.
set NARROW {C dryC F}
proc narrowok {items netmap i prevtype} {
    set b [string map $netmap [lindex $items [expr {$i + 1}]]]
    switch -- [lindex $b 0] {
        d - r { return 1 }
    }
    return 0
}

# Is item j drawn flipped left to right ({flip 1} among its generator keys)?
proc flipped {items j} {
    if {$j < 0 || $j >= [llength $items]} { return 0 }
    set it [lindex $items $j]
    if {[lindex $it 0] ne "d"} { return 0 }
    set extra [lindex $it 8]
    return [expr {[dict exists $extra flip] && [dict get $extra flip]}]
}

proc mx {x} { global MIRROR; if {$MIRROR eq ""} { return $x }; return [expr {$MIRROR - $x}] }

proc row {name y0 items {mirror ""} {netmap {}} {x0 0.0}} {
    global gap gsame gshare gdiff TERM RISE FREE MARK ROWTOP ROWBOT MIRROR XMAX DRY
    set MIRROR $mirror
    set cx $x0
    set prevdev 0
    set lastcol -1e9
    set lastedge -1e9
    set top $y0
    set idx -1
    foreach it $items {
        incr idx
        set it [string map $netmap $it]
        if {[lindex $it 0] ni {d r}} { unset -nocomplain FILL }
        switch -- [lindex $it 0] {
            d {
                lassign $it - dname type w l dn gn sn extra
                # Devices of one type next to each other share one ring side: the right side,
                # drawn without contacts, lies on the next device's left side. Only the
                # leftmost device of such a group takes its ring to the supply lane.
                # A flipped device has its contacted ring side on the right. Between a device
                # and a flipped copy of it the shared side carries no contacts and their
                # sources face each other; between a flipped device and an unflipped copy
                # both contacted columns coincide.
                set mprev [merged $items $netmap $name $idx [expr {$idx - 1}]]
                set mnext [merged $items $netmap $name $idx [expr {$idx + 1}]]
                set fl [flipped $items $idx]
                if {$fl && $MIRROR ne ""} { error "$dname: no flipped devices in a mirrored row" }
                if {$mprev || $mnext} { set extra [dict merge {grc 0} $extra] }
                set extra [dict remove $extra flip]
                set d [devcell $type $w $l $extra]
                set f [expr {$fl ? -1.0 : 1.0}]
                if {$mprev} {
                    set cx [expr {$cx - $gap - $gshare}]
                } elseif {$prevdev eq $type} {
                    set cx [expr {$cx - $gap + $gsame}]
                } elseif {[string match *fet* $prevdev] && [string index $prevdev 0] ne [string index $type 0]} {
                    # an nfet beside a pfet: the p tap keeps 0.13 um from the n-well
                    set cx [expr {$cx - $gap + $gdiff}]
                }
                lassign [dict get $d bbox] bx1 by1 bx2 by2
                set wd [expr {$bx2 - $bx1}]
                set cxm [mx [expr {$cx + $wd / 2.0}]]
                set ox [expr {$cxm - $f * ($bx1 + $bx2) / 2.0}]
                set oy [expr {$y0 - $by1}]
                if {!$DRY && $::PASS == 2} {
                    box values [u $ox] [u $oy] [u $ox] [u $oy]
                    if {$fl} { getcell [dict get $d cell] child 0 0 h } else { getcell [dict get $d cell] child 0 0 }
                }
                set top [expr {max($top, $oy + $by2)}]
                if {[info exists FILL]} {
                    lassign $FILL fx fh
                    if {[string match p* $type] && !$DRY} {
                        rect nwell [mx $fx] $y0 [mx $cx] [expr {$y0 + min($fh, $by2 - $by1)}]
                    }
                    unset FILL
                }
                set bulk [expr {[string match n* $type] ? "VSS" : "VDD"}]
                # The drain stub sits on the outer edge of its contact column. The source stub
                # steps 0.33 um out first, clear of the gate's end, so a net that must stay off
                # the gate (a photodiode, a summing node) is put on the source.
                lappend TERM($name,top) [list $dn [expr {$ox + $f * ([dict get $d dx] - 0.045)}] [expr {$oy + [dict get $d dy]}]]
                set sxx [expr {$ox + $f * [dict get $d sx]}]
                set syy [expr {$oy + [dict get $d sy]}]
                # Where the source faces a neighbour's contacted ring column, its stub rises
                # from the contact's own metal (0.25 um step), 0.2 um from that column.
                set fprev [flipped $items [expr {$idx - 1}]]
                set fnext [flipped $items [expr {$idx + 1}]]
                if {$fl} {
                    set near [expr {($mprev && $fprev) || ($mnext && $fnext)}]
                } else {
                    set near [expr {($mprev && !$fprev) || ($mnext && !$fnext)}]
                }
                set step [expr {$near ? 0.25 : 0.4}]
                if {[dict exists $extra viasrc] && [dict get $extra viasrc] == 0} {
                    if {$mprev || $mnext} { error "$dname: a device with its own source via shares a ring" }
                }
                if {!$DRY && [dict exists $extra viasrc] && [dict get $extra viasrc] == 0} {
                    # No metal1 on the source contact (the generator's would lie along the
                    # gate): li1 out to a via of our own, then metal1 out past the ring.
                    rect li [expr {$sxx - 0.085}] [expr {$syy - 0.085}] [expr {$sxx + 0.315}] [expr {$syy + 0.085}]
                    square viali [expr {$sxx + 0.23}] $syy 0.085
                    rect m1 [expr {$sxx + 0.115}] [expr {$syy - 0.145}] [expr {$sxx + 0.345}] [expr {$syy + 0.145}]
                    set step 1.0
                }
                if {!$DRY} { rect m1 $sxx [expr {$syy - 0.07}] [expr {$sxx + $f * $step}] [expr {$syy + 0.07}] }
                lappend TERM($name,top) [list $sn [expr {$sxx + $f * ($step - 0.07)}] $syy]
                if {$mprev && $MIRROR ne ""} {
                    # mirrored: the device before stands to the right; its ring column is shared
                    set TERM($name,top) [lreplace $TERM($name,top) end-2 end-2]
                }
                if {!($mprev && $MIRROR eq "")} {
                    lappend TERM($name,top) [list $bulk [expr {$ox + $f * [dict get $d bx]}] [expr {$oy + [dict get $d by]}]]
                }
                set gxx [expr {$ox + $f * [dict get $d gx]}]
                set gyy [expr {$oy + [dict get $d gy]}]
                lappend TERM($name,bottom) [list $gn $gxx $gyy]
                if {!$DRY && ![dict get $d gm1]} {
                    square viali $gxx $gyy 0.085
                }
                if {!$DRY && [info exists ::env(CABER_ROWS)]} { puts [format "device %s %-24s x %7.2f..%7.2f" $name $dname $cx [expr {$cx + $wd}]] }
                set lastedge [expr {$cx + $wd}]
                set lasth [expr {$by2 - $by1}]
                set cx [expr {$cx + $wd + $gap}]
                set prevdev $type
            }
            r - f - a {
                if {[lindex $it 0] eq "a"} {
                    set want [expr {$MARK($name) + [lindex $it 2]}]
                    if {$want < $lastcol + 0.8 - 0.001 || $want < $lastedge + 0.7 - 0.001} {
                        error "anchor [lindex $it 1] in $name at $want too near the column or device before it"
                    }
                    set x $want
                    set cx [expr {$want + 0.7}]
                } elseif {[lindex $it 0] eq "r" && [lsearch -exact $::NARROW $name] >= 0 \
                          && [string match *fet* $prevdev] && [narrowok $items $netmap $idx $prevdev]} {
                    # a riser in a 0.6 um gap: 0.14 um from the source stub's via before it
                    # and from the ring column after it
                    set x [expr {$lastedge + 0.3}]
                    set cx [expr {$lastedge + 0.6}]
                    if {[string match p* $prevdev]} { set FILL [list $lastedge $lasth] }
                } elseif {$prevdev ne "0"} {
                    set x [expr {$cx - 0.7}]
                } else {
                    set cx [expr {$cx + 0.8}]
                    set x [expr {$cx - 0.7}]
                }
                set prevdev 0
                set lastcol $x
                set x [mx $x]
                if {[lindex $it 0] eq "r"} {
                    lappend RISE($name) [list [lindex $it 1] $x [lindex $it 2]]
                } else {
                    set FREE([lindex $it 1]) $x
                }
            }
            c {
                # two free columns 4.23 um apart: a MIM block's top-plate stack and its tab
                if {$prevdev ne "0"} { set x [expr {$cx - 0.7}] } else { set cx [expr {$cx + 0.8}]; set x [expr {$cx - 0.7}] }
                set FREE([lindex $it 1],top) [mx $x]
                set FREE([lindex $it 1],bottom) [mx [expr {$x + 4.23}]]
                set cx [expr {$x + 4.23 + 0.7 + $gap}]
                set prevdev 1
            }
            m { set MARK($name) [expr {$cx - 1.5}] }
            s { set cx [expr {$cx + [lindex $it 1]}] }
        }
    }
    set ROWTOP($name) $top
    set ROWBOT($name) $y0
    set XMAX($name) $cx
    set MIRROR ""
}

# ---------------------------------------------------------------- lanes
#
# lanes ROW SIDE {lane lane ...}: each lane is a list of nets whose spans do not overlap.
# EXCL(ROW,SIDE) lists heights that lanes must keep 0.6 um from (via2 tabs under arrays).

# Lane packing: in the second pass, the lanes of a row side listed in PACK(ROW,SIDE) = K
# keep their first K entries and then take each net, in the table's order, into the first
# lane where the first pass's spans leave it room.
proc packtable {rowname side table} {
    global PACK PSPAN PASS
    if {$PASS != 2 || ![info exists PACK($rowname,$side)]} { return $table }
    set keep $PACK($rowname,$side)
    set out [lrange $table 0 [expr {$keep - 1}]]
    set occ {}
    set nets {}
    # A channel net and its mirror image move together, so that the channels stay mirrored.
    set all [concat {*}[lrange $table $keep end]]
    set done {}
    foreach net $all {
        if {[lsearch -exact $done $net] >= 0} continue
        set unit [list $net]
        set pair [string map {_rg _bg _RG _BG} $net]
        if {$pair ne $net && [lsearch -exact $all $pair] >= 0} { lappend unit $pair }
        lappend done {*}$unit
        set iv {}
        foreach n $unit {
            set k "$rowname,$side,$n"
            if {[info exists PSPAN($k)]} {
                lassign $PSPAN($k) a b
                lappend iv [list [expr {$a - 0.45}] [expr {$b + 0.45}]]
            }
        }
        set placed 0
        for {set i 0} {$i < [llength $nets]} {incr i} {
            set ok 1
            foreach o [lindex $occ $i] {
                lassign $o oa ob
                foreach v $iv { lassign $v a b; if {$a < $ob && $oa < $b} { set ok 0 } }
            }
            if {$ok} {
                lset occ $i [concat [lindex $occ $i] $iv]
                lset nets $i [concat [lindex $nets $i] $unit]
                set placed 1
                break
            }
        }
        if {!$placed} { lappend occ $iv; lappend nets $unit }
    }
    return [concat $out $nets]
}
proc nlanes {rowname side table} { llength [packtable $rowname $side $table] }

proc lanes {rowname side table {step ""}} {
    global LANE ROWTOP ROWBOT pitch EXCL
    if {$step eq ""} { set step $pitch }
    set table [packtable $rowname $side $table]
    set k 0
    set d [lgap $rowname]
    if {$side eq "top"} { set y [expr {$ROWTOP($rowname) + $d}]; set dir 1 } else { set y [expr {$ROWBOT($rowname) - $d}]; set dir -1 }
    set excl {}
    if {[info exists EXCL($rowname,$side)]} { set excl $EXCL($rowname,$side) }
    foreach lane $table {
        while 1 {
            set ok 1
            foreach e $excl { if {abs($y - $e) < 0.6} { set ok 0 } }
            if {$ok} break
            set y [expr {$y + $dir * 0.05}]
        }
        foreach net $lane {
            if {[info exists LANE($rowname,$side,$net)]} { error "net $net twice in $rowname $side" }
            set LANE($rowname,$side,$net) $y
        }
        set y [expr {$y + $dir * $step}]
    }
    return $y
}

proc laney {rowname side net} {
    global LANE
    if {![info exists LANE($rowname,$side,$net)]} { error "no lane for $net in $rowname $side" }
    return $LANE($rowname,$side,$net)
}

# A touch extends a lane's span to x.
proc touch {rowname side net x} {
    global SPAN
    set k "$rowname,$side,$net"
    if {![info exists SPAN($k)]} { set SPAN($k) [list $x $x]; return }
    lassign $SPAN($k) a b
    set SPAN($k) [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
}

# stubs from every terminal to its lane
proc stubs {rowname} {
    global TERM tstubw
    set stubw $tstubw
    foreach side {top bottom} {
        foreach t $TERM($rowname,$side) {
            lassign $t net x y
            set ly [laney $rowname $side $net]
            if {$side eq "top"} { rect m1 [expr {$x-$stubw/2}] $y [expr {$x+$stubw/2}] [expr {$ly+0.16}] } \
            else { rect m1 [expr {$x-$stubw/2}] [expr {$ly-0.16}] [expr {$x+$stubw/2}] $y }
            via1 $x $ly
            touch $rowname $side $net $x
        }
    }
}

# metal1 riser at x joining lanes ({ROW SIDE} pairs, or {ROW SIDE LANE} for a lane of
# another name) and extra heights (tabs)
proc riser {net x lanes {extra {}}} {
    global stubw
    set ys $extra
    foreach y $extra { via1 $x $y }
    foreach l $lanes {
        lassign $l rowname side lnet
        if {$lnet eq ""} { set lnet $net }
        set ly [laney $rowname $side $lnet]
        lappend ys $ly
        via1 $x $ly
        touch $rowname $side $lnet $x
    }
    set ys [lsort -real $ys]
    rect m1 [expr {$x-$stubw/2}] [expr {[lindex $ys 0]-0.16}] [expr {$x+$stubw/2}] [expr {[lindex $ys end]+0.16}]
}

# metal3 bridge at x between two lanes of NET
proc bridge {net x a b} {
    lassign $a ra sa
    lassign $b rb sb
    set ya [laney $ra $sa $net]
    set yb [laney $rb $sb $net]
    via2 $x $ya
    via2 $x $yb
    rect m3 [expr {$x-0.2}] $ya [expr {$x+0.2}] $yb
    touch $ra $sa $net $x
    touch $rb $sb $net $x
}

# draw every lane over its span; check that nets sharing a lane keep apart
proc draw_lanes {} {
    global SPAN LANE lanew
    set byy {}
    foreach k [array names SPAN] {
        if {![info exists LANE($k)]} { error "lane missing for $k" }
        lassign $SPAN($k) a b
        set y $LANE($k)
        set a [expr {$a - 0.25}]; set b [expr {$b + 0.25}]
        rect m2 $a [expr {$y-$lanew/2}] $b [expr {$y+$lanew/2}]
        lappend byy [list [format %.3f $y] $a $b $k]
    }
    set byy [lsort -index 0 -real $byy]
    set bad {}
    foreach p $byy {
        foreach q $byy {
            if {[lindex $p 3] eq [lindex $q 3]} continue
            if {[lindex $p 0] != [lindex $q 0]} continue
            if {[lindex $p 1] < [lindex $q 2] + 0.3 && [lindex $q 1] < [lindex $p 2] + 0.3} {
                lappend bad "[lindex $p 3] [format %.1f [lindex $p 1]]..[format %.1f [lindex $p 2]] / [lindex $q 3] [format %.1f [lindex $q 1]]..[format %.1f [lindex $q 2]]"
            }
        }
    }
    if {[llength $bad]} { error "lanes overlap:\n[join $bad \n]" }
}

# ---------------------------------------------------------------- MIM blocks

# Block of nx x ny units sharing both plates: one metal3 plate, top pads joined by metal4
# columns and a bus in the gap between the first two rows, which leaves on the left to a
# stack at x0 - 3.43. The bottom plate's via2 tab sits between the first unit's MIM and its
# via3 column. Returns {xstack ystack xtab ytab}.
proc mimblock {x0 y0 nx ny} {
    set xs {}
    for {set c 0} {$c < $nx} {incr c} { lappend xs [expr {$x0 + $c * 3.8}] }
    for {set r 0} {$r < $ny} {incr r} {
        foreach x $xs { unit $x [expr {$y0 + $r * 3.6}] 1 }
    }
    set ytop [expr {$y0 + ($ny - 1) * 3.6}]
    rect m3 [expr {$x0 - 1.93}] [expr {$y0 - 1.2}] [expr {[lindex $xs end] + 1.93}] [expr {$ytop + 1.2}]
    foreach x $xs { rect m4 [expr {$x - 0.98}] [expr {$y0 - 0.8}] [expr {$x - 0.48}] [expr {$ytop + 0.8}] }
    set yb [expr {$y0 + 1.8}]
    set xst [expr {$x0 - 3.43}]
    rect m4 $xst [expr {$yb - 0.2}] [expr {[lindex $xs end] - 0.48}] [expr {$yb + 0.2}]
    via3 $xst $yb
    via2 $xst $yb
    set xt [expr {$x0 + 0.8}]
    via2 $xt $y0
    return [list $xst $yb $xt $y0]
}

# Channel array: 12 x 7 units, rows of plates mirrored about the centre row, a dummy ring.
# s = 1 draws it as listed, s = -1 mirrored about x0. Column offsets: 3.8 um between units
# of one plate, 5.1 um between plates (1.2 um between bottom plates, capm.2b).
set COLS {0 5.1 8.9 14.0 17.8 22.9 26.7 31.8 35.6 40.7 44.5 49.6}
proc plate {r c} {
    if {$r == 0 || $r == 6 || $c == 0 || $c == 11} { return D }
    switch -- $r {
        1 - 5 { return P }
        2 - 4 { return N }
    }
    return [lindex {- P P N N F F N N P P -} $c]
}

proc chanarray {x0 y0 s} {
    global COLS
    set X {}
    foreach o $COLS { lappend X [expr {$x0 + $s * $o}] }
    set Y {}
    for {set r 0} {$r < 7} {incr r} { lappend Y [expr {$y0 + $r * 3.6}] }
    for {set r 0} {$r < 7} {incr r} {
        for {set c 0} {$c < 12} {incr c} {
            set x [lindex $X $c]; set y [lindex $Y $r]
            unit $x $y $s
            if {[plate $r $c] eq "D"} {
                # dummy: top pad joined to its bottom-plate column, both on VSS
                rect m4 [expr {$x - $s * 1.535}] [expr {$y - 0.805}] [expr {$x + $s * 1.91}] [expr {$y + 0.805}]
            }
        }
    }
    # dummy ring plate
    set xl [expr {[lindex $X 0] - $s * 1.93}]; set xr [expr {[lindex $X 11] + $s * 1.93}]
    set xl2 [expr {[lindex $X 0] + $s * 1.93}]; set xr2 [expr {[lindex $X 11] - $s * 1.93}]
    set yb [expr {[lindex $Y 0] - 1.2}]; set yt [expr {[lindex $Y 6] + 1.2}]
    rect m3 $xl $yb $xr [expr {[lindex $Y 0] + 1.2}]
    rect m3 $xl [expr {[lindex $Y 6] - 1.2}] $xr $yt
    rect m3 $xl $yb $xl2 $yt
    rect m3 $xr2 $yb $xr $yt
    # plates of rows 1 to 5: runs of like units share one plate
    for {set r 1} {$r <= 5} {incr r} {
        set c 1
        while {$c <= 10} {
            set p [plate $r $c]; set e $c
            while {$e < 10 && [plate $r [expr {$e + 1}]] eq $p} { incr e }
            rect m3 [expr {[lindex $X $c] - $s * 1.93}] [expr {[lindex $Y $r] - 1.2}] \
                [expr {[lindex $X $e] + $s * 1.93}] [expr {[lindex $Y $r] + 1.2}]
            set c [expr {$e + 1}]
        }
    }
    # Top plates: a metal4 column on each active column, and a bus between rows 1 and 2.
    # The columns reach into the gaps next to the ring, so that every plate edge they cross
    # has its mirror, and the bus sees as much C_P plate as C_N plate.
    for {set c 1} {$c <= 10} {incr c} {
        set x [lindex $X $c]
        rect m4 [expr {$x - $s * 0.98}] [expr {[lindex $Y 0] + 1.11}] [expr {$x - $s * 0.48}] [expr {[lindex $Y 6] - 1.11}]
    }
    set xex [expr {[lindex $X 11] + $s * 3.43}]
    set ybus [expr {[lindex $Y 1] + 1.8}]
    rect m4 [expr {[lindex $X 1] - $s * 0.98}] [expr {$ybus - 0.2}] $xex [expr {$ybus + 0.2}]
    via3 $xex $ybus
    via2 $xex $ybus
    # via2 tabs: x of each riser and the rows it taps
    set taps [list \
        VSS [expr {[lindex $X 0] + $s * 0.8}] {3} \
        P [expr {[lindex $X 1] + $s * 0.8}] {1 3 5} \
        N [expr {[lindex $X 3] + $s * 0.8}] {2 3 4} \
        F [expr {[lindex $X 5] + $s * 0.8}] {3} \
        N [expr {[lindex $X 7] + $s * 0.8}] {2 3 4} \
        P [expr {[lindex $X 9] + $s * 0.8}] {1 3 5}]
    set res {}
    foreach {net x rows} $taps {
        set ys {}
        foreach r $rows { via2 $x [lindex $Y $r]; lappend ys [lindex $Y $r] }
        lappend res [list $net $x $ys]
    }
    return [list $res $xex $ybus $Y]
}

# ---------------------------------------------------------------- floorplan
#
# Five tiers. Lowest: row F, the three front ends (receptor, C_M block over it, follower).
# Row K: the whole injector, its ports on the right edge. Rows A and G hold channel devices
# on both sides of the centre line: A the filter's MOS capacitors, the amplifier's long loads
# and the comparator stages, G the rest of the filter. Highest: row C, each channel's logic and amplifier under its MIM array.
# Channel B/G is the mirror image of channel R/G. Supplies and biases cross the pixel edge
# to edge in rows F and C; metal3 bridges join the lanes of different rows.

# Each front end starts with its injector output switch, at the PD node. The switch's gate
# line comes from the injector in an outer lane above the row and drops 2 um before the
# switch, away from the PD and receptor lanes. The 96 um feedback pfet is drawn as twelve 8 um
# devices side by side, in parallel, in four groups of three (the netlist's four fingers).
proc frontend_p {c} {
    set C [string toupper $c]
    set colour [dict get {r red b blue} $c]
    return [list \
        [list r test_bar test_bar_$c] [list s 2] \
        [list d ${colour}_switch pfet_01v8 0.42 2 ${colour}_mid test_bar_$c PD_$C {diffcov 40 viasrc 0}] \
        [list c cm_$c] \
        [list d ${c}_load nfet_01v8 4 4 receptor_$c VB_PRP VSS] \
        [list d ${c}_cascode pfet_01v8 8 0.25 receptor_$c VB_CASP ${c}_cas] \
        [list d ${c}_input pfet_01v8 8 0.5 ${c}_cas PD_$C VDD] \
        [list r PD_$C] \
        [list d ${c}_feedback_1a pfet_01v8_lvt 8 0.5 VSS receptor_$c PD_$C] \
        [list d ${c}_feedback_1b pfet_01v8_lvt 8 0.5 VSS receptor_$c PD_$C {flip 1}] \
        [list d ${c}_feedback_1c pfet_01v8_lvt 8 0.5 VSS receptor_$c PD_$C] \
        [list d ${c}_feedback_2a pfet_01v8_lvt 8 0.5 VSS receptor_$c PD_$C {flip 1}] \
        [list d ${c}_feedback_2b pfet_01v8_lvt 8 0.5 VSS receptor_$c PD_$C] \
        [list d ${c}_feedback_2c pfet_01v8_lvt 8 0.5 VSS receptor_$c PD_$C {flip 1}] \
        [list d ${c}_feedback_3a pfet_01v8_lvt 8 0.5 VSS receptor_$c PD_$C] \
        [list d ${c}_feedback_3b pfet_01v8_lvt 8 0.5 VSS receptor_$c PD_$C {flip 1}] \
        [list d ${c}_feedback_3c pfet_01v8_lvt 8 0.5 VSS receptor_$c PD_$C] \
        [list d ${c}_feedback_4a pfet_01v8_lvt 8 0.5 VSS receptor_$c PD_$C {flip 1}] \
        [list d ${c}_feedback_4b pfet_01v8_lvt 8 0.5 VSS receptor_$c PD_$C] \
        [list d ${c}_feedback_4c pfet_01v8_lvt 8 0.5 VSS receptor_$c PD_$C {flip 1}] \
        [list r receptor_$c] \
        [list d ${c}_follower pfet_01v8_lvt 8 0.35 VSS receptor_$c follower_$c] \
        [list d ${c}_source pfet_01v8 1 4 follower_$c VB_SFP VDD] \
        [list f bridge_$c]]
}

set rowF [concat {{f bridge_vss} {f bridge_vdd} {s 1}} [frontend_p r] {
    {r TEST TEST_g} {s 2}
    {d green_switch nfet_01v8 0.42 2 green_mid TEST_g PD_G {diffcov 40 viasrc 0}}
    {c cm_g}
    {d g_input nfet_01v8 1 2 g_cas PD_G VSS}
    {d g_cascode nfet_01v8 1 0.5 receptor_g VB_CASN g_cas}
    {d g_load pfet_01v8 1 4 receptor_g VB_PRN VDD}
    {r PD_G}
    {d g_feedback_a nfet_01v8 8 1 VDD receptor_g PD_G}
    {d g_feedback_b nfet_01v8 8 1 VDD receptor_g PD_G {flip 1}}
    {r receptor_g}
    {d g_follower nfet_01v8 2 2 VDD receptor_g follower_g}
    {d g_sink nfet_01v8 1 4 follower_g VB_SFN VSS}
    {f bridge_g}
    {c settle}
} [frontend_p b]]

# the injector's output mirrors and tees
set rowK {
    {d red_tee nfet_01v8 0.42 1 red_mid test_bar VSS}
    {d blue_tee nfet_01v8 0.42 1 blue_mid test_bar VSS}
    {d green_mirror nfet_01v8 1 4 green_mid base_gate VSS}
    {d step_pass nfet_01v8 0.42 1 step_gate TEST step_low}
    {d step_clamp nfet_01v8 0.42 1 step_gate test_bar VSS}
    {d green_tee pfet_01v8 0.42 1 green_mid TEST VDD}
    {d red_mirror pfet_01v8 1 4 red_mid base_pgate VDD}
    {d red_step_mirror pfet_01v8 1 4 red_mid red_step_gate VDD}
    {d blue_mirror pfet_01v8 1 4 blue_mid base_pgate VDD}
    {d blue_step_mirror pfet_01v8 1 4 blue_mid blue_step_gate VDD}
    {d base_pdiode pfet_01v8 1 4 base_pgate base_pgate VDD}
    {r base_pgate}
    {r test_bar}
    {r TEST}
    {r step_gate}
    {r red_step_gate}
    {r blue_step_gate}
    {r step_r}
    {r step_b}
}

# the rest of the injector: step switches, current inputs and their diodes, step logic
set rowI {
    {d red_step_pass pfet_01v8 0.42 1 red_step_gate step_r_bar step_pgate}
    {d red_step_clamp pfet_01v8 0.42 1 red_step_gate step_r VDD}
    {d blue_step_pass pfet_01v8 0.42 1 blue_step_gate step_b_bar step_pgate}
    {d blue_step_clamp pfet_01v8 0.42 1 blue_step_gate step_b VDD}
    {d step_pdiode pfet_01v8 1 4 step_pgate step_pgate VDD}
    {r step_pgate}
    {d step_pclamp pfet_01v8 0.42 1 step_pgate TEST VDD}
    {d base_pclamp pfet_01v8 0.42 1 base_pgate TEST VDD}
    {d base_turn_cascode nfet_01v8 1 1 base_pgate IBASE base_turn_mid}
    {d base_turn nfet_01v8 1 4 base_turn_mid base_gate VSS}
    {d step_turn_cascode nfet_01v8 1 1 step_pgate ISTEP step_turn_mid}
    {d step_turn nfet_01v8 1 4 step_turn_mid step_gate VSS}
    {d base_diode nfet_01v8 1 4 base_low base_low VSS}
    {r base_low}
    {d base_cascode_diode nfet_01v8 1 1 IBASE IBASE base_low}
    {r IBASE}
    {d base_pass nfet_01v8 0.42 1 base_gate TEST base_low}
    {d base_clamp nfet_01v8 0.42 1 base_gate test_bar VSS}
    {r base_gate}
}
set rowJ {
    {d step_diode nfet_01v8 1 4 step_low step_low VSS}
    {r step_low}
    {d step_cascode_diode nfet_01v8 1 1 ISTEP ISTEP step_low}
    {r ISTEP}
    {d red_step_inv_n nfet_01v8 0.42 0.5 step_r step_r_bar VSS}
    {d nand_r_n1 nfet_01v8 0.42 0.5 step_r_bar TEST nand_r_mid}
    {d nand_r_n2 nfet_01v8 0.42 0.5 nand_r_mid SEL_R VSS}
    {d blue_step_inv_n nfet_01v8 0.42 0.5 step_b step_b_bar VSS}
    {d nand_b_n1 nfet_01v8 0.42 0.5 step_b_bar TEST nand_b_mid}
    {d nand_b_n2 nfet_01v8 0.42 0.5 nand_b_mid SEL_B VSS}
    {d test_inv_n nfet_01v8 0.42 0.5 test_bar TEST VSS}
    {d test_inv_p pfet_01v8 0.42 0.5 test_bar TEST VDD}
    {d red_step_inv_p pfet_01v8 0.42 0.5 step_r step_r_bar VDD}
    {d nand_r_p1 pfet_01v8 0.42 0.5 step_r_bar TEST VDD}
    {d nand_r_p2 pfet_01v8 0.42 0.5 step_r_bar SEL_R VDD}
    {r step_r_bar}
    {d blue_step_inv_p pfet_01v8 0.42 0.5 step_b step_b_bar VDD}
    {d nand_b_p1 pfet_01v8 0.42 0.5 step_b_bar TEST VDD}
    {d nand_b_p2 pfet_01v8 0.42 0.5 step_b_bar SEL_B VDD}
    {r step_b_bar}
}

# channel R/G; channel B/G is its mirror image with these names
# The filter's MOS capacitors stand at the outer end of the loads' row, where it is free.
set rowL {
    {d filter_capacitor_1 pfet_01v8 8 3 VDD filtered_rg VDD}
    {d filter_capacitor_2 pfet_01v8 8 3 VDD filtered_rg VDD}
    {d load_1 nfet_01v8 1 16 load_1_rg VB_DIFF VSS}
    {d load_2 nfet_01v8 1 16 load_2_rg VB_DIFF VSS}
}
set rowD {
    {d on_load_upper nfet_01v8 4 0.5 on_stage_rg VB_ON on_load_rg}
    {d on_load nfet_01v8 1 16 on_load_rg VB_ON VSS}
    {d off_load_upper nfet_01v8 4 0.5 off_stage_rg VB_OFF off_load_rg}
    {d off_load nfet_01v8 1 16 off_load_rg VB_OFF VSS}
}
set rowC {
    {r VSS} {r VDD}
    {d ack_p pfet_01v8 0.42 0.15 ack_bar_rg ACK_RG VDD}
    {d ack_n nfet_01v8 0.42 0.15 ack_bar_rg ACK_RG VSS}
    {r ack_bar_rg}
    {d on_driver_p pfet_01v8 0.42 1 REQ_ON_RG on_stage_rg VDD}
    {d on_driver_n nfet_01v8 0.42 1 REQ_ON_RG on_stage_rg VSS}
    {r on_stage_rg}
    {d off_driver_p pfet_01v8 0.42 0.15 REQ_OFF_RG off_bar_rg VDD}
    {d off_driver_n nfet_01v8 0.42 0.15 REQ_OFF_RG off_bar_rg VSS}
    {r off_bar_rg}
    {d off_first_p pfet_01v8 0.42 1 off_bar_rg off_stage_rg VDD}
    {d off_first_n nfet_01v8 0.42 1 off_bar_rg off_stage_rg VSS}
    {r off_stage_rg}
    {d on_cascode pfet_01v8 2 0.5 on_stage_rg VB_CASD on_tap_rg}
    {d off_cascode pfet_01v8 2 0.5 off_stage_rg VB_CASD off_tap_rg}
    {r load_1_rg}
    {r load_2_rg}
    {s 1.5}
    {m}
    {a ring_rg 0.8}
    {d cascode_1 pfet_01v8 2 0.5 amplifier_rg VB_CASD amplifier_tap_rg}
    {a p1_rg 5.9}
    {d reset_n nfet_01v8 0.42 0.15 amplifier_rg ACK_RG summing_rg}
    {d reset_p pfet_01v8 0.42 0.15 amplifier_rg ack_bar_rg summing_rg}
    {a n1_rg 14.8}
    {d on_input pfet_01v8 2 1 on_tap_rg filtered_rg VDD}
    {d input_1 pfet_01v8 2 1 amplifier_tap_rg summing_rg VDD}
    {a f_rg 23.7}
    {d input_2 pfet_01v8 2 1 amplifier_tap_rg summing_rg VDD}
    {d off_input pfet_01v8 2 1 off_tap_rg filtered_rg VDD}
    {a n2_rg 32.6}
    {d cascode_2 pfet_01v8 2 0.5 amplifier_rg VB_CASD amplifier_tap_rg}
    {d load_upper_1 nfet_01v8 4 0.5 amplifier_rg VB_DIFF load_1_rg}
    {a p2_rg 41.5}
    {d load_upper_2 nfet_01v8 4 0.5 amplifier_rg VB_DIFF load_2_rg}
    {a exit_rg 53.03}
}
set rowG {
    {d filter_bleed_mirror nfet_01v8 2 16 filter_mirror_rg VB_FILT VSS}
    {d filter_input nfet_01v8 4 4 filter_mirror_rg amplifier_rg filter_tail_rg}
    {d filter_tail nfet_01v8 4 8 filter_tail_rg VB_FILT VSS}
    {d filter_feedback nfet_01v8 4.6 4 filtered_rg filtered_rg filter_tail_rg}
    {d filter_bleed_output nfet_01v8 2 16 filtered_rg VB_FILT VSS}
    {d filter_reset_n nfet_01v8 0.42 0.15 filtered_rg ACK_RG amplifier_rg}
    {r amplifier_rg}
    {d filter_reset_p pfet_01v8 0.42 0.15 filtered_rg ack_bar_rg amplifier_rg}
    {d filter_mirror pfet_01v8 2 8 filtered_rg filter_mirror_rg VDD}
    {d filter_mirror_diode pfet_01v8 2 8 filter_mirror_rg filter_mirror_rg VDD}
    {r filter_mirror_rg}
    {r filtered_rg}
    {s 1.5}
}
set bgmap {_rg _bg ACK_RG ACK_BG REQ_ON_RG REQ_ON_BG REQ_OFF_RG REQ_OFF_BG follower_r follower_b}

set BODY {
# ---- widths: the centre line leaves each channel's row C and each middle tier room
set rowA [concat $rowL $rowD]
set rowKall [concat $rowI $rowJ $rowK]
set wC [rowwidth $rowC X0 dryC]
set wA [rowwidth $rowA]
set wG [rowwidth $rowG]
set wK [rowwidth $rowKall]

# ---- row F and its lanes
row F 0.0 $rowF
set M [expr {max(2.0 * ($X0 + 53.03 + 1.5), $XMAX(F), 2.0 * ($wA + 0.5), 2.0 * ($wG + 0.5), $wK + 3.0)}]
set EXCL(F,top) {}
set ytopF [lanes F top {
    {PD_R PD_G PD_B}
    VSS
    {receptor_r receptor_g receptor_b}
    VDD
    {r_cas g_cas b_cas}
    {follower_r follower_g follower_b}
    red_mid green_mid blue_mid
    {}
    test_bar TEST
} 0.6]
# Row F's upper lanes keep 0.6 um, and an empty lane lifts the gate lines over the front
# ends: without it the photodiode nets see 0.027 fF from test_bar and TEST, with it 0.025 fF.
set ybotF [lanes F bottom {
    {test_bar_r TEST_g test_bar_b PD_R PD_G PD_B}
    {receptor_r receptor_g receptor_b}
    VB_SFP VB_SFN VB_PRP VB_CASP VB_PRN VB_CASN
}]
puts "row F: width $XMAX(F), top $ROWTOP(F)"

# ---- middle tiers: a channel row on both sides of the centre line, an injector row in
# the corner. Returns the tier's top.
proc tier {ybase ch chitems chbot chtop inj injitems injbot injtop} {
    global M pitch bgmap XMAX DX
    set w [rowwidth $chitems]
    set x [expr {$M / 2.0 - 0.75 - ($w - 1.4)}]
    set DX($ch) $x
    set y [expr {$ybase + $::tgap + [lgap $ch] + ([nlanes $ch bottom $chbot] - 1) * $pitch}]
    row $ch $y $chitems "" {} $x
    row $ch $y $chitems $M $bgmap $x
    lanes $ch bottom $chbot
    set t1 [lanes $ch top $chtop]
    if {$inj eq ""} {
        puts "row $ch from $x, M $M"
        return $t1
    }
    set xi [expr {$M - $x + 1.5}]
    set DX($inj) $xi
    set y [expr {$ybase + $::tgap + [lgap $inj] + ([llength $injbot] - 1) * $pitch}]
    row $inj $y $injitems "" {} $xi
    lanes $inj bottom $injbot
    set t2 [lanes $inj top $injtop]
    if {$XMAX($inj) - 0.7 > $M} { error "row $inj passes the pixel's edge" }
    puts "rows $ch, $inj: $ch from $x, $inj from $xi to $XMAX($inj), M $M"
    return [expr {max($t1, $t2)}]
}
# ---- the injector's row, its ports on the right edge
set Kbot {
    step_r_bar step_r step_b_bar step_b step_pgate base_gate TEST ISTEP step_gate test_bar
    base_low IBASE step_low SEL_R SEL_B red_step_gate blue_step_gate base_pgate
}
set yK [expr {$ytopF + $tgap + [lgap K] + ([nlanes K bottom $Kbot] - 1) * $pitch}]
set DX(K) 1.5
row K $yK $rowKall "" {} $DX(K)
lanes K bottom $Kbot
set ytopK [lanes K top {
    red_step_gate blue_step_gate base_pgate step_pgate {base_turn_mid step_turn_mid}
    base_low IBASE base_gate step_low ISTEP {nand_r_mid nand_b_mid} step_r step_b step_r_bar
    step_b_bar test_bar red_mid blue_mid green_mid step_gate TEST VDD VSS
}]
puts "row K from $DX(K) to $XMAX(K), M $M"

# ---- the channels' tiers: loads and comparator stages, then the filter
set ytopA [tier $ytopK A $rowA {VB_DIFF VB_CASD VB_ON VB_OFF {filtered_rg filtered_bg}} {
    {load_1_rg load_1_bg}
    {load_2_rg load_2_bg}
    {on_stage_rg on_stage_bg}
    {off_stage_rg off_stage_bg}
    {on_load_rg on_load_bg}
    {off_load_rg off_load_bg}
    VSS VDD
} "" {} {} {}]

# ---- the filter's tier, channel rows only
set ytopG [tier $ytopA G $rowG {
    VB_FILT {amplifier_rg amplifier_bg} {filtered_rg filtered_bg} {filter_mirror_rg filter_mirror_bg}
    {} {ack_bar_rg ack_bar_bg} {ACK_RG ACK_BG}
} {
    {filter_mirror_rg filter_mirror_bg}
    {filter_tail_rg filter_tail_bg}
    {filtered_rg filtered_bg}
    {amplifier_rg amplifier_bg}
    VSS VDD
} "" {} {} {}]

# ---- row C, mirrored about the pixel's centre line
# The arrays reach down over row C's lower lanes by ARRAYDROP; lanes keep clear of their tabs.
# Any lower, and the ACK lanes pass under the gaps between plate rows, where the top
# plates' metal4 columns run: 0.037 fF or more from ACK to the summing node.
set ARRAYDROP 4.0
# ACK's lane lies farthest from the amplifier's and the filter's: charge that ACK couples into
# the amplifier's output while the reset switch is still closing stays on C_F (see the notes).
set Cbot {
    {summing_rg summing_bg}
    VSS
    {amplifier_rg amplifier_bg}
    {filtered_rg filtered_bg}
    VDD
    {load_1_rg load_1_bg}
    {load_2_rg load_2_bg}
    VB_CASD VB_DIFF VB_ON VB_OFF VB_FILT
    {follower_r follower_b} follower_g
    {on_stage_rg on_stage_bg}
    {off_stage_rg off_stage_bg}
    {off_bar_rg off_bar_bg}
    {ack_bar_rg ack_bar_bg}
    {ACK_RG ACK_BG}
}
set nCbot [nlanes C bottom $Cbot]
set yC [expr {$ytopG + $tgap + [lgap C] + ($nCbot - 1) * $pitch}]
row C $yC $rowC
row C $yC $rowC $M $bgmap
set Y0 [expr {$yC + 1.2 - $ARRAYDROP}]
puts "row C: X0 $X0, M $M, top $ROWTOP(C)"
lassign [chanarray $X0 $Y0 1] tapsrg xexrg ybus Yrows
lassign [chanarray [expr {$M - $X0}] $Y0 -1] tapsbg xexbg ybus Yrows
set EXCL(C,top) [concat [lrange $Yrows 1 5] [list $ybus]]
set EXCL(C,bottom) $EXCL(C,top)
lanes C top {
    {summing_rg summing_bg}
    VSS
    {REQ_ON_RG REQ_ON_BG}
    {REQ_OFF_RG REQ_OFF_BG}
    {ack_bar_rg ack_bar_bg}
    {off_bar_rg off_bar_bg}
    {on_stage_rg on_stage_bg}
    {off_stage_rg off_stage_bg}
    {on_tap_rg on_tap_bg}
    {off_tap_rg off_tap_bg}
    {load_1_rg load_1_bg}
    {load_2_rg load_2_bg}
    {amplifier_tap_rg amplifier_tap_bg}
    {amplifier_rg amplifier_bg}
    VDD
}
set ylastC [lanes C bottom $Cbot]
if {$ylastC + $pitch < $ytopG + $tgap - 0.001} { error "row C's lower lanes reach tier G: [expr {$ylastC + $pitch}] against $ytopG" }

# ---------------------------------------------------------------- wiring

foreach rowname {F K A G C} { stubs $rowname }
foreach rowname {F K G C} {
    foreach r $RISE($rowname) {
        lassign $r net x below
        riser $net $x [list [list $rowname top] [list $rowname bottom $below]]
    }
}

# array taps: plates to the input lanes, C_F to the amplifier, the ring to VSS
foreach {taps ch in_p} [list $tapsrg rg follower_r $tapsbg bg follower_b] {
    foreach t $taps {
        lassign $t p x ys
        switch -- $p {
            VSS { riser VSS $x {{C top}} $ys }
            P { riser $in_p $x {{C bottom}} $ys }
            N { riser follower_g $x {{C bottom}} $ys }
            F { riser amplifier_$ch $x {{C top} {C bottom}} $ys }
        }
    }
}
riser summing_rg $xexrg {{C top} {C bottom}} [list $ybus]
riser summing_bg $xexbg {{C top} {C bottom}} [list $ybus]

# C_M blocks over the front ends: top plates on PD, bottom plates on the receptor output
set ycm [expr {$ROWTOP(F) - 1.0 - 1.2 - 3.6}]
foreach c {r g b} {
    set C [string toupper $c]
    lassign [mimblock [expr {$FREE(cm_$c,top) + 3.43}] $ycm 4 2] xs ys xt yt
    riser PD_$C $xs {{F top}} [list $ys]
    riser receptor_$c $xt {{F top}} [list $yt]
}
# settle units of the N receptor: top plates on its output, bottom plates on VSS
lassign [mimblock [expr {$FREE(settle,top) + 3.43}] $ycm 1 2] xs ys xt yt
riser receptor_g $xs {{F top}} [list $ys]
riser VSS $xt {{F top}} [list $yt]

# metal3 bridges between the rows, each at its own x, 1 um apart
set BX {}
proc freex {x dir {mirror ""}} {
    global BX
    while 1 {
        set ok 1
        foreach b $BX {
            if {abs($x - $b) < 0.99} { set ok 0 }
            if {$mirror ne "" && abs($mirror - $x - $b) < 0.99} { set ok 0 }
        }
        if {$ok} break
        set x [expr {$x + $dir * 0.1}]
    }
    lappend BX $x
    if {$mirror ne ""} { lappend BX [expr {$mirror - $x}] }
    return $x
}
# The follower bridges pass the arrays: red's and blue's outside them, green's on the centre line.
foreach n {vss vdd} { lappend BX $FREE(bridge_$n) }
bridge VSS $FREE(bridge_vss) {F top} {C bottom}
bridge VDD $FREE(bridge_vdd) {F top} {C bottom}
set xfr [expr {$X0 - 5.0}]
lappend BX $xfr [expr {$M - $xfr}] [expr {$M / 2.0}]
bridge follower_r $xfr {F top} {C bottom}
bridge follower_b [expr {$M - $xfr}] {F top} {C bottom}
bridge follower_g [expr {$M / 2.0}] {F top} {C bottom}
# Channel rows: each net to its lane in row C (VSS to row F: row C's VSS lane lies too
# near the array's ring plate, capm.2b). Channel B/G's bridges mirror channel R/G's.
proc chbridges {ch list} {
    global DX M
    set x [expr {$DX($ch) + 0.8}]
    foreach k $list {
        lassign $k n side
        set x [freex $x 1 $M]
        set to [expr {$n eq "VSS" ? {F top} : {C bottom}}]
        if {$n eq "ACK"} {
            bridge ACK_RG $x [list $ch $side] $to
            bridge ACK_BG [expr {$M - $x}] [list $ch $side] $to
        } elseif {[string match V* $n]} {
            bridge $n $x [list $ch $side] $to
            bridge $n [expr {$M - $x}] [list $ch $side] $to
        } else {
            bridge ${n}_rg $x [list $ch $side] $to
            bridge ${n}_bg [expr {$M - $x}] [list $ch $side] $to
        }
        set x [expr {$x + 1.0}]
    }
}
chbridges A {{filtered bottom} {load_1 top} {load_2 top} {on_stage top} {off_stage top}
             {VSS top} {VDD top} {VB_DIFF bottom} {VB_CASD bottom} {VB_ON bottom} {VB_OFF bottom}}
chbridges G {{amplifier bottom} {filtered bottom} {VB_FILT bottom} {VSS top} {VDD top}
             {ack_bar bottom} {ACK bottom}}
# injector row to row F: {NET ROW SIDE ROW SIDE}, from the left end of the injector's row
proc injbridges {from list} {
    global DX
    set x [expr {$DX($from) + 0.8}]
    foreach k $list {
        lassign $k n ra sa rb sb
        set x [freex $x 1]
        bridge $n $x [list $ra $sa] [list $rb $sb]
        set x [expr {$x + 1.0}]
    }
}
injbridges K {{red_mid F top K top} {green_mid F top K top} {blue_mid F top K top}
              {test_bar F top K top} {TEST F top K top} {VSS F top K top} {VDD F top K top}}

# supplies and biases edge to edge; ports at the edges
set XL -0.25
set XR [expr {$M + 0.25}]
foreach k {{F top VSS} {F top VDD} {C top VSS} {C top VDD} {C bottom VSS} {C bottom VDD}
           {F bottom VB_SFP} {F bottom VB_SFN} {F bottom VB_PRP} {F bottom VB_CASP}
           {F bottom VB_PRN} {F bottom VB_CASN} {C bottom VB_CASD} {C bottom VB_DIFF}
           {C bottom VB_ON} {C bottom VB_OFF} {C bottom VB_FILT}} {
    lassign $k r s n
    touch $r $s $n $XL
    touch $r $s $n $XR
}
foreach k {{C bottom ACK_RG} {C top REQ_ON_RG} {C top REQ_OFF_RG}} { lassign $k r s n; touch $r $s $n $XL }
foreach k {{C bottom ACK_BG} {C top REQ_ON_BG} {C top REQ_OFF_BG} {K bottom TEST} {K bottom SEL_R}
           {K bottom SEL_B} {K bottom IBASE} {K bottom ISTEP}} { lassign $k r s n; touch $r $s $n $XR }

draw_lanes
if {[info exists env(CABER_LANES)]} {
    foreach k [lsort [array names LANE]] { puts [format "lane %-28s %8.3f  span %s" $k $LANE($k) [expr {[info exists SPAN($k)] ? $SPAN($k) : "-"}]] }
    puts "array rows $Yrows bus $ybus"
}

# photodiode ports: each PD riser runs on to the pixel's lower edge
set yedge [expr {$ybotF + $pitch - 0.8}]
foreach r $RISE(F) {
    lassign $r net x
    if {[string match PD_* $net]} {
        rect m1 [expr {$x - $stubw / 2}] $yedge [expr {$x + $stubw / 2}] [laney F bottom $net]
        box values [u [expr {$x - 0.13}]] [u $yedge] [u [expr {$x + 0.13}]] [u [expr {$yedge + 0.3}]]
        if {$PASS == 2} { label $net c m1 }
    }
}

proc portlabel {rowname side net x} {
    set y [laney $rowname $side $net]
    box values [u [expr {$x - 0.25}]] [u [expr {$y - 0.15}]] [u [expr {$x + 0.25}]] [u [expr {$y + 0.15}]]
    if {$::PASS == 2} { label $net c m2 }
}
foreach n {VDD VSS} { portlabel C top $n $XL }
foreach n {VB_SFP VB_SFN VB_PRP VB_CASP VB_PRN VB_CASN} { portlabel F bottom $n $XL }
foreach n {VB_CASD VB_DIFF VB_ON VB_OFF VB_FILT ACK_RG} { portlabel C bottom $n $XL }
foreach n {REQ_ON_RG REQ_OFF_RG} { portlabel C top $n $XL }
foreach n {ACK_BG} { portlabel C bottom $n $XR }
foreach n {REQ_ON_BG REQ_OFF_BG} { portlabel C top $n $XR }
foreach n {TEST SEL_R SEL_B ISTEP IBASE} { portlabel K bottom $n $XR }

}

# Pass 1 measures the lanes' spans; pass 2 packs the lanes that PACK names and draws.
# Tier G's gate lanes keep their order: ACK beside the filter's output put 6 fF between them.
foreach k {K,top K,bottom A,top A,bottom G,top} { set PACK($k) 0 }
set PASS 1
eval $BODY
array set PSPAN [array get SPAN]
foreach a {TERM RISE FREE MARK ROWTOP ROWBOT XMAX LANE SPAN EXCL DX} { array unset $a }
set PASS 2
eval $BODY

# ---------------------------------------------------------------- size and write

select top cell
set bb [box values]
puts [format "caber_pixel: %.2f x %.2f um" [expr {([lindex $bb 2] - [lindex $bb 0]) * 0.005}] [expr {([lindex $bb 3] - [lindex $bb 1]) * 0.005}]]
gds write [file join $out caber_pixel.gds]
quit -noprompt
