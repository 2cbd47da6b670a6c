# ---------------------------------------------------------------------------
# core.tcl            drawn core: divider, taps, multiplexer, buffers
# ---------------------------------------------------------------------------

# ---------------------------------------------------------------------------
# Device sizes (W per finger times nf, L in um)
# ---------------------------------------------------------------------------

array set size {
    MTAIL   {n 3.0   0.15 4}
    MIN     {n 4.0   0.15 2}
    MNQ     {n 1.2   0.15 1}
    MPTAIL  {p 4.5   0.15 4}
    MIP     {p 6.0   0.15 2}
    MPQ     {p 3.0   0.15 1}
    MPPH    {p 6.0   0.15 4}
    MNPH    {n 5.2   0.15 2}
    TAPP    {p 2.0   0.15 1}
    TAPN    {n 1.0   0.15 1}
    PASSP   {p 4.0   0.15 2}
    PASSN   {n 4.0   0.15 1}
    OUTP1   {p 4.0   0.15 2}
    OUTN1   {n 4.0   0.15 1}
    OUTP2   {p 6.0   0.15 2}
    OUTN2   {n 3.0   0.15 2}
    FBP1    {p 1.0   0.15 1}
    FBN1    {n 0.5   0.15 1}
    FBP2    {p 3.0   0.15 1}
    FBN2    {n 1.5   0.15 1}
}

# ---------------------------------------------------------------------------
# Floorplan (um)
# ---------------------------------------------------------------------------

# rows and columns
set channel    1.5
set edge       0.3
set gap        0.8
set trunk_gap  1.2
set pass_gap   1.6
set well_gap   1.0
set pass_lift  0.6
set gap_np     1.4
set gap_pl     1.6
set gap_ln     2.2

# pins, clock hub and ring links
set riser      0.8
set pin_margin 0.0
set hub        2.4
set hub_join   9.0
set lane_off   1.3
set lane_pitch 2.4
set cross      0.9
set qb_step    0.7
set q_step     1.15
set dip_reach  1.6
set dip_clear  0.37
set swap_off   0.3
set land_lift  1.0
set wrap_dip   1.5

# output and feedback buffers
set buf_gap    0.7
set mid_gap    1.4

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
proc via3 {x y {dir v}} {
    if {$dir eq "v"} { patch metal3 $x $y 0.38 0.66 } else { patch metal3 $x $y 0.66 0.38 }
    square metal4 $x $y 0.5
    square via3 $x $y 0.32
}

# ---------------------------------------------------------------------------
# Devices from the kit generator
# ---------------------------------------------------------------------------

proc pitch {nf l} { return [expr {$nf == 1 ? $l + 0.29 : $l + 0.33}] }

# Offset of a gate pad from the device centre. The generator interleaves the
# gate contacts of multi-finger devices between the two pad rows.
proc pad_dx {key side} {
    global size
    lassign $size($key) type w l nf
    if {$side eq "top"} {
        set j [expr {$nf == 1 ? 0 : 2 * int(($nf - 1) / 4.0) + 1}]
    } else {
        set j [expr {min(2 * int(($nf - 1) / 4.0 + 0.5), $nf - 1)}]
    }
    return [expr {($j - ($nf - 1) / 2.0) * [pitch $nf $l]}]
}

# Pad row that takes the gate of each multi-finger device
array set pad_side {
    MTAIL  bottom   MPTAIL bottom   MIN    bottom   MIP    bottom
    MPPH   bottom   MNPH   top      PASSP  top
    OUTP1  bottom   OUTN1  top      OUTP2  bottom   OUTN2  top
}

