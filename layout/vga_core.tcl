# ==============================================================================
# vga_core.tcl         drawn VGA core from the kit's generators
# ==============================================================================
# Run from the project root in batch Magic. Coordinates are in um, with the
# core's axis of symmetry at x = 0.

load vga_core -silent
units microns
snap internal

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc centred {layer x y half_width half_height} {
    rect $layer [expr {$x - $half_width}] [expr {$y - $half_height}] \
        [expr {$x + $half_width}] [expr {$y + $half_height}]
}

# Finger pitch, and the offsets of the generator's stripes, gate bars and
# guard-ring metal from the device centre
proc geometry {width length fingers} {
    set pitch [expr {$length + 0.29}]
    set half  [expr {$fingers * $pitch / 2.0}]
    return [dict create pitch $pitch half $half top [expr {$width / 2.0}] \
        guard [expr {$half + 0.57}] well_x [expr {$half + 0.835}] \
        well_y [expr {$width / 2.0 + 1.05}]]
}

# One generator cell, centred on (x, y)
proc device {name model width length fingers x y} {
    set shape [geometry $width $length $fingers]
    set left   [expr {$x - [dict get $shape well_x] + 0.265}]
    set bottom [expr {$y - [dict get $shape well_y] + 0.265}]
    box ${left}um ${bottom}um ${left}um ${bottom}um
    magic::gencell sky130::$model $name w $width l $length nf $fingers \
        guard 1 viagl 100 viagr 100
    set shape
}

# Via from a stripe or guard bar of metal 1 up to a metal-2 track
proc via1 {x y} {
    centred metal1 $x $y 0.15 0.3
    centred via1   $x $y 0.15 0.15
}

# Via from a metal-2 track up to a metal-3 column
proc via2 {x y} {
    centred via2 $x $y 0.2 0.2
}

# Gate bars tie the fingers' gate pads together; the via and metal-2 landing
# sit off the bar, because via1 and via2 cannot stack in Magic.
proc gate_bars {shape x y side} {
    set reach [expr {[dict get $shape half] - 0.165}]
    set edge  [expr {[dict get $shape top] + 0.16}]
    rect metal1 [expr {$x - $reach}] [expr {$y + $edge}] [expr {$x + $reach}] [expr {$y + $edge + 0.23}]
    rect metal1 [expr {$x - $reach}] [expr {$y - $edge - 0.23}] [expr {$x + $reach}] [expr {$y - $edge}]
    set bar [expr {$y + $side * ($edge + 0.25)}]
    centred metal1 $x $bar 0.25 0.25
    centred via1   $x $bar 0.15 0.15
    rect metal2 [expr {$x - 0.4}] [expr {$bar - $side * 0.4}] [expr {$x + 0.4}] [expr {$bar + $side * 1.6}]
    return [expr {$bar + $side * 1.2}]
}

# Stripes of one device: even stripes are sources, odd ones drains
proc stripes {shape x parity track} {
    set pitch [dict get $shape pitch]
    set first [expr {$x - [dict get $shape half]}]
    set count [expr {round(2 * [dict get $shape half] / $pitch)}]
    for {set k $parity} {$k <= $count} {incr k 2} {
        via1 [expr {$first + $k * $pitch}] $track
    }
}

proc guard_vias {shape x track} {
    set offset [dict get $shape guard]
    via1 [expr {$x - $offset}] $track
    via1 [expr {$x + $offset}] $track
}

# A dummy is shorted to its well by two bars of metal 1 across its ends, which
# join stripes, gate pads and guard ring. One plate over the whole device would
# be wide metal, which needs 0.28 um to its neighbours.
proc dummy {name model width length x y track} {
    set shape [device $name $model $width $length 1 $x $y]
    set reach [expr {[dict get $shape guard] + 0.115}]
    set edge  [expr {[dict get $shape top] - 0.1}]
    set high  [expr {[dict get $shape top] + 0.39}]
    rect metal1 [expr {$x - $reach}] [expr {$y + $edge}] [expr {$x + $reach}] [expr {$y + $high}]
    rect metal1 [expr {$x - $reach}] [expr {$y - $high}] [expr {$x + $reach}] [expr {$y - $edge}]
    guard_vias $shape $x $track
}

proc track {y x1 x2} {
    rect metal2 $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
}

