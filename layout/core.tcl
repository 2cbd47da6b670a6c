# ---------------------------------------------------------------------------
# core.tcl            drawn core: divider, taps, multiplexer, buffers
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Device sizes (W per finger times nf, L in um)
# ---------------------------------------------------------------------------

array set size {
    MTAIL   {n 4.0  0.15 2}
    MIN     {n 4.0  0.15 1}
    MNQ     {n 0.8  0.15 1}
    MPTAIL  {p 12.0  0.15 2}
    MIP     {p 12.0  0.15 1}
    MPQ     {p 2.0  0.15 1}
    MPPH    {p 8.0  0.15 3}
    MNPH    {n 5.2  0.15 2}
    TAPP    {p 2.0  0.15 1}
    TAPN    {n 1.0  0.15 1}
    PASSP   {p 4.0  0.15 2}
    PASSN   {n 4.0  0.15 1}
    OUTP1   {p 8.0  0.15 1}
    OUTN1   {n 4.0  0.15 1}
    OUTP2   {p 6.0  0.15 2}
    OUTN2   {n 6.0  0.15 1}
    FBP1    {p 1.0  0.15 1}
    FBN1    {n 0.5  0.15 1}
    FBP2    {p 3.0  0.15 1}
    FBN2    {n 1.5  0.15 1}
}

# ---------------------------------------------------------------------------
# Floorplan (um)
# ---------------------------------------------------------------------------

set gap       1.2
set row_start 3.5
set clock_a   {1.0 2.5}
set clock_b   {2.5 1.0}
set x_ring    1.0
set x_arm     2.2
set clock_arm 0.9
set clock_hub 1.8
set x_vdd     3.3
set x_vss     2.7

# Extra wire that evens out matched nets, set from the extracted table of
# tools/core_caps.py: the inverted phases, CK against CKB, the true wire of
# the column links and both wires of each gap link
set trim_phase 1.5
set trim_clock 1.4
array set trim_link {
    column_q  15.33
    across_q  22.12
    across_qb 22.45
    wrap_q    20.45
    wrap_qb   23.74
}

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out

# ---------------------------------------------------------------------------
# Drawing helpers
# ---------------------------------------------------------------------------

set mirror 0
set axis   0.0

proc on_grid {v} { return [expr {round($v * 200.0) / 200.0}] }
proc mx {x} {
    global mirror axis
    return [expr {$mirror ? 2.0 * $axis - $x : $x}]
}

proc shape {layer x1 y1 x2 y2} {
    set a [on_grid [mx $x1]]; set b [on_grid [mx $x2]]
    if {$a > $b} { set t $a; set a $b; set b $t }
    if {$y1 > $y2} { set t $y1; set y1 $y2; set y2 $t }
    box ${a}um [on_grid $y1]um ${b}um [on_grid $y2]um
    paint $layer
}

proc run {layer x1 y1 x2 y2 {w 0.3}} {
    if {$layer eq "metal2" && $w == 0.3} { set w 0.32 }
    set h [expr {$w / 2.0}]
    if {$x1 == $x2} {
        shape $layer [expr {$x1 - $h}] [expr {min($y1,$y2) - $h}] [expr {$x1 + $h}] [expr {max($y1,$y2) + $h}]
    } else {
        shape $layer [expr {min($x1,$x2) - $h}] [expr {$y1 - $h}] [expr {max($x1,$x2) + $h}] [expr {$y1 + $h}]
    }
}