# Place a device by centre x and bottom y. A poly bar joins every finger at
# the end whose pad row takes the gate. The bar at the other end would only
# add gate capacitance, so it is left out.
proc fet {name key cx yb} {
    global size dev mirror reach pad_side
    lassign $size($key) type w l nf
    lassign [expr {[info exists reach($key)] ? $reach($key) : {100 100}}] src drn
    set p     [pitch $nf $l]
    set gpad  [expr {$type eq "n" ? 0.275 : 0.32}]
    set fw    [expr {$nf * $p + 1.14}]
    set fh    [expr {$w + 2 * $gpad + 1.02}]
    set x0    [on_grid [expr {[mx $cx] - $fw / 2.0}]]
    set cy    [expr {$yb + $fh / 2.0}]
    set model [expr {$type eq "n" ? "sky130_fd_pr__nfet_01v8" : "sky130_fd_pr__pfet_01v8"}]

    # The generator names its cells by a hash that two sizes can share
    # (pfet 3/8 and 2/4 do), so each size gets a cell named after it.
    set def [string map {. p + t - b} "${type}fet_w${w}_l${l}_nf${nf}_s${src}_d${drn}"]
    if {[lsearch -exact [cellname list allcells] $def] >= 0} {
        box 0 0 0 0
        getcell $def child 0 0 parent [on_grid [mx $cx]]um [on_grid $cy]um
        identify $name
    } else {
        set before [cellname list allcells]
        box ${x0}um [on_grid $yb]um ${x0}um [on_grid $yb]um
        magic::gencell sky130::$model $name w $w l $l nf $nf guard 1 full_metal 1 viagt 0 viagb 100 \
            viasrc $src viadrn $drn
        foreach cell [cellname list allcells] {
            if {[lsearch -exact $before $cell] < 0} { cellname rename $cell $def }
        }
    }
    if {$mirror} { select cell $name; sideways; select clear }
    set cols {}
    for {set i 0} {$i <= $nf} {incr i} {
        lappend cols [expr {$cx + ($i - $nf / 2.0) * $p}]
    }
    if {$nf > 1} {
        set f0 [expr {$cx - ($nf - 1) / 2.0 * $p}]
        set f1 [expr {$cx + ($nf - 1) / 2.0 * $p}]
        set ends [expr {[info exists pad_side($key)] ? ($pad_side($key) eq "top" ? 1 : -1) : {1 -1}}]
        foreach s $ends {
            set ya [expr {$cy + $s * ($w / 2.0 + 0.11)}]
            set yb2 [expr {$cy + $s * ($w / 2.0 + $gpad + 0.165)}]
            shape poly [expr {$f0 - 0.165}] $ya [expr {$f1 + 0.165}] $yb2
        }
    }
    # Metal1 over each pad row, wide enough for the minimum area. A device
    # listed in pad_side gets one patch a contact instead of a strip, which
    # keeps gate metal away from its source and drain columns.
    foreach s {1 -1} first [expr {$nf == 1 ? {0 0} : {1 0}}] {
        set xs {}
        for {set j $first} {$j < $nf} {incr j 2} {
            lappend xs [expr {$cx + ($j - ($nf - 1) / 2.0) * $p}]
        }
        set a [expr {min([lindex $xs 0] - 0.145, ([lindex $xs 0] + [lindex $xs end]) / 2.0 - 0.2)}]
        set b [expr {max([lindex $xs end] + 0.145, ([lindex $xs 0] + [lindex $xs end]) / 2.0 + 0.2)}]
        set yp [expr {$cy + $s * ($w / 2.0 + $gpad)}]
        if {[info exists pad_side($key)]} {
            foreach x $xs {
                shape metal1 [expr {$x - 0.185}] [expr {$yp - 0.115}] [expr {$x + 0.185}] [expr {$yp + 0.115}]
            }
            continue
        }
        shape metal1 $a [expr {$yp - 0.115}] $b [expr {$yp + 0.115}]
    }
    set dev($name) [dict create cx $cx cy $cy w $w fh $fh cols $cols \
        top    [list [expr {$cx + [pad_dx $key top]}] [expr {$cy + $w / 2.0 + $gpad}]] \
        bottom [list [expr {$cx + [pad_dx $key bottom]}] [expr {$cy - $w / 2.0 - $gpad}]]]
}

proc dv {name key} { global dev; return [dict get $dev($name) $key] }
proc col {name i} { return [lindex [dv $name cols] $i] }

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

# Sources down to the rail at the device's bottom edge, beside the columns
# at x where the bottom gate pad is taken.
proc tie {name parity y {at {}}} {
    set xs [strap $name $parity $y $at]
    set x [expr {$at eq "" ? [lindex $xs 0] : $at}]
    set rail [expr {[dv $name cy] - [dv $name fh] / 2.0}]
    run metal2 $x $y $x $rail 0.2
    via1 $x $rail
}

# Gate, source and drain of a dummy all go to its rail.
proc dummy {name} {
    foreach parity {0 1} { tie $name $parity [low $name] }
    lassign [dv $name bottom] x y
    set rail [expr {[dv $name cy] - [dv $name fh] / 2.0}]
    shape metal1 [expr {$x - 0.115}] $rail [expr {$x + 0.115}] $y
}

# Gate pad to a metal3 riser at x, on metal2 at the pad's height.
proc to_riser {name side x} {
    lassign [gate $name $side] px py
    run metal2 $px $py $x $py
    via2 $x $py
    return $py
}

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
    return [expr {$nf * [pitch $nf $l] + 1.14}]
}

proc column {keys} {
    set w 0
    foreach k $keys { set w [expr {max($w, [span $k])}] }
    return $w
}