proc column {x y1 y2} {
    rect metal3 [expr {$x - 0.4}] $y1 [expr {$x + 0.4}] $y2
}

# One row of four halves P N N P. Each list holds the P side's track, then the N side's.
proc half_row {names y drains sources gates} {
    global xs W L pair
    foreach name $names x $xs side {0 1 1 0} {
        device $name sky130_fd_pr__nfet_01v8_lvt $W $L 8 $x $y
        set source [lindex $sources $side]
        set gate   [lindex $gates $side]
        stripes $pair $x 1 [lindex $drains $side]
        stripes $pair $x 0 $source
        guard_vias $pair $x $source
        set landing [gate_bars $pair $x $y 1]
        via2 $x $landing
        column $x [expr {$landing - 0.4}] [expr {$gate + 0.4}]
        via2 $x $gate
    }
}

# Tap ring of one diffusion type, with metal 1 over it
proc tap_ring {diffusion contact x1 y1 x2 y2} {
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1 + 0.6}] $x1 [expr {$y2 - 0.6}] $x2 $y2 \
                            $x1 $y1 [expr {$x1 + 0.6}] $y2 [expr {$x2 - 0.6}] $y1 $x2 $y2] {
        rect $diffusion $a $b $c $d
        rect locali     $a $b $c $d
        rect metal1     $a $b $c $d
    }
    foreach {a b c d} [list [expr {$x1 + 0.6}] [expr {$y1 + 0.215}] [expr {$x2 - 0.6}] [expr {$y1 + 0.385}] \
                            [expr {$x1 + 0.6}] [expr {$y2 - 0.385}] [expr {$x2 - 0.6}] [expr {$y2 - 0.215}] \
                            [expr {$x1 + 0.215}] [expr {$y1 + 0.6}] [expr {$x1 + 0.385}] [expr {$y2 - 0.6}] \
                            [expr {$x2 - 0.385}] [expr {$y1 + 0.6}] [expr {$x2 - 0.215}] [expr {$y2 - 0.6}]] {
        rect $contact $a $b $c $d
        rect viali    $a $b $c $d
    }
}

# ------------------------------------------------------------------------------
# Floor plan
# ------------------------------------------------------------------------------
# Input row P N N P over the degeneration row, tail row below the deep n-well.
# The two N halves abut on the axis and share one p-well.

set W 25
set L 2
set pair  [geometry $W $L 8]
set half  [dict get $pair well_x]
set strip 4.0
set inner $half
set outer [expr {3 * $half + $strip}]
set xs [list [expr {-$outer}] [expr {-$inner}] $inner $outer]
set dummy_x [expr {$outer + $half + [dict get [geometry $W $L 1] well_x]}]
set row_edge [expr {$dummy_x + [dict get [geometry $W $L 1] well_x]}]

set degeneration_y 0.0
set input_y [expr {2 * [dict get $pair well_y] + 6.0}]

# Tail row with dummies between A, XMREF and B, the reference on the axis
set tail      [geometry 20 8 4]
set reference [geometry 8 8 1]
set tail_dummy_half [dict get [geometry 20 8 1] well_x]
set inner_dummy_x [expr {[dict get $reference well_x] + $tail_dummy_half}]
set tail_x        [expr {$inner_dummy_x + $tail_dummy_half + [dict get $tail well_x]}]
set tail_dummy_x  [expr {$tail_x + [dict get $tail well_x] + $tail_dummy_half}]
set tail_edge     [expr {$tail_dummy_x + $tail_dummy_half}]

# ------------------------------------------------------------------------------
# Wells
# ------------------------------------------------------------------------------
# One deep n-well holds the three input p-wells and the degeneration p-well.
# Its n-well ring and the strips between the p-wells carry VDD.

set well_bottom [expr {$degeneration_y - [dict get $pair well_y]}]
set well_top    [expr {$input_y + [dict get $pair well_y]}]
set deep_x1 [expr {-$row_edge - 3.0}]
set deep_x2 [expr {$row_edge + 3.0}]
set deep_y1 [expr {$well_bottom - 3.0}]
set deep_y2 [expr {$well_top + 8.0}]
set tail_y  [expr {$deep_y1 - 4.0 - [dict get $tail well_y]}]