proc square {layer x y s} {
    set h [expr {$s / 2.0}]
    shape $layer [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

proc tall {layer x y} { shape $layer [expr {$x - 0.19}] [expr {$y - 0.325}] [expr {$x + 0.19}] [expr {$y + 0.325}] }
proc patch {layer x y w h} {
    shape $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}
proc via1 {x y} { patch metal1 $x $y 0.26 0.32; patch metal2 $x $y 0.26 0.32; square m2contact $x $y 0.26 }
proc via2 {x y} { patch metal2 $x $y 0.41 0.32; tall metal3 $x $y; square m3contact $x $y 0.32 }
proc via2w {x y} { patch metal2 $x $y 0.41 0.32; patch metal3 $x $y 0.65 0.38; square m3contact $x $y 0.32 }
proc via3 {x y} { tall metal3 $x $y; tall metal4 $x $y; square via3 $x $y 0.32 }

# ---------------------------------------------------------------------------
# Devices from the kit generator
# ---------------------------------------------------------------------------

# Place a device by centre x and bottom y. The generator interleaves the gate
# contacts of short multi-finger devices, so poly bars join every finger at
# both ends and either pad row can take the gate.
proc fet {name key cx yb} {
    global size dev mirror
    lassign $size($key) type w l nf
    set pitch [expr {$nf == 1 ? $l + 0.29 : $l + 0.33}]
    set gpad  [expr {$type eq "n" ? 0.275 : 0.32}]
    set fw    [expr {$nf * $pitch + 1.14}]
    set fh    [expr {$w + 2 * $gpad + 1.02}]
    set x0    [on_grid [expr {[mx $cx] - $fw / 2.0}]]
    set cy    [expr {$yb + $fh / 2.0}]
    set model [expr {$type eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]

    # The generator names its cells by a hash that two sizes can share
    # (pfet 3/8 and 2/4 do), so each size gets a cell named after it.
    set def [string map {. p} "${type}fet_w${w}_l${l}_nf${nf}"]
    if {[lsearch -exact [cellname list allcells] $def] >= 0} {
        box 0 0 0 0
        getcell $def child 0 0 parent [on_grid [mx $cx]]um [on_grid $cy]um
        identify $name
    } else {
        set before [cellname list allcells]
        box ${x0}um [on_grid $yb]um ${x0}um [on_grid $yb]um
        magic::gencell sky130::$model $name w $w l $l nf $nf guard 1 full_metal 1 viagt 100 viagb 100
        foreach cell [cellname list allcells] {
            if {[lsearch -exact $before $cell] < 0} { cellname rename $cell $def }
        }
    }
    if {$mirror} { select cell $name; sideways; select clear }
    set cols {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend cols [expr {$cx + ($i - $nf / 2.0) * $pitch}]
    }
    if {$nf > 1} {
        set f0 [expr {$cx - ($nf - 1) / 2.0 * $pitch}]
        set f1 [expr {$cx + ($nf - 1) / 2.0 * $pitch}]
        foreach s {1 -1} {
            set ya [expr {$cy + $s * ($w / 2.0 + 0.11)}]
            set yb2 [expr {$cy + $s * ($w / 2.0 + $gpad + 0.165)}]
            shape poly [expr {$f0 - 0.165}] $ya [expr {$f1 + 0.165}] $yb2
        }
    }
    # metal1 over each pad row, wide enough for the minimum area
    foreach s {1 -1} first [expr {$nf == 1 ? {0 0} : {1 0}}] {
        set xs {}
        for {set j $first} {$j < $nf} {incr j 2} {
            lappend xs [expr {$cx + ($j - ($nf - 1) / 2.0) * $pitch}]
        }
        set a [expr {min([lindex $xs 0] - 0.145, ([lindex $xs 0] + [lindex $xs end]) / 2.0 - 0.2)}]
        set b [expr {max([lindex $xs end] + 0.145, ([lindex $xs 0] + [lindex $xs end]) / 2.0 + 0.2)}]
        set yp [expr {$cy + $s * ($w / 2.0 + $gpad)}]
        shape metal1 $a [expr {$yp - 0.115}] $b [expr {$yp + 0.115}]
    }
    set top [expr {2 * int(($nf - 1) / 4.0) + 1}]
    if {$nf == 1} { set top 0 }
    set bottom [expr {2 * int(($nf - 1) / 4.0 + 0.5)}]
    if {$bottom > $nf - 1} { set bottom [expr {$nf - 1}] }
    set dev($name) [dict create cx $cx cy $cy w $w fw $fw fh $fh yb $yb cols $cols \
        left [expr {$cx - $fw / 2.0}] right [expr {$cx + $fw / 2.0}] \
        top [list [expr {$cx + ($top - ($nf - 1) / 2.0) * $pitch}] [expr {$cy + $w / 2.0 + $gpad}]] \
        bottom [list [expr {$cx + ($bottom - ($nf - 1) / 2.0) * $pitch}] [expr {$cy - $w / 2.0 - $gpad}]]]
}

proc dv {name key} { global dev; return [dict get $dev($name) $key] }

# Strap the even (0) or odd (1) columns on metal2 at height y.
proc strap {name parity y {from {}} {to {}}} {
    set xs {}
    set i 0
    foreach x [dv $name cols] {
        if {$i % 2 == $parity} { via1 $x $y; lappend xs $x }
        incr i
    }
    set ends [concat $xs $from $to]
    shape metal2 [expr {[tcl::mathfunc::min {*}$ends] - 0.13}] [expr {$y - 0.16}] \
        [expr {[tcl::mathfunc::max {*}$ends] + 0.13}] [expr {$y + 0.16}]
    return $xs
}

# Strap heights near the bottom and the top of the channel.
proc low  {name} { return [expr {[dv $name cy] - [dv $name w] / 2.0 + 0.2}] }
proc high {name} { return [expr {[dv $name cy] + [dv $name w] / 2.0 - 0.2}] }

proc gate {name side} {
    lassign [dv $name $side] x y
    patch metal1 $x $y 0.32 0.26
    patch metal2 $x $y 0.32 0.32
    square m2contact $x $y 0.26
    return [list $x $y]
}

proc tie {name parity y rail} {
    set xs [strap $name $parity $y]
    set x [lindex $xs 0]
    run metal2 $x $y $x $rail 0.2
    via1 $x $rail
}

proc rail {y x1 x2} { run metal1 $x1 $y $x2 $y 0.48 }

# Gate, source and drain of a dummy all go to its rail.
proc dummy {name rail} {
    foreach parity {0 1} { tie $name $parity [low $name] $rail }
    lassign [dv $name bottom] x y
    shape metal1 [expr {$x - 0.115}] $rail [expr {$x + 0.115}] $y
}

# ---------------------------------------------------------------------------
# Quadrant: one latch with its two phase slices
# ---------------------------------------------------------------------------

proc row_height {keys} {
    global size
    set h 0
    foreach k $keys {
        lassign $size($k) type w l nf
        set g [expr {$type eq "n" ? 0.275 : 0.32}]
        set h [expr {max($h, $w + 2 * $g + 1.02)}]
    }
    return $h
}

proc span {key} {
    global size
    lassign $size($key) type w l nf
    return [expr {$nf * ($nf == 1 ? $l + 0.29 : $l + 0.33) + 1.14}]
}

# Walk from the axis outwards and return column centres. A column holds the
# devices of one list, stacked in rows, and is as wide as the widest.
proc centres {axis first columns} {
    global gap
    set x [expr {$axis - $first}]
    set out {}
    foreach keys $columns {
        set w [column $keys]
        lappend out [expr {$x - $w / 2.0}]
        set x [expr {$x - $w - $gap}]
    }
    return $out
}

proc column {keys} {
    set w 0
    foreach k $keys { set w [expr {max($w, [span $k])}] }
    return $w
}

# The hole holds the two pass-gate rows with room below them for the arm to X.
set hole [expr {ceil(2.0 * (0.5 + [row_height {PASSP}] + 1.4 + [row_height {PASSN}] + 2.85)) / 2.0}]

cd $out
load quadrant -force

set y_no 1.0
set y_po [expr {$y_no + [row_height {MNPH TAPN}] + 1.4}]
set y_pl [expr {$y_po + [row_height {MPPH TAPP}] + 3.0}]
set y_nl [expr {$y_pl + [row_height {MPTAIL MIP MPQ}] + 2.2}]
set top_pl [expr {$y_pl + [row_height {MPTAIL MIP MPQ}]}]
set top_nl [expr {$y_nl + [row_height {MTAIL MIN MNQ}]}]
set y_ch     [expr {$y_po + [row_height {MPPH TAPP}] + 1.5}]
set y_clock  [expr {$top_nl - 2.0}]
set y_out_q  [expr {$top_nl + 2.0}]
set y_out_qb [expr {$top_nl + 3.6}]
set y_out_s  [expr {($y_out_q + $y_out_qb) / 2.0}]
set y_guard  [expr {$top_nl + 0.8}]

# lanes above the rows for the incoming links, and the rings beyond them
set link_top_a   [expr {$y_out_qb + 1.9}]
set link_top_b   [expr {$link_top_a + 1.6}]
set link_top_s   [expr {($link_top_a + $link_top_b) / 2.0}]
set ring_top_vss [expr {$link_top_b + 1.5}]
set ring_top_vdd [expr {$ring_top_vss + 1.0}]

# Row-end dummies take the size of one finger of their neighbour.
foreach {dummy key} {DUMNO MNPH DUMPO MPPH DUMPL MPQ DUMNL MNQ} {
    set size($dummy) [lreplace $size($key) 3 3 1]
}

set slice_columns {{TAPP TAPN} {MPPH MNPH} {DUMPO DUMNO}}
set core_columns  {{MIP MIN} {MPQ MNQ} {DUMPL DUMNL}}
set tail [column {MPTAIL MTAIL}]
set half 0.9
foreach keys $slice_columns { set half [expr {$half + [column $keys] + $gap}] }
set half [expr {$half - $gap}]
set latch_half [expr {$tail / 2.0 + $gap}]
foreach keys $core_columns { set latch_half [expr {$latch_half + [column $keys] + $gap}] }
set half [expr {max($half, $latch_half - $gap)}]
set axis [expr {$row_start + $half}]
set row_end [expr {2 * $axis - $row_start}]

# lanes beside the rows for the column links, and the rings beyond them
set link_a   [expr {$row_end + 2.5}]
set link_b   [expr {$link_a + 1.6}]
set link_s   [expr {($link_a + $link_b) / 2.0}]
set ring_vss [expr {$link_b + 1.5}]
set ring_vdd [expr {$ring_vss + 1.0}]
set slice  [centres $axis 0.9 $slice_columns]
set core_p [centres $axis [expr {$tail / 2.0 + $gap}] $core_columns]
set trunk   [expr {[lindex $core_p 0] - [column {MIP MIN}] / 2.0 - $gap / 2.0}]
set p_trunk [expr {[lindex $slice 1] + [column {MPPH MNPH}] / 2.0 + $gap / 2.0}]

# pass gates in this quadrant's quarter of the hole
set y_pq    [expr {-0.5 - [row_height {PASSP}]}]
set y_nq    [expr {$y_pq - 1.4 - [row_height {PASSN}]}]
set p_axis  [expr {-$hole / 2.0}]
set pass    [lindex [centres $p_axis 0.9 {{PASSP PASSN}}] 0]
set p_jump  [expr {$pass - [column {PASSP PASSN}] / 2.0 - $gap / 2.0}]
set y_track {-0.6 -1.4}

# shared tail devices on the axis
fet mtail  MTAIL  $axis $y_nl
fet mptail MPTAIL $axis $y_pl
tie mtail 0 [low mtail] $y_nl
tie mptail 0 [low mptail] $y_pl
strap mtail 1 [high mtail]
strap mptail 1 [high mptail]

foreach side {0 1} {
    set mirror $side
    set s [expr {$side ? "b" : "a"}]

    # devices
    fet min$s   MIN   [lindex $core_p 0] $y_nl
    fet mnq$s   MNQ   [lindex $core_p 1] $y_nl
    fet mip$s   MIP   [lindex $core_p 0] $y_pl
    fet mpq$s   MPQ   [lindex $core_p 1] $y_pl
    fet tapp$s  TAPP  [lindex $slice 0] $y_po
    fet mpph$s  MPPH  [lindex $slice 1] $y_po
    fet tapn$s  TAPN  [lindex $slice 0] $y_no
    fet mnph$s  MNPH  [lindex $slice 1] $y_no
    fet dno$s   DUMNO [lindex $slice 2] $y_no
    fet dpo$s   DUMPO [lindex $slice 2] $y_po
    fet dpl$s   DUMPL [lindex $core_p 2] $y_pl
    fet dnl$s   DUMNL [lindex $core_p 2] $y_nl
    dummy dno$s $y_no
    dummy dpo$s $y_po
    dummy dpl$s $y_pl
    dummy dnl$s $y_nl

    # tail nodes
    strap min$s 1 [high min$s] {} $axis
    strap mip$s 1 [high mip$s] {} $axis

    # storage node, QB on side a and Q on side b
    set yq [low min$s]
    set xj [expr {$trunk - 0.5}]
    strap min$s 0 $yq $xj
    set xq [lindex [dv mnq$s cols] 1]
    via1 $xq [high mnq$s]
    run metal2 $xq [high mnq$s] $xj [high mnq$s]
    run metal2 $xj [high mnq$s] $xj $yq
    tie mnq$s 0 $yq $y_nl
    via2 $trunk $yq
    strap mip$s 0 [low mip$s] $trunk
    via2 $trunk [low mip$s]
    strap mpq$s 1 [high mpq$s] {} $trunk
    via2 $trunk [high mpq$s]
    tie mpq$s 0 [low mpq$s] $y_pl
    run metal3 $trunk $y_ch $trunk [expr {$side ? $y_out_q : $y_out_qb}]
    set storage($side) [list $trunk [expr {$y_ch + 1.2}]]

    # cross-coupled gates over the gap between the latch rows
    set y_g [expr {$top_pl + ($side ? 1.4 : 0.8)}]
    set other [expr {2 * $axis - $trunk}]
    lassign [gate mpq$s top] gx gy
    lassign [gate mnq$s top] hx hy
    if {!$side} {
        run metal2 $gx $gy $gx $y_g
    } else {
        run metal2 $gx $gy [expr {$gx + 0.6}] $gy
        via2 [expr {$gx + 0.6}] $gy
        run metal3 [expr {$gx + 0.6}] $gy [expr {$gx + 0.6}] $y_g
        via2 [expr {$gx + 0.6}] $y_g
    }
    run metal2 $hx $hy [expr {$hx + 0.6}] $hy
    via2 [expr {$hx + 0.6}] $hy
    run metal3 [expr {$hx + 0.6}] $hy [expr {$hx + 0.6}] $y_g
    via2 [expr {$hx + 0.6}] $y_g
    run metal2 [expr {min($gx, $hx + 0.6)}] $y_g $other $y_g
    via2 $other $y_g

    # data inputs from the link
    lassign [gate min$s top] dx dy
    lassign [gate mip$s top] ex ey
    run metal2 $dx $dy $dx [expr {$dy + 0.45}]
    via2 $dx [expr {$dy + 0.45}]
    run metal2 $ex $ey $ex [expr {$ey + 0.45}]
    run metal2 $ex [expr {$ey + 0.45}] $dx [expr {$ey + 0.45}]
    via2 $dx [expr {$ey + 0.45}]
    run metal3 $dx [expr {$ey + 0.45}] $dx [expr {$side ? $link_top_b : $link_top_a}]
    via3 $dx [expr {$side ? $link_top_b : $link_top_a}]

    # phase inverter gates from the storage node
    lassign [gate mpph$s top] ax ay
    run metal2 $ax $ay $ax $y_ch
    run metal2 $ax $y_ch $trunk $y_ch
    via2 $ax $y_ch
    via2 $trunk $y_ch
    # A narrow phase inverter brings its gate's via closer to the trunk's via
    # than metal3 spacing allows, so one plate covers both.
    shape metal3 [expr {min($ax, $trunk) - 0.19}] [expr {$y_ch - 0.325}] \
        [expr {max($ax, $trunk) + 0.19}] [expr {$y_ch + 0.325}]
    lassign [gate mnph$s top] bx by
    run metal2 $bx $by $bx [expr {$by + 0.5}]
    run metal2 $bx [expr {$by + 0.5}] $ax [expr {$by + 0.5}]
    via2 $ax [expr {$by + 0.5}]
    run metal3 $ax [expr {$by + 0.5}] $ax $y_ch

    # phase net: inverter drains and tap gates on the trunk, which runs down
    # to its track to the pass gate
    set ph_po [high mpph$s]
    set ph_no [high mnph$s]
    strap mpph$s 1 $ph_po {} $p_trunk
    strap mnph$s 1 $ph_no {} $p_trunk
    tie mpph$s 0 [low mpph$s] $y_po
    tie mnph$s 0 [low mnph$s] $y_no
    lassign [gate tapp$s top] tx ty
    lassign [gate tapn$s top] ux uy
    run metal2 $tx $ty $p_trunk $ty
    run metal2 $ux $uy $p_trunk $uy
    foreach y [list $ph_po $ph_no $ty $uy] { via2 $p_trunk $y }
    set trunk_top [expr {max($ph_po, $ty)}]
    run metal3 $p_trunk [lindex $y_track $side] $p_trunk $trunk_top
    set trunk_at($side) [list $p_trunk [expr {$y_po - 0.7}]]

    # tap output
    tie tapp$s 0 [expr {[low tapp$s] + 0.55}] $y_po
    tie tapn$s 0 [low tapn$s] $y_no
    set xt [lindex [dv tapp$s cols] 1]
    set xu [lindex [dv tapn$s cols] 1]
    set xo [expr {[dv tapp$s cx] + 0.6}]
    set yt [low tapp$s]
    set yu [high tapn$s]
    via1 $xt $yt
    via1 $xu $yu
    run metal2 $xt $yt $xo $yt
    run metal2 $xu $yu $xo $yu
    via2 $xo $yt
    via2 $xo $yu
    run metal3 $xo $yt $xo $yu
    set tap_at($side) [list $xo [expr {($yt + $yu) / 2.0}]]

}
set mirror 0

# ---------------------------------------------------------------------------
# Pass gates in the quadrant's quarter of the hole, mirrored about their own
# axis, with the mux node between them and a short arm to the centre
# ---------------------------------------------------------------------------

set core_axis $axis
set axis $p_axis
set y_pn [expr {$y_nq + 1.2}]
foreach side {0 1} {
    set mirror $side
    set s [expr {$side ? "b" : "a"}]
    fet passp$s PASSP $pass $y_pq
    fet passn$s PASSN $pass $y_nq
    set y_pp [high passp$s]
    strap passp$s 0 $y_pp $p_jump
    via2 $p_jump $y_pp
    set xa [lindex [dv passn$s cols] 0]
    via1 $xa $y_pn
    run metal2 $p_jump $y_pn $xa $y_pn
    via2 $p_jump $y_pn
    run metal3 $p_jump $y_pn $p_jump [lindex $y_track $side]
    set entry($side) [mx $p_jump]

    strap passp$s 1 [low passp$s] {} $axis
    set xb [lindex [dv passn$s cols] 1]
    set yy [dv passn$s cy]
    via1 $xb $yy
    run metal2 $xb $yy $axis $yy
    lassign [gate passp$s top] sx sy
    lassign [gate passn$s top] nx ny
    run metal2 $sx $sy $sx [expr {$sy + 0.4}]
    run metal2 $nx $ny $nx [expr {$ny + 0.4}]
    set select_b($side) [list [mx $sx] [expr {$sy + 0.2}]]
    set select($side) [list [mx $nx] [expr {$ny + 0.2}]]
}
set mirror 0
set axis $core_axis
set y_arm [expr {$x_arm - $hole}]
run metal2 $p_axis [low passpa] $p_axis $y_arm
run metal2 $p_axis $y_arm [expr {-$hole}] $y_arm

# rails of the pass gates up to the quadrant rails
rail $y_pq [expr {$p_jump - 0.3}] [expr {$x_vdd + 0.3}]
rail $y_nq [expr {$p_jump - 0.3}] [expr {$x_vdd + 0.3}]
via1 $x_vdd $y_pq
via1 $x_vss $y_nq
run metal2 $x_vdd $y_pq $x_vdd $y_po
run metal2 $x_vss $y_nq $x_vss $y_no
via1 $x_vdd $y_po
via1 $x_vss $y_no
shape nwell [expr {$p_jump - 0.6}] [expr {$y_pq - 0.4}] [expr {2 * $p_axis - $p_jump + 0.6}] -0.1

# Phase tracks from the trunks to the pass gates. The inverted phase has the
# shorter way, so its track runs on past its drop by the difference.
set xa [expr {$p_trunk}]
set xb [expr {2 * $axis - $p_trunk}]
set ya [lindex $y_track 0]
set yb [lindex $y_track 1]
set stub_phase [expr {($xa - $entry(0)) - ($xb - $entry(1)) + ($ya - $yb) + $trim_phase}]

# The tracks pass under the hub line at the first clock pin on metal2, clear
# of its metal3 crossing just above.
set x_under [lindex $clock_a 0]
foreach {x1 x2 y} [list $entry(0) $xa $ya [expr {$entry(1) - $stub_phase}] $xb $yb] {
    run metal3 $x1 $y [expr {$x_under - 1.0}] $y
    run metal2 [expr {$x_under - 1.0}] $y [expr {$x_under + 1.0}] $y
    run metal3 [expr {$x_under + 1.0}] $y $x2 $y
    via2w [expr {$x_under - 1.0}] $y
    via2w [expr {$x_under + 1.0}] $y
}

# storage trunks and data input columns
set q_trunk [expr {2 * $axis - $trunk}]
set xd  [lindex [dv mina top] 0]
set xdb [expr {2 * $axis - $xd}]

# clocks: tail nMOS to the first pin, tail pMOS to the second
# The first clock runs over the latch row, well below the output lanes. Above
# the row it would sit under the lanes of the gap links only, and load the
# latches of one clock more than the other.
lassign $clock_a ax ay
lassign $clock_b bx by
lassign [gate mtail top] cx cy
run metal2 $cx $cy [expr {$cx + 0.6}] $cy
via2 [expr {$cx + 0.6}] $cy
run metal3 [expr {$cx + 0.6}] $cy [expr {$cx + 0.6}] $y_clock
via3 [expr {$cx + 0.6}] $y_clock
run metal4 [expr {$cx + 0.6}] $y_clock $ax $y_clock
run metal4 $ax $y_clock $ax $ay
via3 $ax $ay
lassign [gate mptail top] px py
set y_tail [expr {$top_pl + 0.2}]
run metal2 $px $py $px $y_tail
via2 $px $y_tail
via3 [expr {$px + 0.38}] $y_tail
run metal4 [expr {$px + 0.38}] $y_tail $bx $y_tail
via3 $bx $y_tail
run metal3 $bx $y_tail $bx $by
via3 $bx $by

# Hub lines from both pins towards the core's axes, stopping short of the
# mirrored neighbour's lines. The line through the first pin drops to metal3
# where it crosses the other.
run metal4 $ax [expr {$clock_arm - $hole}] $ax [expr {$by - 0.9}]
via3 $ax [expr {$by - 0.9}]
run metal3 $ax [expr {$by - 0.9}] $ax [expr {$by + 0.9}]
via3 $ax [expr {$by + 0.9}]
run metal4 $ax [expr {$by + 0.9}] $ax $ay
run metal4 [expr {$clock_arm - $hole}] $by $bx $by

# rails out to the supply rings
foreach {y r} [list $y_no $ring_vss $y_nl $ring_vss $y_po $ring_vdd $y_pl $ring_vdd] {
    rail $y [expr {$x_vss - 0.3}] [expr {$r + 0.3}]
    via1 $r $y
}
shape nwell [expr {$row_start - 0.6}] [expr {$y_po - 0.4}] [expr {$row_end + 0.6}] [expr {$y_nl - 1.0}]

# ---------------------------------------------------------------------------
# Output and feedback buffers beside the hole
# ---------------------------------------------------------------------------

load outbuf -force
set y_top_p [expr {1.2 + [row_height {OUTP1 OUTP2 FBP1 FBP2}]}]
set y_n [expr {-1.2 - [row_height {OUTN1 OUTN2 FBN1 FBN2}]}]
set names {p2 p1 f1 f2}
set xs [centres 6.8 0 {{OUTP2 OUTN2} {OUTP1 OUTN1} {FBP1 FBN1} {FBP2 FBN2}}]
foreach n $names x $xs kp {OUTP2 OUTP1 FBP1 FBP2} kn {OUTN2 OUTN1 FBN1 FBN2} {
    lassign $size($kp) type w l nf
    fet o$n $kp $x [expr {$y_top_p - $w - 1.66}]
    fet o${n}n $kn $x $y_n
}
set left [expr {[dv of2 left] - 0.6}]
set x_buf [expr {$hole + $x_vdd + 2.4 - $left}]
rail $y_top_p $left [expr {$ring_vdd + $hole + 0.3 - $x_buf}]
rail $y_n $left [expr {$ring_vss + $hole + 0.3 - $x_buf}]
via1 [expr {$ring_vdd + $hole - $x_buf}] $y_top_p
via1 [expr {$ring_vss + $hole - $x_buf}] $y_n
shape nwell [expr {$left - 0.2}] 0.6 [expr {[dv op2 right] + 0.6}] [expr {$y_top_p + 0.6}]
# Drains face the stage they drive, so the feedback stages are strapped the
# other way round.
array set drain {p2 1 p1 1 f1 0 f2 0}
foreach n $names {
    tie o$n [expr {1 - $drain($n)}] [high o$n] $y_top_p
    tie o${n}n [expr {1 - $drain($n)}] [low o${n}n] $y_n
}

# first stages: gates on the mux node, drains to the second stages
foreach first {p1 f1} second {p2 f2} dir {1 -1} {
    lassign [gate o$first bottom] gx gy
    lassign [gate o${first}n top] hx hy
    run metal2 $gx $gy $gx $hy
    run metal2 $hx $hy $gx $hy
    set mid [expr {($dir > 0 ? [dv o$first right] : [dv o$first left]) + $dir * $gap / 2.0}]
    strap o$first $drain($first) [low o$first] $mid
    strap o${first}n $drain($first) [high o${first}n] $mid
    run metal2 $mid [low o$first] $mid [high o${first}n]
    lassign [gate o$second bottom] kx ky
    lassign [gate o${second}n top] jx jy
    run metal2 $mid 1.4 $kx 1.4
    run metal2 $kx 1.4 $kx $ky
    run metal2 $mid -0.9 $jx -0.9
    run metal2 $jx -0.9 $jx $jy
}
set fx [lindex [dv of1 bottom] 0]
set gx [lindex [dv op1 bottom] 0]
run metal2 $fx $x_ring $gx $x_ring
via2 $fx $x_ring
set x_feed [expr {$left - 0.8}]
run metal3 $x_feed $x_ring $fx $x_ring
via2 $x_feed $x_ring

# second stages to the pins
foreach second {p2 f2} dir {1 -1} {
    set edge [expr {($dir > 0 ? [dv o$second right] : [dv o$second left]) + $dir * $gap / 2.0}]
    set yo [low o$second]
    set yn [high o${second}n]
    strap o$second $drain($second) $yo $edge
    strap o${second}n $drain($second) $yn $edge
    run metal2 $edge $yo $edge $yn
    set pin($second) [list $edge 0.0]
}

# ---------------------------------------------------------------------------
# Core: four mirror images of the quadrant about the centre
# ---------------------------------------------------------------------------

load core -force

# Latch k sits in the corner with signs corner_x(k), corner_y(k). Mirror
# images keep every gate in one direction, at the cost of latches 1 and 3
# facing their neighbours with the same edge.
array set corner_x {0 1 1 1 2 -1 3 -1}
array set corner_y {0 1 1 -1 2 -1 3 1}
array set flip {0 {} 1 v 2 180 3 h}

proc qpoint {k x y} {
    global hole corner_x corner_y
    return [list [expr {$corner_x($k) * ($x + $hole)}] [expr {$corner_y($k) * ($y + $hole)}]]
}
proc qpath {k layer points {w 0.3}} {
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} { break }
        run $layer {*}[qpoint $k $x1 $y1] {*}[qpoint $k $x2 $y2] $w
    }
}
proc qvia3 {k x y} { via3 {*}[qpoint $k $x $y] }

# A pin label needs its own shape in the top cell.
proc label_at {name layer x y {w 0.32} {h 0.5}} {
    shape $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
    box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    label $name c $layer
}

foreach k {0 1 2 3} {
    lassign [qpoint $k 0 0] ox oy
    box 0 0 0 0
    getcell quadrant {*}$flip($k) child 0 0 parent ${ox}um ${oy}um
}
box 0 0 0 0
getcell outbuf child 0 0 parent ${x_buf}um 0

# ---------------------------------------------------------------------------
# Ring links
# ---------------------------------------------------------------------------

# Links 0-1 and 2-3 run down the outer column of their source and up that of
# their sink. Links 1-2 and 3-0 cross the gap between the mirrored latches
# near the outer edge. Every link is drawn in its source's frame as an inner
# and an outer wire with a VSS shield between them. The true and inverted
# outputs switch in opposite directions, so any coupling left between them
# loads a latch by twice its value, and the column links are twice as long as
# the gap links.
set h $hole
set far [expr {-2 * $h}]

proc shield_tie {k x1 y1 x2 y2} {
    qvia3 $k $x1 $y1
    qpath $k metal3 [list $x1 $y1 $x2 $y2]
    via2 {*}[qpoint $k $x2 $y2]
}

# A column link's true wire starts back along its inner lane by its trim,
# where it runs beside nothing but VSS.
foreach source {0 2} {
    set q  [expr {$far - $link_top_a}]
    set qb [expr {$far - $link_top_b}]
    set qs [expr {$far - $link_top_s}]
    set q_start [expr {$q_trunk - $trim_link(column_q)}]
    qvia3 $source $q_trunk $y_out_q
    qvia3 $source $trunk $y_out_qb
    qpath $source metal4 [list $q_start $y_out_q $link_a $y_out_q $link_a $q $xd $q]
    qpath $source metal4 [list $trunk $y_out_qb $link_b $y_out_qb $link_b $qb $xdb $qb]
    qpath $source metal4 [list [expr {min($q_start, $trunk)}] $y_out_s $link_s $y_out_s $link_s $qs $xdb $qs]
}

# VSS guards on metal4 keep the output lanes off the first clock below them
# and off the lanes of the incoming link above them. The gap links cross the
# clock and run beside the incoming lanes for other lengths than the column
# links. The lower guard's tie to the ring also takes the column link shield.
set y_guard_top [expr {($y_out_qb + $link_top_a) / 2.0}]
foreach k {0 1 2 3} {
    set x_tie [expr {$row_end + 0.5}]
    qpath $k metal4 [list -0.5 $y_guard $x_tie $y_guard]
    shield_tie $k $x_tie $y_guard $ring_vss $y_guard
    qvia3 $k $link_s $y_guard
    qpath $k metal4 [list [expr {-$h + 2.0}] $y_guard_top $x_tie $y_guard_top]
    shield_tie $k $x_tie $y_guard_top $ring_vss $y_guard_top
}

# The wrap swaps the pair at its source. The inverted output takes the inner
# lane from the trunk, and the true output climbs to the outer lane.
set x_jog_in   [expr {-$h - 1.0}]
set x_jog_out  [expr {-$h + 1.0}]
set plate_top  [expr {$y_out_q - 2.3}]
set plate_low  5.5
set plate_edge 1.5
set strip      4.0
set y_feed     [expr {$plate_top - 0.5}]

proc trim_strip {k x length} {
    global y_feed strip
    lassign [qpoint $k [expr {$x - $strip / 2.0}] $y_feed] x1 y1
    lassign [qpoint $k [expr {$x + $strip / 2.0}] [expr {$y_feed - $length}]] x2 y2
    shape metal3 $x1 $y1 $x2 $y2
}

foreach source {1 3} kind {across wrap} {
    set end_a [expr {$far - $xd}]
    set end_b [expr {$far - $xdb}]
    if {$kind eq "across"} {
        set inner [list q  $q_trunk $y_out_q]
        set outer [list qb $trunk   $y_out_qb]
    } else {
        qpath $source metal3 [list $q_trunk $y_out_q $q_trunk $y_out_qb]
        set inner [list qb $trunk   $y_out_q]
        set outer [list q  $q_trunk $y_out_qb]
    }
    lassign $inner in_net in_x in_y
    lassign $outer out_net out_x out_y
    qvia3 $source $in_x $in_y
    qvia3 $source $out_x $out_y
    qpath $source metal4 [list $in_x $y_out_q $x_jog_in $y_out_q $x_jog_in $link_top_a $end_a $link_top_a]
    qpath $source metal4 [list $out_x $y_out_qb $x_jog_out $y_out_qb $x_jog_out $link_top_b $end_b $link_top_b]
    qpath $source metal4 [list [expr {$trunk - 0.7}] $y_out_s -$h $y_out_s -$h $link_top_s $end_a $link_top_s]

    # The gap under the link holds a VSS plate on metal2, tied to the ring,
    # and each wire's trim is a metal3 strip over it. The plate's strap to
    # the ring also takes the shield.
    lassign [qpoint $source [expr {$far + $plate_edge}] $plate_low] x1 y1
    lassign [qpoint $source [expr {-$plate_edge}] $plate_top] x2 y2
    shape metal2 $x1 $y1 $x2 $y2
    qpath $source metal2 [list -$h $plate_top -$h $ring_top_vss] 1.0
    shield_tie $source -$h [expr {$link_top_s - 0.4}] -$h [expr {$link_top_s - 1.4}]

    # Magic couples wires up to 8 um apart, and the strips are closer than
    # that to the clock risers of both quadrants, so VSS guards on metal3
    # stand between them.
    foreach x [list [expr {-$plate_edge - 1.5}] [expr {$far + $plate_edge + 1.5}]] {
        qpath $source metal3 [list $x [expr {$plate_low + 0.5}] $x $y_feed]
        via2 {*}[qpoint $source $x [expr {$plate_low + 0.5}]]
        via2 {*}[qpoint $source $x $y_feed]
    }
    foreach net [list $in_net $out_net] x_jog [list $x_jog_in $x_jog_out] y [list $y_out_q $y_out_qb] \
            x_strip [list [expr {-1.5 * $h}] [expr {-0.5 * $h}]] {
        set length $trim_link(${kind}_$net)
        if {$length <= 0} { continue }
        qvia3 $source $x_jog $y
        qpath $source metal3 [list $x_jog $y $x_jog $y_feed $x_strip $y_feed]
        trim_strip $source $x_strip $length
    }
}

# ---------------------------------------------------------------------------
# Clock hub
# ---------------------------------------------------------------------------

# The hub lines end near the axes, CK above the x axis where CKB is below it.
# Both trees are pinwheels of four equal branches that meet in the centre,
# CK on metal4 throughout and CKB on metal3 inside the hub.
set ca  [expr {$hole + [lindex $clock_a 0]}]
set e   $clock_arm
set c   $clock_hub
proc spin {k x y} {
    switch $k {
        0 { return [list $x $y] }
        1 { return [list [expr {-$y}] $x] }
        2 { return [list [expr {-$x}] [expr {-$y}]] }
        3 { return [list $y [expr {-$x}]] }
    }
}
proc spin_run {k layer x1 y1 x2 y2 {w 0.3}} { run $layer {*}[spin $k $x1 $y1] {*}[spin $k $x2 $y2] $w }
foreach k {0 1 2 3} {
    spin_run $k metal4 $ca $e $c $e
    spin_run $k metal4 $c $e $c 0
    spin_run $k metal4 $c 0 0 0
    spin_run $k metal4 $ca [expr {-$e}] $c [expr {-$e}]
    via3 {*}[spin $k $c [expr {-$e}]]
    spin_run $k metal3 $c [expr {-$e}] $c 0
    spin_run $k metal3 $c 0 0 0
}
# CK trims run on past each hub line's end, wide because the output
# buffer's feed leaves little room
foreach k {0 1 2 3} {
    if {$trim_clock > 0} { spin_run $k metal4 $ca $e [expr {$ca + $trim_clock}] $e 0.6 }
}

# ---------------------------------------------------------------------------
# Multiplexer node and feed to the output buffer
# ---------------------------------------------------------------------------

set xp [expr {$hole + $p_axis}]
foreach x [list $xp [expr {-$xp}]] {
    run metal2 $x $x_arm $x [expr {-$x_arm}]
}
set xf [expr {$x_feed + $x_buf}]
run metal2 $xp 0 $xf 0
run metal2 $xf 0 $xf $x_ring

# supply rings
foreach r [list $ring_vss $ring_vdd] t [list $ring_top_vss $ring_top_vdd] {
    set e [expr {$r + $hole}]
    set f [expr {$t + $hole}]
    run metal2 [expr {-$e}] [expr {-$f}] $e [expr {-$f}] 0.6
    run metal2 [expr {-$e}] $f $e $f 0.6
    run metal2 [expr {-$e}] [expr {-$f}] [expr {-$e}] $f 0.6
    run metal2 $e [expr {-$f}] $e $f 0.6
}

# ---------------------------------------------------------------------------
# Labels
# ---------------------------------------------------------------------------

label_at CK  metal4 $ca 5.0 0.3 0.8
label_at CKB metal4 $clock_arm 5.0 0.3 0.8
label_at X   metal2 0 $x_arm 0.5 0.3
label_at VSS metal2 [expr {$ring_vss + $hole}] 0 0.6 0.6
label_at VDD metal2 [expr {$ring_vdd + $hole}] 0 0.6 0.6
label_at OUT  metal2 [expr {[lindex $pin(p2) 0] + $x_buf}] 0
label_at OUTT metal2 [expr {[lindex $pin(f2) 0] + $x_buf}] 0
foreach k {0 1 2 3} {
    foreach side {0 1} {
        set j [expr {$k + 4 * $side}]
        set t [expr {($j + 4) % 8}]
        set mirror $side
        foreach what {trunk_at tap_at storage} {
            lassign [set ${what}($side)] x y
            set at($what) [list [mx $x] $y]
        }
        set at(select) $select($side)
        set at(select_b) $select_b($side)
        set mirror 0
        lassign $at(storage) x y
        label_at D$k[expr {$side ? "" : "B"}] metal3 {*}[qpoint $k $x $y] 0.3 0.8
        lassign $at(trunk_at) x y
        label_at P$j metal3 {*}[qpoint $k $x $y] 0.3 0.8
        lassign $at(tap_at) x y
        label_at Q$t metal3 {*}[qpoint $k $x $y] 0.3 0.8
        lassign $at(select) x y
        label_at S$j metal2 {*}[qpoint $k $x $y] 0.32 0.4
        lassign $at(select_b) x y
        label_at S${j}B metal2 {*}[qpoint $k $x $y] 0.32 0.4
    }
}
set mirror 0

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

select top cell
writeall force
gds write core.gds
drc catchup
set count [drc list count total]
puts "magic drc: $count"
quit -noprompt