proc width {key} { global size; return [lindex $size($key) 1] }
proc diff_bottom {key} { return [expr {([row_height $key] - [width $key]) / 2.0}] }
proc top_depth {key y} { return [expr {[diff_bottom $key] + [width $key] - $y}] }

# Share of a column's length, from the bottom (+) or the top (-), that reaches
# a strap at the given depth from that end.
proc coverage {key side depth} {
    set w [width $key]
    return $side[expr {min(100, int(ceil(100.0 * ($depth + 0.5) / $w)) + 5)}]
}

# ---------------------------------------------------------------------------
# Quadrant geometry from the size table
# ---------------------------------------------------------------------------

# Row-end dummies take the size of one finger of their neighbour.
foreach {dummy key} {DUMN MNQ DUMP MPQ} {
    set size($dummy) [lreplace $size($key) 3 3 1]
}

# Columns counted from the quadrant's axis, for the half on its inner side.
# The other half is its mirror image. Both pass-gate devices sit in the
# lower phase row, so that the mux node stays near the channel, the pMOS in
# a well of its own on the axis and clear of the row's rail. The taps sit
# between the pass gates and the phase inverters, away from the row ends.
set w_tail  [column {MTAIL MPTAIL}]
set w_in    [column {MIN MIP}]
set w_keep  [column {MNQ MPQ}]
set w_dum   [column {DUMN DUMP}]
set w_passp [span PASSP]
set w_passn [span PASSN]
set w_ph    [column {MPPH MNPH}]
set w_tap   [column {TAPP TAPN}]

set off_in    [expr {$w_tail / 2.0 + $trunk_gap + $w_in / 2.0}]
set off_keep  [expr {$off_in + $w_in / 2.0 + $gap + $w_keep / 2.0}]
set off_dum   [expr {$off_keep + $w_keep / 2.0 + $gap + $w_dum / 2.0}]
set off_passp [expr {$pass_gap / 2.0 + $w_passp / 2.0}]
set off_passn [expr {$off_passp + $w_passp / 2.0 + $well_gap + $w_passn / 2.0}]
set off_tap   [expr {$off_passn + $w_passn / 2.0 + $gap + $w_tap / 2.0}]
set x_island  [expr {$pass_gap / 2.0 + $w_passp + 0.3}]
set off_ph    [expr {$off_tap + $w_tap / 2.0 + $gap + $w_ph / 2.0}]
set off_phase [expr {$off_tap + $w_tap / 2.0 + $gap / 2.0}]
set half      [expr {max($off_dum + $w_dum / 2.0, $off_ph + $w_ph / 2.0)}]

# storage trunk and data riser offsets, which are also the pin offsets
set t_out [expr {$w_tail / 2.0 + $trunk_gap / 2.0}]
set t_in  [expr {$off_in - [pad_dx MIP bottom]}]
if {abs($t_in - $t_out) < 1.0 || $riser + 0.65 > $t_out} {
    puts "core.tcl: pin offsets $t_out and $t_in too close"
    quit -noprompt
}
set t_max [expr {max($t_out, $t_in)}]

set h_pn [expr {max([row_height {MNPH PASSN TAPN OUTN1 OUTN2 FBN1 FBN2}], \
    [row_height {PASSP}] + $pass_lift)}]
set h_pp [row_height {MPPH TAPP OUTP1 OUTP2 FBP1 FBP2}]
set h_lp [row_height {MIP MPQ MPTAIL DUMP}]
set h_ln [row_height {MIN MNQ MTAIL DUMN}]

set y_pn [expr {$channel + $edge}]
set y_pp [expr {$y_pn + $h_pn + $gap_np}]
set y_lp [expr {$y_pp + $h_pp + $gap_pl}]
set y_ln [expr {$y_lp + $h_lp + $gap_ln}]
set top  [expr {$y_ln + $h_ln + $edge}]

# The square's side comes from the taller of rows and columns. The pins lie
# on the diagonal, so the axis sits at their height, inside the latch rows.
set side [expr {max($top - $channel, 2 * ($half + $edge))}]
set A    [expr {$channel + $side - $edge - $half}]
set lift [expr {$y_lp + $pin_margin - ($A - $t_max)}]
if {$lift > 0} {
    set side [expr {$side + $lift}]
    set A    [expr {$A + $lift}]
}
set R1 [expr {$channel + $side + $lane_off}]
set R2 [expr {$R1 + $lane_pitch}]

# strap heights of the tail nodes above the latch rows' bottoms, and of the
# phase and mux nodes above the lower phase row's bottom
set tail_n  [expr {min([width MTAIL], [width MIN]) - 0.2 + [diff_bottom MIN]}]
set tail_p  [expr {min([width MPTAIL], [width MIP]) - 0.2 + [diff_bottom MIP]}]
set y_passp [expr {$pass_lift + [diff_bottom PASSP]}]
set y_passn [diff_bottom PASSN]
set y_in    [expr {min($y_passp + [width PASSP], $y_passn + [width PASSN], \
    [diff_bottom MNPH] + [width MNPH]) - 0.2}]