rect dnwell $deep_x1 $deep_y1 $deep_x2 $deep_y2
rect nwell [expr {$deep_x1 - 1.0}] [expr {$deep_y1 - 1.0}] [expr {$deep_x2 + 1.0}] [expr {$deep_y2 + 1.0}]

set input_low [expr {$input_y - [dict get $pair well_y]}]
set strip_in  [expr {$inner + $half}]
rect pwell [expr {-$row_edge}] $input_low [expr {-$strip_in - $strip}] $well_top
rect pwell [expr {-$strip_in}] $input_low $strip_in $well_top
rect pwell [expr {$strip_in + $strip}] $input_low $row_edge $well_top
rect pwell [expr {-$row_edge}] $well_bottom $row_edge [expr {$degeneration_y + [dict get $pair well_y]}]

tap_ring nsubdiff nsubdiffcont [expr {$deep_x1 + 1.0}] [expr {$deep_y1 + 1.0}] \
    [expr {$deep_x2 - 1.0}] [expr {$deep_y2 - 1.0}]

set ring_x [expr {max($deep_x2, $tail_edge) + 3.0}]
set ring_y1 [expr {$tail_y - [dict get $tail well_y] - 4.0}]
set ring_y2 [expr {$deep_y2 + 3.0}]
tap_ring psubdiff psubdiffcont [expr {-$ring_x}] $ring_y1 $ring_x $ring_y2

# ------------------------------------------------------------------------------
# Input row
# ------------------------------------------------------------------------------

set drainp_y  [expr {$input_y + 8.0}]
set drainn_y  [expr {$input_y + 5.0}]
set sourcen_y [expr {$input_y - 5.0}]
set sourcep_y [expr {$input_y - 8.0}]
set inp_y     [expr {$well_top + 2.4}]
set inn_y     [expr {$well_top + 4.4}]

half_row {XMINP1 XMINN1 XMINN2 XMINP2} $input_y \
    [list $drainp_y $drainn_y] [list $sourcep_y $sourcen_y] [list $inp_y $inn_y]
foreach name {XDUMMYINL XDUMMYINR} x [list [expr {-$dummy_x}] $dummy_x] {
    dummy $name sky130_fd_pr__nfet_01v8_lvt $W $L $x $input_y $sourcep_y
}

set span [expr {$row_edge + 0.3}]
foreach y [list $drainp_y $drainn_y $sourcen_y $sourcep_y] {
    track $y [expr {-$span}] $span
}
track $inp_y [expr {-$outer - 0.4}] [expr {$outer + 0.4}]
track $inn_y [expr {-$outer - 0.4}] [expr {$outer + 0.4}]

# ------------------------------------------------------------------------------
# Degeneration row
# ------------------------------------------------------------------------------
# Each half is a diode, so its gate track is a second strap of its drain net.

set degp_y  [expr {$degeneration_y + 8.0}]
set degn_y  [expr {$degeneration_y + 5.0}]
set tail_net_y [expr {$degeneration_y - 6.5}]
set degp_gate_y [expr {$degeneration_y + [dict get $pair well_y] + 2.0}]
set degn_gate_y [expr {$degp_gate_y + 2.0}]

half_row {XMDEGP1 XMDEGN1 XMDEGN2 XMDEGP2} $degeneration_y \
    [list $degp_y $degn_y] [list $tail_net_y $tail_net_y] [list $degp_gate_y $degn_gate_y]
foreach name {XDUMMYDEGL XDUMMYDEGR} x [list [expr {-$dummy_x}] $dummy_x] {
    dummy $name sky130_fd_pr__nfet_01v8_lvt $W $L $x $degeneration_y $tail_net_y
}

foreach y [list $degp_y $degn_y $tail_net_y] {
    track $y [expr {-$span}] $span
}
track $degp_gate_y [expr {-$outer - 0.4}] [expr {$outer + 0.4}]
track $degn_gate_y [expr {-$outer - 0.4}] [expr {$outer + 0.4}]

# SOURCEP and SOURCEN columns over the n-well strips, both spanning the same
# rows so that the two sides carry equal wiring
set column_y1 [expr {$degn_y - 0.4}]
set column_y2 [expr {$sourcen_y + 0.4}]
foreach sign {-1 1} {
    set xp [expr {$sign * ($strip_in + $strip / 2.0 + 1.0)}]
    set xn [expr {$sign * ($strip_in + $strip / 2.0 - 1.0)}]
    column $xp $column_y1 $column_y2
    column $xn $column_y1 $column_y2
    foreach y [list $sourcep_y $degp_gate_y $degp_y] { via2 $xp $y }
    foreach y [list $sourcen_y $degn_gate_y $degn_y] { via2 $xn $y }
}

