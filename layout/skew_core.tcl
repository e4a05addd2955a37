# ----------------------------------------------------------------------------
# skew_core.tcl    common-centroid layout of the skew core
# ----------------------------------------------------------------------------

drc off
units microns
snap internal
load skew_core -force

# ----------------------------------------------------------------------------
# Drawing rules
# ----------------------------------------------------------------------------

set unit_gap     0.5
set res_gap      0.6
set ring_margin  0.6
set ring_width   0.5
set track_pitch  0.6
set track_width  0.3
set part_gap     0.7
set trunk_pitch  0.9
set trunk_width  0.4
set axis_clear   0.9

# ----------------------------------------------------------------------------
# Primitives
# ----------------------------------------------------------------------------

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    paint $layer
}

# Pads no wider than a stub in metal1 and no taller than a track in metal2,
# so that neighbouring pads of one net leave no notch.
proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.19}] [expr {$x + 0.13}] [expr {$y + 0.19}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.15}] [expr {$x + 0.16}] [expr {$y + 0.15}]
    rect via1   [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via2   [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# ----------------------------------------------------------------------------
# Units
# ----------------------------------------------------------------------------

# A unit is one generated device: {n|p w l nf drain gate source} for a MOS
# of nf fingers of width w (sources outside, drains shared), {r w l top bottom}
# for a resistor. Dummies have every terminal on vssa.

# Units at L = 0.15 um keep to one finger, because the generator then puts
# every other gate contact above the device, where the strips leave.

proc nmos {w l nf d g s} { return [list n $w $l $nf $d $g $s] }
proc pmos {w l nf d g s} { return [list p $w $l $nf $d $g $s] }
proc res  {w l top bottom} { return [list r $w $l $top $bottom] }

proc unit_width {unit} {
    lassign $unit kind w l nf
    switch $kind {
        n { return [expr {0.29 + $nf * ($l + 0.29)}] }
        p { return [expr {0.65 + $nf * ($l + 0.29)}] }
        r { return $w }
    }
}

proc unit_height {unit} {
    lassign $unit kind w l
    switch $kind {
        n { return [expr {$w + 0.57}] }
        p { return [expr {$w + 0.81}] }
        r { return [expr {$l + 4.16}] }
    }
}

proc unit_gap {left right} {
    if {[lindex $left 0] eq "r" && [lindex $right 0] eq "r"} { return $::res_gap }
    return $::unit_gap
}

# Terminals of a unit placed with its lower left corner at (x, y), as
# {x y direction net}. Diffusion strips and resistor tops leave upwards,
# gates and resistor bottoms downwards.
proc unit_terminals {unit x y} {
    lassign $unit kind w l nf
    set terminals {}
    switch $kind {
        n - p {
            lassign [lrange $unit 4 6] d g s
            if {$kind eq "n"} {
                set left [expr {$x + 0.145}]
                set strip_top [expr {$y + 0.44 + $w}]
                set pad [expr {$y + 0.165}]
            } else {
                set left [expr {$x + 0.325}]
                set strip_top [expr {$y + 0.5 + $w}]
                set pad [expr {$y + 0.23}]
            }
            set pitch [expr {$l + 0.29}]
            for {set i 0} {$i <= $nf} {incr i} {
                set net [expr {$i % 2 ? $d : $s}]
                lappend terminals [list [expr {$left + $i * $pitch}] [expr {$strip_top - 0.2}] up $net]
            }
            for {set i 0} {$i < $nf} {incr i} {
                lappend terminals [list [expr {$left + ($i + 0.5) * $pitch}] $pad down $g]
            }
        }
        r {
            lassign [lrange $unit 3 4] top bottom
            set height [unit_height $unit]
            set center [expr {$x + $w / 2.0}]
            lappend terminals [list $center [expr {$y + $height - 1.08}] up $top]
            lappend terminals [list $center [expr {$y + 1.08}] down $bottom]
        }
    }
    return $terminals
}

set unit_count 0

proc draw_unit {unit x y} {
    lassign $unit kind w l nf
    set name u[incr ::unit_count]
    box values [format %.3f $x] [format %.3f $y] [format %.3f $x] [format %.3f $y]
    switch $kind {
        n - p {
            set device [expr {$kind eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]
            set params [sky130::${device}_defaults]
            dict set params w $w
            dict set params l $l
            dict set params nf $nf
            dict set params guard 0
            dict set params topc 0
            magic::gencell sky130::$device $name {*}$params
        }
        r {
            set device [expr {$w > 2 ? "sky130_fd_pr__res_high_po_2p85" : "sky130_fd_pr__res_high_po_1p41"}]
            set params [sky130::${device}_defaults]
            dict set params l $l
            dict set params guard 0
            magic::gencell sky130::$device $name {*}$params
        }
    }
}

# ----------------------------------------------------------------------------
# Rows and rings
# ----------------------------------------------------------------------------

proc row_width {units} {
    set width 0
    set last {}
    foreach unit $units {
        if {$last ne {}} { set width [expr {$width + [unit_gap $last $unit]}] }
        set width [expr {$width + [unit_width $unit]}]
        set last $unit
    }
    return $width
}

proc row_height {units} {
    set height 0
    foreach unit $units { set height [expr {max($height, [unit_height $unit])}] }
    return $height
}

# units centred on x = 0, bottom at y; returns the terminals
proc draw_row {units y} {
    set x [expr {-[row_width $units] / 2.0}]
    set terminals {}
    set last {}
    foreach unit $units {
        if {$last ne {}} { set x [expr {$x + [unit_gap $last $unit]}] }
        draw_unit $unit $x $y
        lappend terminals {*}[unit_terminals $unit $x $y]
        set x [expr {$x + [unit_width $unit]}]
        set last $unit
    }
    return $terminals
}

# Tap ring on local interconnect only, so the metal1 stubs cross it freely.
# Returns the point where it is tied to its supply.
proc draw_ring {x1 y1 x2 y2 kind} {
    set width $::ring_width
    if {$kind eq "n"} {
        set tap psubdiff
        set contact psubdiffcont
    } else {
        set tap nsubdiff
        set contact nsubdiffcont
        rect nwell [expr {$x1 - 0.2}] [expr {$y1 - 0.2}] [expr {$x2 + 0.2}] [expr {$y2 + 0.2}]
    }
    set sides [list \
        [list $x1 $y1 $x2 [expr {$y1 + $width}]] \
        [list $x1 [expr {$y2 - $width}] $x2 $y2] \
        [list $x1 $y1 [expr {$x1 + $width}] $y2] \
        [list [expr {$x2 - $width}] $y1 $x2 $y2]]
    set inset [expr {($width - 0.17) / 2.0}]
    foreach side $sides {
        lassign $side a b c d
        rect $tap $a $b $c $d
        rect locali [expr {$a + $inset}] [expr {$b + $inset}] [expr {$c - $inset}] [expr {$d - $inset}]
    }
    foreach side [lrange $sides 0 1] {
        lassign $side a b c d
        rect $contact [expr {$a + $inset + 0.1}] [expr {$b + $inset}] [expr {$c - $inset - 0.1}] [expr {$d - $inset}]
    }
    foreach side [lrange $sides 2 3] {
        lassign $side a b c d
        rect $contact [expr {$a + $inset}] [expr {$b + $inset + 0.1}] [expr {$c - $inset}] [expr {$d - $inset - 0.1}]
    }

    # tie points on both sides, local interconnect up to metal2
    set y [expr {($y1 + $y2) / 2.0}]
    set points {}
    foreach x [list [expr {$x1 + $width / 2.0}] [expr {$x2 - $width / 2.0}]] {
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        via1 $x $y
        lappend points $x
    }
    return [list {*}$points $y]
}

# ----------------------------------------------------------------------------
# Cells of the core, as unit lists
# ----------------------------------------------------------------------------

set dummy_n [nmos 1 0.3 1 vssa vssa vssa]
set dummy_nshort [nmos 1 0.15 1 vssa vssa vssa]

# polarity cell: p prefix of inner nets, then its ports
proc polarity_rows {p inp inn flip outp outn ib} {
    set dummy $::dummy_n
    set tail  [nmos 4 0.3 1 ${p}tail $ib vssa]
    set sd    [nmos 8 0.15 1 ${p}sd ${p}flipb ${p}tail]
    set sx    [nmos 8 0.15 1 ${p}sx ${p}flipd ${p}tail]
    set q1    [nmos 6 0.3 2 $outn $inp ${p}sd]
    set q2    [nmos 6 0.3 2 $outp $inn ${p}sd]
    set q3    [nmos 6 0.3 2 $outp $inp ${p}sx]
    set q4    [nmos 6 0.3 2 $outn $inn ${p}sx]
    set rp    [res 1.41 9.16 vdda $outp]
    set rn    [res 1.41 9.16 vdda $outn]
    set rd    [res 1.41 9.16 vssa vssa]
    dict set rows pmos  [list [pmos 1 0.18 1 ${p}flipb $flip vdda] [pmos 1 0.18 1 ${p}flipd ${p}flipb vdda]]
    dict set rows bias  [list [nmos 4 0.3 1 $ib $ib vssa] [nmos 1 0.15 1 $ib pd vssa] \
                              [nmos 0.5 0.15 1 ${p}flipb $flip vssa] [nmos 0.5 0.15 1 ${p}flipd ${p}flipb vssa]]
    dict set rows tail  [list $dummy $tail $tail $tail $sd $sx $tail $sx $sd $tail $tail $tail $dummy]
    dict set rows quad  [list $dummy $q1 $q2 $q3 $q4 $q4 $q3 $q2 $q1 $dummy]
    dict set rows loads [list $rd $rp $rn $rn $rp $rd]
    return $rows
}

# conversion amplifier pairs and tails; the clock driver is the same with
# its a pair at rest on the common-mode node. The pairs are in that order,
# split by a dummy, so that every output strip borders each tail as often as
# the other output does and the four pairs share one centroid.
proc amplifier_rows {p ap an bp bn outp outn ib l} {
    set dummy [nmos 1 $l 1 vssa vssa vssa]
    set a1 [nmos 5 $l 1 $outn $ap ${p}ta]
    set a2 [nmos 5 $l 1 $outp $an ${p}ta]
    set b1 [nmos 5 $l 1 $outp $bp ${p}tb]
    set b2 [nmos 5 $l 1 $outn $bn ${p}tb]
    set ta [nmos 4 0.3 1 ${p}ta $ib vssa]
    set tb [nmos 4 0.3 1 ${p}tb $ib vssa]
    dict set rows bias  [list [nmos 4 0.3 1 $ib $ib vssa] [nmos 1 0.15 1 $ib pd vssa]]
    dict set rows pairs [list $dummy $a1 $b1 $b2 $a2 $dummy $a2 $b2 $b1 $a1 $dummy]
    dict set rows tails [list $ta $tb $tb $ta $ta $tb $tb $ta $ta $tb $tb $ta]
    return $rows
}

set pola [polarity_rows a_ ap an flip pap pan ib2]
set polb [polarity_rows b_ bp bn vssa pbp pbn ib3]

set tvc [amplifier_rows t_ pap pan pbp pbn dp dn ib4 0.3]
set rd  [res 1.41 15.77 vssa vssa]
set rp  [res 1.41 15.77 dp vdda]
set rn  [res 1.41 15.77 dn vdda]
dict set tvc loads [list $rd $rp $rn $rn $rp $rd]

proc clock_rows {p bp bn clkp clkn ib} {
    set rows [amplifier_rows $p ${p}top ${p}top $bp $bn $clkn $clkp $ib 0.15]
    set rd [res 1.41 3 vssa vssa]
    dict set rows loads [list $rd [res 1.41 3 $clkn ${p}top] [res 1.41 3 $clkp ${p}top] $rd \
                              [res 2.85 7.2 vdda ${p}top]]
    return $rows
}

set clk  [clock_rows c_ pbp pbn clkp clkn ib5]
set twin [clock_rows w_ pap pan tclkp tclkn ib6]

# decision latch
set lat_dummy $dummy_nshort
set in1  [nmos 3 0.15 1 l_mn dp l_tin]
set in2  [nmos 3 0.15 1 l_mp dn l_tin]
set rg1  [nmos 5 0.15 1 l_mn l_mp l_srg]
set rg2  [nmos 5 0.15 1 l_mp l_mn l_srg]
set ck1  [nmos 3 0.15 1 l_srg clkp l_trg]
set ck2  [nmos 3 0.15 1 vdda clkn l_trg]
set sck1 [nmos 2 0.15 1 l_sst clkp l_tsl]
set sck2 [nmos 5 0.15 1 l_ssh clkn l_tsl]
set sin1 [nmos 2 0.15 1 qn l_mp l_sst]
set sin2 [nmos 2 0.15 1 qp l_mn l_sst]
set srg1 [nmos 2 0.15 1 qn qp l_ssh]
set srg2 [nmos 2 0.15 1 qp qn l_ssh]
set nu1  [nmos 2 0.15 1 qp l_mp qp]
set nu2  [nmos 2 0.15 1 qn l_mn qn]
set ckl  [nmos 3 0.15 1 vssa clkp vssa]
set tin  [nmos 4 0.3 1 l_tin ib7 vssa]
set trg  [nmos 4 0.3 1 l_trg ib7 vssa]
set tsl  [nmos 4 0.3 1 l_tsl ib7 vssa]

# twin of the latch clock load
set twlm1 [nmos 3 0.15 1 vssa tclkn vssa]
set twlm2 [nmos 3 0.15 1 vssa tclkp vssa]
set twls1 [nmos 5 0.15 1 vssa tclkp vssa]
set twls2 [nmos 5 0.15 1 vssa tclkn vssa]

set rdm [res 1.41 7.5 vssa vssa]
set rds [res 1.41 14 vssa vssa]

set twin_load  [list $twlm1 $twlm2 $twlm2 $twlm1 $twls1 $twls2 $twls2 $twls1 $twlm1 $twlm2 $twlm2 $twlm1]
set clock_load [list $ck1 $ck2 $ck2 $ck1 $ckl $ckl $ck1 $ck2 $ck2 $ck1]
set half_rg    [list $rg1 $rg2 $rg2 $rg1]
set latch_load [list [res 1.41 7.5 l_mp vdda] [res 1.41 7.5 l_mn vdda]]
set slave_load [list [res 1.41 14 qp vdda] [res 1.41 14 qn vdda]]

# ----------------------------------------------------------------------------
# Floor plan, bottom to top, A path left and B path right
# ----------------------------------------------------------------------------

proc mirrored {left middle right} {
    return [concat $left $middle [lreverse $right]]
}

set rows {}
lappend rows [list p [mirrored [dict get $pola pmos] {} [dict get $polb pmos]]]
lappend rows [list n [concat [dict get $pola bias] [dict get $twin bias] [dict get $tvc bias] \
                              [list [nmos 4 0.3 1 ib7 ib7 vssa] [nmos 1 0.15 1 ib7 pd vssa]] \
                              [lreverse [dict get $clk bias]] [lreverse [dict get $polb bias]]]]
lappend rows [list n [mirrored [dict get $pola tail] {} [dict get $polb tail]]]
lappend rows [list n [mirrored [dict get $pola quad] {} [dict get $polb quad]]]
lappend rows [list n [mirrored [dict get $pola loads] {} [dict get $polb loads]]]
lappend rows [list n [mirrored [dict get $twin tails] [dict get $tvc tails] [dict get $clk tails]]]
lappend rows [list n [mirrored [dict get $twin pairs] [dict get $tvc pairs] [dict get $clk pairs]]]
lappend rows [list n [mirrored [dict get $twin loads] [dict get $tvc loads] [dict get $clk loads]]]
lappend rows [list n [concat $half_rg [list $lat_dummy $in1 $in2 $in2 $in1 $lat_dummy] $half_rg]]
lappend rows [list n [concat [list $lat_dummy] $twin_load [list $lat_dummy $lat_dummy] $clock_load [list $lat_dummy]]]
# Dummies between the groups of the slave row, so that the gate stubs of the
# master nodes never run beside those of the slave outputs or the clocks.
lappend rows [list n [list $lat_dummy $sck1 $sck2 $sck2 $sck1 $lat_dummy $sin1 $sin2 $sin2 $sin1 $lat_dummy \
                           $srg1 $srg2 $srg2 $srg1 $lat_dummy $nu1 $nu2 $nu2 $nu1 $lat_dummy]]
lappend rows [list n [concat [list $rdm] $latch_load [list $rdm $rds] $slave_load [list $rds]]]
lappend rows [list n [list $dummy_n $trg $trg $trg $trg $tin $tsl $tsl $tsl $tin $trg $trg $trg $trg $dummy_n]]

# ----------------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------------

# B path nets and their A twins, and the two halves of differential nets
proc twin {net} {
    foreach {a b} {ap bp an bn ib2 ib3 ib6 ib5 pap pbp pan pbn tclkp clkp tclkn clkn dp dn l_mp l_mn qp qn} {
        if {$net eq $b} { return $a }
    }
    if {[regexp {^b_(.*)} $net -> rest]} { return a_$rest }
    if {[regexp {^c_(.*)} $net -> rest]} { return w_$rest }
    return {}
}

# Each channel between two rows has two parts: the lower one takes the
# strips of the row below, the upper one the gates of the row above, so
# stubs from the two rows never share a column.
# A net of the B path shares the track of its A twin when the two stay on
# their own sides of the axis, so the two paths see the same neighbours.
proc part_tracks {terminals direction} {
    set extent {}
    foreach terminal $terminals {
        lassign $terminal x ty way net
        if {$way ne $direction} { continue }
        if {[dict exists $extent $net]} {
            lassign [dict get $extent $net] low high
            dict set extent $net [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
        } else {
            dict set extent $net [list $x $x]
        }
    }
    set slots {}
    set count 0
    lassign [part_order [part_nets $terminals $direction]] nets shields
    set fences {}
    foreach net $nets {
        if {[string match shield_* $net]} {
            lappend fences $count
            incr count
            continue
        }
        set mate [twin $net]
        if {$mate ne {} && [dict exists $slots $mate]
                && [lindex [dict get $extent $mate] 1] < -$::axis_clear
                && [lindex [dict get $extent $net] 0] > $::axis_clear} {
            dict set slots $net [dict get $slots $mate]
        } else {
            dict set slots $net $count
            incr count
        }
    }
    return [list $count $slots $fences]
}

# The polarity source nodes, the latch inputs, the master nodes and the slave
# outputs each get a band of their own in a channel part, in that order and
# fenced by vssa tracks, with the other nets above. The source nodes swing
# with the input, so a track beside one polarity output only would put a
# differential error on that output in one mode. A master node sees qp and qn
# alike and the balance of the neutralising devices holds, and dp and dn see
# the same neighbours.
set source_nets {a_tail a_sd a_sx b_tail b_sd b_sx}
set input_nets  {dp dn}
set master_nets {l_mp l_mn}
set slave_nets  {qp qn}

proc part_order {nets} {
    set groups [list $::source_nets $::input_nets $::master_nets $::slave_nets]
    set other [llength $groups]
    set bands [lrepeat [expr {$other + 1}] {}]
    foreach net $nets {
        if {$net eq "vssa"} { continue }
        set band $other
        foreach group $groups index [lsearch -all $groups *] {
            if {$net in $group} { set band $index }
        }
        lset bands $band [concat [lindex $bands $band] [list $net]]
    }
    if {[concat {*}[lrange $bands 0 end-1]] eq {}} {
        return [list $nets {}]
    }
    set order {}
    set shields {}
    set ground [expr {"vssa" in $nets}]
    foreach band $bands {
        if {$band eq {}} { continue }
        if {$order ne {}} {
            set fence [expr {$ground ? "vssa" : "shield_[llength $shields]"}]
            set ground 0
            lappend shields $fence
            lappend order $fence
        }
        lappend order {*}$band
    }
    if {$ground} { lappend order vssa }
    return [list $order $shields]
}

proc part_nets {terminals direction} {
    set keys {}
    foreach terminal $terminals {
        if {[lindex $terminal 2] ne $direction} { continue }
        set net [lindex $terminal 3]
        set mate [twin $net]
        lappend keys [expr {$mate eq {} ? [list $net 0 $net] : [list $mate 1 $net]}]
    }
    set nets {}
    foreach key [lsort -unique $keys] { lappend nets [lindex $key 2] }
    return $nets
}

set y 0
set tracks {}
set fence_tracks {}
set stubs {}
set ties {}
set left_edge 0
set right_edge 0
set part 0
foreach row $rows {
    lassign $row kind units

    # first pass for the nets, the second draws
    set probe [list]
    set x [expr {-[row_width $units] / 2.0}]
    set last {}
    foreach unit $units {
        if {$last ne {}} { set x [expr {$x + [unit_gap $last $unit]}] }
        lappend probe {*}[unit_terminals $unit $x 0]
        set x [expr {$x + [unit_width $unit]}]
        set last $unit
    }

    # upper part of the channel below: gate tracks
    lassign [part_tracks $probe down] index slots fences
    dict for {net slot} $slots {
        dict set tracks $part $net [expr {$y + $slot * $track_pitch}]
    }
    foreach slot $fences { lappend fence_tracks [expr {$y + $slot * $track_pitch}] }
    set down_part $part
    incr part
    set y [expr {$y + $index * $track_pitch + 0.4}]

    # ring and row
    set ring_y1 $y
    set row_y [expr {$y + $ring_width + $ring_margin}]
    set width [row_width $units]
    set terminals [draw_row $units $row_y]
    set row_top [expr {$row_y + [row_height $units]}]
    set ring_y2 [expr {$row_top + $ring_margin + $ring_width}]
    set ring_x1 [expr {-$width / 2.0 - $ring_margin - $ring_width}]
    set ring_x2 [expr {$width / 2.0 + $ring_margin + $ring_width}]
    lappend ties [concat [expr {$kind eq "p" ? "vdda" : "vssa"}] \
                         [draw_ring $ring_x1 $ring_y1 $ring_x2 $ring_y2 $kind]]
    set left_edge  [expr {min($left_edge, $ring_x1)}]
    set right_edge [expr {max($right_edge, $ring_x2)}]

    foreach terminal $terminals {
        lassign $terminal x ty direction net
        lappend stubs [list [expr {$direction eq "up" ? $part : $down_part}] $x $ty $net]
    }

    # lower part of the channel above: strip tracks
    set y [expr {$ring_y2 + 0.5}]
    lassign [part_tracks $terminals up] index slots fences
    dict for {net slot} $slots {
        dict set tracks $part $net [expr {$y + $slot * $track_pitch}]
    }
    foreach slot $fences { lappend fence_tracks [expr {$y + $slot * $track_pitch}] }
    set y [expr {$y + max(0, $index - 1) * $track_pitch + $part_gap}]
    incr part
}

# ----------------------------------------------------------------------------
# Stubs and tracks
# ----------------------------------------------------------------------------

set ports {ap an bp bn flip qp qn ib2 ib3 ib4 ib5 ib6 ib7 pd vdda vssa}
set reach {}
foreach stub $stubs {
    lassign $stub part x ty net
    set track [dict get $tracks $part $net]
    rect metal1 [expr {$x - 0.115}] [expr {min($ty, $track)}] [expr {$x + 0.115}] [expr {max($ty, $track)}]
    via1 $x $track
    dict lappend reach "$part $net" $x
}

# trunks for nets that span several parts, and for every port
set spans {}
dict for {part nets} $tracks {
    dict for {net track} $nets { dict lappend spans $net $track }
}
foreach tie $ties {
    lassign $tie net left right ty
    dict lappend spans $net $ty
}

# Each trunk starts at the centre of its stubs and moves out a column at a
# time until it is clear. A net of the B path takes the mirror image of its
# A twin, and the two halves of a differential net sit either side of the axis.
proc column_free {x y1 y2 {net {}}} {
    foreach column $::columns {
        lassign $column other z1 z2 owner
        set clear [expr {[apart $net $owner] ? 2 * $::trunk_pitch : $::trunk_pitch}]
        if {abs($other - $x) < $clear - 1e-6 && $z1 < $y2 + 0.6 && $y1 < $z2 + 0.6} { return 0 }
    }
    return 1
}

# A slave output or latch bias trunk keeps a column clear of every master or
# latch input trunk beside it, for a guard column. The latch bias runs the
# height of the core and takes the latch tail kicks.
set latch_bias {ib7}

proc apart {net other} {
    set quiet [concat $::input_nets $::master_nets]
    set noisy [concat $::slave_nets $::latch_bias]
    expr {($net in $noisy && $other in $quiet) || ($net in $quiet && $other in $noisy)}
}

# Guard columns of vssa on both sides of every master and latch input trunk,
# in pieces wherever the column is free, each tied to the vssa tracks it crosses.
proc net_range {net} {
    set ys [dict get $::spans $net]
    return [list [expr {[tcl::mathfunc::min {*}$ys] - 0.2}] [expr {max([tcl::mathfunc::max {*}$ys], [tcl::mathfunc::min {*}$ys] + 1.0) + 0.2}]]
}

proc add_guards {} {
    dict for {net x} $::trunks {
        if {$net ni [concat $::input_nets $::master_nets]} { continue }
        lassign [net_range $net] y1 y2
        foreach side {-1 1} {
            set column [expr {$x + $side * $::trunk_pitch}]
            set run {}
            foreach tie [concat $::ground_tracks {{}}] {
                if {$tie ne {} && ($tie < $y1 - 0.5 || $tie > $y2 + 0.5)} { continue }
                if {$tie ne {} && $run ne {} && [column_free $column [lindex $run end] [expr {$tie + 0.2}]]} {
                    lappend run $tie
                    continue
                }
                if {[llength $run] > 1} {
                    set bottom [expr {[lindex $run 0] - 0.2}]
                    set top [expr {[lindex $run end] + 0.2}]
                    lappend ::columns [list $column $bottom $top vssa]
                    lappend ::shields [list $column $bottom $top $run]
                }
                set run {}
                if {$tie ne {} && [column_free $column [expr {$tie - 0.2}] [expr {$tie + 0.2}]]} { set run [list $tie] }
            }
        }
    }
}

# A source node trunk of a polarity cell runs over the quad row, so it
# starts in a gap between a unit gated by one input and a unit gated by the
# other, nearest its centre first and the outer one of a near tie. Over the
# middle of the row it would see two units of one input only.
set polarity_inputs {a_ {ap an} b_ {bp bn}}

proc gate_gaps {net start} {
    if {$net ni $::source_nets} { return {} }
    set inputs [dict get $::polarity_inputs [string range $net 0 1]]
    set gates {}
    foreach stub $::stubs {
        lassign $stub part x ty other
        if {$other in $inputs} { lappend gates [list $x $other] }
    }
    set gates [lsort -real -index 0 $gates]
    set gaps {}
    foreach left [lrange $gates 0 end-1] right [lrange $gates 1 end] {
        if {[lindex $left 1] eq [lindex $right 1]} { continue }
        set x [expr {([lindex $left 0] + [lindex $right 0]) / 2.0}]
        lappend gaps [list [expr {round(abs($x - $start) * 10)}] [expr {-abs($x)}] $x]
    }
    set order {}
    foreach gap [lsort -integer -index 0 [lsort -real -index 1 $gaps]] { lappend order [lindex $gap 2] }
    return $order
}

set centroid {}
dict for {key xs} $reach {
    lassign $key part net
    dict lappend centroid $net {*}$xs
}

set trunks {}
set columns {}
set shields {}
set ground_tracks $fence_tracks
dict for {part nets} $tracks {
    if {[dict exists $nets vssa]} { lappend ground_tracks [dict get $nets vssa] }
}
set ground_tracks [lsort -real $ground_tracks]
set supply_x [expr {min($left_edge, -$right_edge) - 1.0}]
dict for {net ys} $spans {
    if {([llength $ys] < 2 && $net ni $ports) || [dict exists $trunks $net]} { continue }
    set mate {}
    foreach other [dict keys $spans] {
        if {[twin $other] eq $net} { set mate $other }
    }
    if {[twin $net] ne {} && [dict exists $spans [twin $net]]} { continue }
    lassign [net_range $net] y1 y2
    if {$net in {vssa vdda}} {
        set x $supply_x
        set supply_x [expr {$supply_x - $trunk_pitch}]
        lappend columns [list $x $y1 $y2] [list [expr {-$x}] $y1 $y2]
        dict set trunks $net $x
        continue
    }
    # A polarity input trunk starts at the outer end of its track, away from
    # the source node trunks that cross the track.
    set xs [dict get $centroid $net]
    set start [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    if {$net in [concat {*}[dict values $polarity_inputs]]} { set start [tcl::mathfunc::min {*}$xs] }
    if {$mate ne {}} { set start [expr {min($start, -$trunk_pitch / 2.0)}] }
    set start [expr {round($start / 0.05) * 0.05}]
    set gaps [gate_gaps $net $start]
    for {set step 0} {1} {incr step} {
        if {$step < [llength $gaps]} {
            set x [lindex $gaps $step]
        } else {
            set next [expr {$step - [llength $gaps]}]
            set x [expr {$start + ($next % 2 ? -1 : 1) * (($next + 1) / 2) * $trunk_pitch}]
        }
        if {![column_free $x $y1 $y2 $net]} { continue }
        if {$mate eq {}} { break }
        if {$x > -$trunk_pitch / 2.0 + 1e-6} { continue }
        lassign [net_range $mate] z1 z2
        if {abs(2 * $x) < $trunk_pitch && $z1 < $y2 + 0.6 && $y1 < $z2 + 0.6} { continue }
        if {[column_free [expr {-$x}] $z1 $z2 $mate]} { break }
    }
    lappend columns [list $x $y1 $y2 $net]
    dict set trunks $net $x
    if {$mate ne {}} {
        lappend columns [list [expr {-$x}] $z1 $z2 $mate]
        dict set trunks $mate [expr {-$x}]
    }
}

add_guards

# track extents, with the trunk and, for supplies, both spines
set extents {}
dict for {key xs} $reach {
    lassign $key part net
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    if {[dict exists $trunks $net]} {
        set trunk [dict get $trunks $net]
        set x1 [expr {min($x1, $trunk)}]
        set x2 [expr {max($x2, $trunk)}]
        if {$net in {vssa vdda}} { set x2 [expr {-$trunk}] }
    }
    dict set extents $key [list $x1 $x2]
}

# The two halves of a differential net, and the two mode nodes of a
# polarity cell, get tracks of one length where they share a channel part,
# unless that would reach a track of the other path on the same level.
proc overlaps {part net x1 x2} {
    set level [dict get $::tracks $part $net]
    dict for {key extent} $::extents {
        lassign $key other_part other
        if {$other_part != $part || $other eq $net} { continue }
        if {[dict get $::tracks $part $other] != $level} { continue }
        lassign $extent z1 z2
        if {$z1 < $x2 + 1.0 && $x1 < $z2 + 1.0} { return 1 }
    }
    return 0
}

set balanced {pap pan pbp pbn dp dn l_mp l_mn qp qn clkp clkn tclkp tclkn a_sd a_sx b_sd b_sx}
foreach {first second} $balanced {
    dict for {key extent} $extents {
        lassign $key part net
        if {$net ne $first || ![dict exists $extents [list $part $second]]} { continue }
        lassign $extent a1 a2
        lassign [dict get $extents [list $part $second]] b1 b2
        set x1 [expr {min($a1, $b1)}]
        set x2 [expr {max($a2, $b2)}]
        if {[overlaps $part $first $x1 $x2] || [overlaps $part $second $x1 $x2]} { continue }
        dict set extents [list $part $first] [list $x1 $x2]
        dict set extents [list $part $second] [list $x1 $x2]
    }
}

set half [expr {$track_width / 2.0}]
dict for {key extent} $extents {
    lassign $key part net
    lassign $extent x1 x2
    set track [dict get $tracks $part $net]
    if {[dict exists $trunks $net]} {
        set trunk [dict get $trunks $net]
        via2 $trunk $track
        if {$net in {vssa vdda}} { via2 [expr {-$trunk}] $track }
    }
    rect metal2 [expr {$x1 - 0.16}] [expr {$track - $half}] [expr {$x2 + 0.16}] [expr {$track + $half}]
    if {$net ni $ports} {
        box values [format %.3f $x1] [format %.3f [expr {$track - 0.1}]] [format %.3f [expr {$x1 + 0.2}]] [format %.3f [expr {$track + 0.1}]]
        label $net c metal2
    }
}

foreach tie $ties {
    lassign $tie net left right ty
    set trunk [dict get $trunks $net]
    via2 $trunk $ty
    via2 [expr {-$trunk}] $ty
    rect metal2 $trunk [expr {$ty - 0.15}] $left [expr {$ty + 0.15}]
    rect metal2 $right [expr {$ty - 0.15}] [expr {-$trunk}] [expr {$ty + 0.15}]
}

# fence tracks and shield columns, tied to vssa at every crossing
set spine [dict get $trunks vssa]
foreach y $fence_tracks {
    via2 $spine $y
    via2 [expr {-$spine}] $y
    rect metal2 $spine [expr {$y - 0.15}] [expr {-$spine}] [expr {$y + 0.15}]
}

set half [expr {$trunk_width / 2.0}]
foreach shield $shields {
    lassign $shield x y1 y2 ties
    rect metal3 [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
    foreach y $ties { via2 $x $y }
}

dict for {net trunk} $trunks {
    lassign [net_range $net] y1 y2
    rect metal3 [expr {$trunk - $half}] $y1 [expr {$trunk + $half}] $y2
    if {$net in {vssa vdda}} {
        rect metal3 [expr {-$trunk - $half}] $y1 [expr {-$trunk + $half}] $y2
    }
}

# ----------------------------------------------------------------------------
# Port labels and output
# ----------------------------------------------------------------------------

foreach net $ports {
    set trunk [dict get $trunks $net]
    set ys [dict get $spans $net]
    set ly [tcl::mathfunc::min {*}$ys]
    box values [format %.3f [expr {$trunk - 0.1}]] [format %.3f $ly] [format %.3f [expr {$trunk + 0.1}]] [format %.3f [expr {$ly + 0.2}]]
    label $net c metal3
    port make
}

select top cell
file mkdir build/gds
gds write build/gds/skew_core.gds
quit -noprompt