set y_x     [expr {max($y_passp, $y_passn) + 0.2}]

# Metal1 on the columns of the wide devices only where the straps land, so
# that a column's metal1 does not run beside its neighbours' for the whole
# finger. The generator takes the odd columns' share as viasrc and the even
# columns' as viadrn. Each entry gives the side and the strap's depth from
# it, odd columns first.
foreach {key odd depth_odd even depth_even} [list \
    MTAIL  -  [top_depth MTAIL $tail_n]               +  0.2 \
    MPTAIL -  [top_depth MPTAIL $tail_p]              +  0.2 \
    MIN    +  0.2                                     -  [top_depth MIN $tail_n] \
    MIP    +  0.2                                     -  [top_depth MIP $tail_p] \
    MPPH   -  0.2                                     +  0.2 \
    MNPH   -  [top_depth MNPH $y_in]                  +  0.2 \
    PASSP  +  [expr {$y_x - $y_passp}]                -  [expr {$y_passp + [width PASSP] - $y_in}] \
    PASSN  +  [expr {$y_x - $y_passn}]                -  [expr {$y_passn + [width PASSN] - $y_in}]] {
    set reach($key) [list [coverage $key $odd $depth_odd] [coverage $key $even $depth_even]]
}

set y_far     [expr {$y_pp + $h_pp + 0.45}]
set keep_low  [expr {$y_lp + $h_lp + 0.75}]
set keep_high [expr {$y_lp + $h_lp + 1.45}]
set y_gate    [expr {$y_pp - $gap_np / 2.0}]

# ---------------------------------------------------------------------------
# Quadrant: one latch with its phase slices and pass gates
# ---------------------------------------------------------------------------

cd $out
load quadrant -force
set axis $A

# shared tails on the axis
set mirror 0
fet mtail  MTAIL  $A $y_ln
fet mptail MPTAIL $A $y_lp
tie mtail 0 [low mtail] [col mtail end]
tie mptail 0 [low mptail] [col mptail 0]
set y_clock_a [to_riser mtail bottom $A]
set y_clock_b [to_riser mptail bottom [expr {$A + $riser}]]