# ------------------------------------------------------------------------------
# Tail row
# ------------------------------------------------------------------------------

set tail_drain_y  [expr {$tail_y + 5.0}]
set tail_source_y [expr {$tail_y - 7.0}]
set tailgate_y    [expr {$tail_y - [dict get $tail well_y] - 1.8}]
set tail_span     [expr {$tail_x + [dict get $tail well_x]}]

foreach name {XMTAILA XMTAILB} x [list [expr {-$tail_x}] $tail_x] {
    device $name sky130_fd_pr__nfet_01v8 20 8 4 $x $tail_y
    stripes $tail $x 1 $tail_drain_y
    stripes $tail $x 0 $tail_source_y
    guard_vias $tail $x $tail_source_y
    set landing [gate_bars $tail $x $tail_y -1]
    rect metal2 [expr {$x - 0.4}] [expr {$tailgate_y - 0.4}] [expr {$x + 0.4}] $landing
}
foreach name {XDUMMYTAILL XDUMMYTAILML XDUMMYTAILMR XDUMMYTAILR} \
        x [list [expr {-$tail_dummy_x}] [expr {-$inner_dummy_x}] $inner_dummy_x $tail_dummy_x] {
    dummy $name sky130_fd_pr__nfet_01v8 20 8 $x $tail_y $tail_source_y
}

track $tail_drain_y [expr {-$tail_span}] $tail_span
track $tailgate_y [expr {-$tail_x - 0.4}] [expr {$tail_x + 0.4}]
track $tail_source_y [expr {-$ring_x + 0.1}] [expr {$ring_x - 0.1}]
foreach sign {-1 1} { via1 [expr {$sign * ($ring_x - 0.3)}] $tail_source_y }

# Tail reference
# The diode's stripes end inside the tail tracks, so its drain and source drop
# on metal 2 from vias of their own. The drain joins the gate landing, which
# reaches TAILGATE on metal 3 across the source track. That track sits 7 um
# under the row, to clear the landing by more than the metal-2 spacing.
set reference_via_y [expr {$tail_y - 3.0}]
device XMREF sky130_fd_pr__nfet_01v8 8 8 1 0 $tail_y
stripes $reference 0 1 $reference_via_y
stripes $reference 0 0 $reference_via_y
set stripe_x [dict get $reference half]
set landing  [gate_bars $reference 0 $tail_y -1]
rect metal2 [expr {$stripe_x - 0.4}] [expr {$landing - 0.4}] [expr {$stripe_x + 0.4}] [expr {$reference_via_y + 0.4}]
track $landing 0 [expr {$stripe_x + 0.4}]
rect metal2 [expr {-$stripe_x - 0.4}] $tail_source_y [expr {-$stripe_x + 0.4}] [expr {$reference_via_y + 0.4}]
via2 0 $landing
column 0 [expr {$tailgate_y - 0.4}] [expr {$landing + 0.4}]
via2 0 $tailgate_y

# TAIL runs down the axis from the degeneration sources to the tail drains
column 0 [expr {$tail_drain_y - 0.4}] [expr {$tail_net_y + 0.4}]
via2 0 $tail_drain_y
via2 0 $tail_net_y

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

proc port_label {name layer x y index} {
    centred $layer $x $y 0.3 0.3
    box [expr {$x - 0.3}]um [expr {$y - 0.3}]um [expr {$x + 0.3}]um [expr {$y + 0.3}]um
    label $name c $layer
    port make $index
}

port_label INP      metal2 0 $inp_y 1
port_label INN      metal2 0 $inn_y 2
port_label DRAINP   metal2 0 $drainp_y 3
port_label DRAINN   metal2 0 $drainn_y 4
port_label TAILGATE metal2 0 $tailgate_y 5
port_label VDD      metal1 0 [expr {$deep_y2 - 1.3}] 6
port_label VSS      metal1 0 [expr {$ring_y2 - 0.3}] 7

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

select top cell
file mkdir build/gds
gds write build/gds/vga_core.gds
quit -noprompt