foreach s {0 1} {
    set mirror $s
    set n [expr {$s ? "b" : "a"}]
    set trunk [expr {$A - $t_out}]
    set data  [expr {$A - $t_in}]
    set phase [expr {$A - $off_phase}]

    # devices
    fet min$n   MIN   [expr {$A - $off_in}]   $y_ln
    fet mip$n   MIP   [expr {$A - $off_in}]   $y_lp
    fet mnq$n   MNQ   [expr {$A - $off_keep}] $y_ln
    fet mpq$n   MPQ   [expr {$A - $off_keep}] $y_lp
    fet dn$n    DUMN  [expr {$A - $off_dum}]  $y_ln
    fet dp$n    DUMP  [expr {$A - $off_dum}]  $y_lp
    fet passn$n PASSN [expr {$A - $off_passn}] $y_pn
    fet passp$n PASSP [expr {$A - $off_passp}] [expr {$y_pn + $pass_lift}]
    fet mnph$n  MNPH  [expr {$A - $off_ph}]   $y_pn
    fet mpph$n  MPPH  [expr {$A - $off_ph}]   $y_pp
    fet tapn$n  TAPN  [expr {$A - $off_tap}]  $y_pn
    fet tapp$n  TAPP  [expr {$A - $off_tap}]  $y_pp
    dummy dn$n
    dummy dp$n

    # tail nodes, joined across the axis below
    strap min$n 0 [expr {$y_ln + $tail_n}]
    strap mip$n 0 [expr {$y_lp + $tail_p}]

    # storage node: drains of the pair and keeper, and the trunk through
    # every row to the phase inverter gates
    set y_qn [low mnq$n]
    set y_qp [low mpq$n]
    strap mnq$n 1 $y_qn {} $trunk
    strap min$n 1 $y_qn
    strap mpq$n 1 $y_qp {} $trunk
    strap mip$n 1 $y_qp
    via2 $trunk $y_qn
    via2 $trunk $y_qp
    lassign [gate mpph$n bottom] gx gy
    lassign [gate mnph$n top] hx hy
    run metal2 $gx $gy $gx $y_gate
    run metal2 $hx $hy $hx $y_gate
    run metal2 [expr {min($gx, $hx)}] $y_gate $trunk $y_gate
    via2 $trunk $y_gate
    set pin [expr {$A + ($s ? $t_out : -$t_out)}]

    # The true trunk drops to metal2 above its pMOS strap where the inverted
    # stub of links 0-1 and 2-3 crosses it, because a metal4 crossing over
    # metal3 couples the link's two wires about three times as much. The
    # inverted trunk drops from the same strap to just below its pin, so
    # that both trunks carry one more via.
    set dip_top [expr {$s ? $A - $t_out + $qb_step + $dip_reach : $pin - $dip_clear}]
    run metal3 $trunk [expr {min($y_gate, $pin)}] $trunk $y_qp 0.38
    run metal2 $trunk $y_qp $trunk $dip_top
    via2 $trunk $dip_top
    run metal3 $trunk $dip_top $trunk [expr {max($y_qn, $pin)}] 0.38
    set storage($s) [list $trunk $pin]

    # keeper sources: the nMOS through the row-end dummy's strap
    strap mnq$n 0 [low mnq$n] [col dn$n 1]
    tie mpq$n 0 [high mpq$n]

    # keeper gates from the other half's trunk, over the gap between the
    # latch rows at a height of their own
    set y_k [expr {$s ? $keep_high : $keep_low}]
    lassign [gate mpq$n top] kx ky
    gate mnq$n bottom
    run metal2 $kx $ky $kx [lindex [dv mnq$n bottom] 1]
    run metal2 $kx $y_k [expr {2 * $A - $trunk}] $y_k
    via2 [expr {2 * $A - $trunk}] $y_k

    # data input riser between the pair's gates, past the pin on the diagonal
    lassign [gate mip$n bottom] dx dy
    lassign [gate min$n bottom] ex ey
    run metal2 $ex $ey $data $ey
    via2 $data $ey
    via2 $data $dy
    set pin [expr {$A + ($s ? $t_in : -$t_in)}]
    run metal3 $data [expr {min($dy, $pin)}] $data [expr {max($ey, $pin)}] 0.38

    # phase net: inverter drains, pass-gate inputs and tap gates on the trunk
    set y_inv  [high mpph$n]
    set y_pass [expr {$y_pn + $y_in}]
    strap mpph$n 1 $y_inv $phase
    strap mnph$n 1 $y_pass $phase
    strap passn$n 0 $y_pass $phase [col passp$n 0]
    strap passp$n 0 $y_pass
    tie mpph$n 0 [low mpph$n]
    tie mnph$n 0 [low mnph$n]
    via2 $phase $y_inv
    via2 $phase $y_pass
    set y_tp [to_riser tapp$n top $phase]
    set y_tn [to_riser tapn$n top $phase]
    run metal3 $phase [expr {min($y_tn, $y_pass)}] $phase [expr {max($y_tp, $y_inv)}] 0.38
    set phase_at($s) [list $phase [expr {($y_gate + $y_pp) / 2.0}]]

    # tap output
    tie tapp$n 0 [low tapp$n]
    tie tapn$n 0 [low tapn$n]
    set xt [col tapp$n 1]
    strap tapp$n 1 [high tapp$n]
    strap tapn$n 1 [high tapn$n]
    via2 $xt [high tapp$n]
    via2 $xt [high tapn$n]
    run metal3 $xt [high tapn$n] $xt [high tapp$n] 0.38
    set tap_at($s) [list $xt [expr {([high tapn$n] + [high tapp$n]) / 2.0}]]

    # pass-gate outputs to the axis, selects on their own pads
    strap passn$n 1 [expr {$y_pn + $y_x}] {} $A
    strap passp$n 1 [expr {$y_pn + $y_x}]

    # The pass pMOS body is its own well, tied to the upper phase row's rail.
    set x_body [expr {[dv passp$n cx] + [span PASSP] / 2.0 - 0.2}]
    set y_body [expr {$y_pn + $pass_lift + [dv passp$n fh] - 0.115}]
    via1 $x_body $y_body
    run metal2 $x_body $y_body $x_body $y_pp
    via1 $x_body $y_pp
    set select_b($s) [gate passp$n top]
    set select($s) [gate passn$n bottom]
}
set mirror 0
foreach tail {mtail mptail} pair {mina mipa} y [list [expr {$y_ln + $tail_n}] [expr {$y_lp + $tail_p}]] {
    set x [col $pair 0]
    strap $tail 1 $y $x [expr {2 * $A - $x}]
}

# mux node down the axis to the channel's centre line
run metal2 $A 0 $A [expr {$y_pn + $y_x}]

# clock risers from the far hub bar's height to the tail gates
run metal3 $A $y_far $A $y_clock_a
run metal3 [expr {$A + $riser}] $y_far [expr {$A + $riser}] $y_clock_b

# well of the pass pMOS, joined to the upper phase row's
shape nwell [expr {$A - $x_island}] [expr {$y_pn - 0.3}] [expr {$A + $x_island}] $y_pp

# wells of both pMOS rows, over the full width
shape nwell [expr {$A - $half - 0.6}] [expr {$y_pp - 0.4}] [expr {$A + $half + 0.6}] [expr {$y_ln - 1.0}]

# ---------------------------------------------------------------------------
# Output and feedback buffers in the centre column, on the phase rows' rails
# ---------------------------------------------------------------------------

load outbuf -force
set axis 0.0
foreach s {0 1} first {OUTP1 FBP1} first_n {OUTN1 FBN1} second {OUTP2 FBP2} second_n {OUTN2 FBN2} {
    set mirror $s
    set n [expr {$s ? "f" : "o"}]
    set w1 [column [list $first $first_n]]
    set w2 [column [list $second $second_n]]
    set x1 [expr {-$buf_gap - $w1 / 2.0}]
    set x2 [expr {$x1 - $w1 / 2.0 - $mid_gap - $w2 / 2.0}]
    set xm [expr {$x1 - $w1 / 2.0 - $mid_gap / 2.0}]
    set xo [expr {$x2 - $w2 / 2.0 - 0.6}]
    fet ${n}p1 $first    $x1 $y_pp
    fet ${n}n1 $first_n  $x1 $y_pn
    fet ${n}p2 $second   $x2 $y_pp
    fet ${n}n2 $second_n $x2 $y_pn

    # first stage: gates on the mux node, drains to the middle riser
    set xs {0}
    foreach d [list ${n}p1 ${n}n1] side {bottom top} {
        lassign [gate $d $side] gx gy
        run metal2 $gx $gy $gx $y_gate
        lappend xs $gx
    }
    run metal2 [tcl::mathfunc::min {*}$xs] $y_gate 0 $y_gate
    foreach d [list ${n}p1 ${n}n1 ${n}p2 ${n}n2] {
        set last [expr {[llength [dv $d cols]] - 1}]
        set drain [expr {$last == 1 ? 0 : 1}]
        set x_tie [expr {$drain ? [col $d 2] : [col $d 1] + 0.45}]
        tie $d [expr {1 - $drain}] [low $d] [expr {$d in [list ${n}p1 ${n}p2] ? $x_tie : {}}]
        set x_end [expr {$d in [list ${n}p1 ${n}n1] ? $xm : $xo}]
        strap $d $drain [high $d] $x_end
        via2 $x_end [high $d]
    }
    run metal3 $xm [high ${n}n1] $xm [high ${n}p1] 0.38
    run metal3 $xo [high ${n}n2] $xo [high ${n}p2] 0.38

    # second stage gates from the middle riser
    set xs [list $xm]
    foreach d [list ${n}p2 ${n}n2] side {bottom top} {
        lassign [gate $d $side] gx gy
        run metal2 $gx $gy $gx $y_gate
        lappend xs $gx
    }
    run metal2 [tcl::mathfunc::min {*}$xs] $y_gate $xm $y_gate
    via2 $xm $y_gate
    set pin_out($s) [list [mx $xo] [expr {([high ${n}n2] + [high ${n}p2]) / 2.0}]]
}
set mirror 0
run metal2 0 0 0 $y_gate
shape nwell [expr {[lindex $pin_out(0) 0] - 0.6}] [expr {$y_pp - 0.4}] \
    [expr {[lindex $pin_out(1) 0] + 0.6}] [expr {$y_ln - 1.0}]

# ---------------------------------------------------------------------------
# Core: four mirror images of the quadrant about the centre
# ---------------------------------------------------------------------------

load core -force

# Latch k sits in the corner with signs sx(k), sy(k): the CK latches 0 and 2
# on one diagonal, the CKB latches 1 and 3 on the other.
array set sx   {0 1 1 1 2 -1 3 -1}
array set sy   {0 1 1 -1 2 -1 3 1}
array set flip {0 {} 1 v 2 180 3 h}

proc qpoint {k x y} {
    global sx sy
    return [list [expr {$sx($k) * $x}] [expr {$sy($k) * $y}]]
}

foreach k {0 1 2 3} {
    box 0 0 0 0
    getcell quadrant {*}$flip($k) child 0 0 parent 0 0
}
box 0 0 0 0
getcell outbuf child 0 0 parent 0 0

# A pin label needs its own shape in the top cell.
proc label_at {name layer x y {w 0.3} {h 0.5}} {
    shape $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
    box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    label $name c $layer
}

# ---------------------------------------------------------------------------
# Supply rails and spines
# ---------------------------------------------------------------------------

# Every row's rail runs through the centre column, and one metal3 spine a
# supply joins the upper and lower rows there.
set x_rail  [expr {$A + $half}]
set x_spine [expr {$hub_join + 2.0}]
foreach y [list $y_pn $y_pp $y_lp $y_ln] {
    foreach sign {1 -1} {
        run metal1 [expr {-$x_rail}] [expr {$sign * $y}] $x_rail [expr {$sign * $y}] 0.48
    }
}
foreach net {VSS VDD} x [list [expr {-$x_spine}] $x_spine] rows [list [list $y_pn $y_ln] [list $y_pp $y_lp]] {
    set y_end [lindex $rows 1]
    run metal3 $x [expr {-$y_end}] $x $y_end
    foreach y $rows {
        foreach sign {1 -1} {
            via1 $x [expr {$sign * $y}]
            via2 $x [expr {$sign * $y}]
        }
    }
    set spine($net) $x
}

# ---------------------------------------------------------------------------
# Clock hub
# ---------------------------------------------------------------------------

# Each clock has two bars: a near one on metal4 along the channel, and a far
# one on metal2 between the phase and latch rows, below the link stubs, where
# only the short riser of the other tail gate reaches it. Where a CK riser
# comes from above, CK takes the near bar, and where it comes from below, the
# far bar. CKB is the mirror image about the channel's centre line, so CK and
# CKB risers never run side by side. A riser to the near bar comes down the
# quadrant's axis on metal4, at equal distance from both storage trunks and
# a layer above them. Both bars of a clock meet in a join in the centre
# column.
#
# The near bars sit over the edge of the lower phase rows, clear of X in the
# channel, and the far bars are drawn at minimum width, to save clock and X
# capacitance.
foreach net {CK CKB} sign {1 -1} {
    set y_near [expr {$sign * $hub}]
    set y_away [expr {-$sign * $y_far}]
    set x_join [expr {$sign * $hub_join}]
    run metal4 [expr {-$A}] $y_near $A $y_near
    run metal2 [expr {-$A}] $y_away [expr {$A + $riser}] $y_away 0.14
    via3 $x_join $y_near
    via2 $x_join $y_away
    run metal3 $x_join $y_near $x_join $y_away
    set bar($net) $y_near
}
# Pin a is the nMOS tail's gate, on CK in latches 0 and 2.
foreach k {0 1 2 3} {
    foreach pin {a b} dx [list 0 $riser] {
        set ck [expr {($k % 2 == 0) == ($pin eq "a")}]
        lassign [qpoint $k [expr {$A + $dx}] $y_far] x y
        if {$ck == ($y > 0)} {
            set x_axis [lindex [qpoint $k $A 0] 0]
            set y_jog  [expr {$y - ($y > 0 ? 1.0 : -1.0)}]
            set y_bar  [expr {$y > 0 ? $hub : -$hub}]
            run metal3 $x $y $x $y_jog
            run metal3 $x $y_jog $x_axis $y_jog
            via3 $x_axis $y_jog
            run metal4 $x_axis $y_jog $x_axis $y_bar
        } else {
            via2 $x $y
        }
    }
}

# mux node along the channel's centre line, at minimum width
run metal2 [expr {-$A}] 0 $A 0 0.14

# ---------------------------------------------------------------------------
# Ring links
# ---------------------------------------------------------------------------

# Link k runs from latch k to latch k+1 and is link 0-1 turned by k right
# angles, because the pins lie on the quadrant's diagonal. The storage pins
# leave on stubs to two lanes beyond the quadrants, which swap once so that
# both wires have one length, and stubs lead back to the data pins. The wrap
# lands its wires on the other pins.
#
# Each leaving stub starts with a short step. In links 0-1 and 2-3 the step
# runs up the storage trunk and lifts the stub off the other half's storage
# strap, and in links 1-2 and 3-0 it moves the stub off its own trunk to run
# beside it. Both bring the loads of the two mirror classes closer.
#
# The lanes swap level with the bottom of the latch rows, not in the channel.
# In links 0-1 and 2-3 the inner lane beside the phase rows then carries the
# true output, which also drives the phase inverter gates there. Where the
# swap sits does not change either wire's length.
#
# Each landing stub runs land_lift nearer the channel than its data pin and
# turns into it. In links 0-1 and 2-3 this keeps the true output's stub clear
# of the end of the other half's data riser.
proc turn {k x y} {
    switch $k {
        0 { return [list $x $y] }
        1 { return [list $y [expr {-$x}]] }
        2 { return [list [expr {-$x}] [expr {-$y}]] }
        3 { return [list [expr {-$y}] $x] }
    }
}
proc link_path {k layer points} {
    foreach {x1 y1} [lrange $points 0 end-2] {x2 y2} [lrange $points 2 end] {
        if {$x2 eq ""} { break }
        run $layer {*}[turn $k $x1 $y1] {*}[turn $k $x2 $y2]
    }
}
proc link_via {k x y} { via3 {*}[turn $k $x $y] [expr {$k % 2 ? "h" : "v"}] }
proc pin_via  {k x y} { via3 {*}[turn $k $x $y] }

set Rm [expr {($R1 + $R2) / 2.0}]
set y_swap [expr {$y_lp + $swap_off}]

foreach k {0 1 2 3} {
    set qb [expr {$A - $t_out}]
    set q  [expr {$A + $t_out}]
    set to_d  [expr {$A - $t_in}]
    set to_db [expr {$A + $t_in}]
    if {$k == 3} { lassign [list $to_db $to_d] to_d to_db }
    set d_land  [expr {$land_lift - $to_d}]
    set db_land [expr {$land_lift - $to_db}]

    # inverted output: inner lane beside the latch rows, outer lane after the swap
    pin_via   $k $qb $qb
    set qb_stub [expr {$qb + $qb_step}]
    link_path $k metal4 [list $qb $qb $qb $qb_stub $R1 $qb_stub]
    link_via  $k $R1 $qb_stub
    link_path $k metal3 [list $R1 $qb_stub $R1 [expr {$y_swap + $cross}] $Rm [expr {$y_swap + $cross}] \
        $Rm [expr {$y_swap - $cross}] $R2 [expr {$y_swap - $cross}] $R2 $db_land]
    link_via  $k $R2 $db_land
    link_path $k metal4 [list $R2 $db_land $to_db $db_land $to_db -$to_db]
    pin_via   $k $to_db -$to_db

    # true output: outer lane beside the latch rows, inner lane after the
    # swap, crossing on metal4
    pin_via   $k $q $q
    set q_stub [expr {$q + $q_step}]
    link_path $k metal4 [list $q $q $q $q_stub $R2 $q_stub]
    link_via  $k $R2 $q_stub
    link_path $k metal3 [list $R2 $q_stub $R2 $y_swap]
    link_via  $k $R2 $y_swap
    link_path $k metal4 [list $R2 $y_swap $R1 $y_swap]
    link_via  $k $R1 $y_swap
    if {$k == 3} {
        # The wrap's inverted landing crosses the inner lane, a crossing the
        # other links do not have. The lane drops to metal2 under it, which
        # brings the wrap's mutual capacitance back to that of link 1-2.
        set dip_hi [expr {$db_land + $wrap_dip}]
        set dip_lo [expr {$db_land - $wrap_dip}]
        link_path $k metal3 [list $R1 $y_swap $R1 $dip_hi]
        via2 {*}[turn $k $R1 $dip_hi]
        link_path $k metal2 [list $R1 $dip_hi $R1 $dip_lo]
        via2 {*}[turn $k $R1 $dip_lo]
        link_path $k metal3 [list $R1 $dip_lo $R1 $d_land]
    } else {
        link_path $k metal3 [list $R1 $y_swap $R1 $d_land]
    }
    link_via  $k $R1 $d_land
    link_path $k metal4 [list $R1 $d_land $to_d $d_land $to_d -$to_d]
    pin_via   $k $to_d -$to_d
}

# ---------------------------------------------------------------------------
# Labels
# ---------------------------------------------------------------------------

label_at CK  metal4 0 $bar(CK) 0.3 0.3
label_at CKB metal4 0 $bar(CKB) 0.3 0.3
label_at X   metal2 [expr {$A / 2.0}] 0 0.3 0.3
label_at VSS metal3 $spine(VSS) 0
label_at VDD metal3 $spine(VDD) 0
label_at OUT  metal3 {*}$pin_out(0)
label_at OUTT metal3 {*}$pin_out(1)
foreach k {0 1 2 3} {
    foreach s {0 1} {
        set j [expr {$k + 4 * $s}]
        set t [expr {($j + 4) % 8}]
        set mirror $s
        set axis $A
        foreach what {storage phase_at tap_at select select_b} {
            lassign [set ${what}($s)] x y
            set at($what) [list [mx $x] $y]
        }
        set mirror 0
        label_at D$k[expr {$s ? "" : "B"}] metal3 {*}[qpoint $k {*}$at(storage)]
        label_at P$j  metal3 {*}[qpoint $k {*}$at(phase_at)]
        label_at Q$t  metal3 {*}[qpoint $k {*}$at(tap_at)]
        label_at S$j  metal2 {*}[qpoint $k {*}$at(select)] 0.32 0.32
        label_at S${j}B metal2 {*}[qpoint $k {*}$at(select_b)] 0.32 0.32
    }
}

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
