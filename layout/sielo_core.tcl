# sielo_core: the six drawn leaves placed side by side and joined by straps, coils outside

snap internal
drc off
foreach cell {cg_stage body_net cs_stage sf_buffer bias_bank ctrl_buf} {
    gds read build/gds/$cell.gds
}
load sielo_core -silent
box 0 0 0 0

# Drawing helpers

# Coordinates are in um in one drawing frame, and shift (set with the placement) moves everything so
# that the core's bottom edge lands on y = 0.
proc um {value} {
    return [format "%.3fum" [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    global shift
    box [um $x1] [um [expr {$y1 + $shift}]] [um $x2] [um [expr {$y2 + $shift}]]
    paint $layer
}

proc hline {layer y x1 x2 {width 0.4}} {
    rect $layer $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

proc vline {layer x y1 y2 {width 0.4}} {
    rect $layer [expr {$x - $width / 2.0}] $y1 [expr {$x + $width / 2.0}] $y2
}

# One via centred at x y with its landing metals; a stack from metal "from" up to metal "to". The
# metals of a stack's inner levels get pads of at least 0.5 um for the minimum area.
proc via {cut x y {pad 0.0}} {
    array set sizes {via1 {0.26 0.06 0.06} via2 {0.28 0.05 0.03} via3 {0.32 0.03 0.03} via4 {1.18 0.12 0.21}}
    array set metals {via1 {m1 m2} via2 {m2 m3} via3 {m3 m4} via4 {m4 m5}}
    lassign $sizes($cut) size lower upper
    set half [expr {$size / 2.0}]
    foreach layer $metals($cut) margin [list $lower $upper] {
        set outer [expr {max($half + $margin, $pad / 2.0)}]
        rect $layer [expr {$x - $outer}] [expr {$y - $outer}] [expr {$x + $outer}] [expr {$y + $outer}]
    }
    rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} {
        via via$level $x $y 0.5
    }
}

proc port_on {name layer x1 y1 x2 y2} {
    global shift
    box [um $x1] [um [expr {$y1 + $shift}]] [um $x2] [um [expr {$y2 + $shift}]]
    paint $layer
    label $name c $layer
    port make
}

# A leaf with its own origin at x y, or turned a quarter clockwise with its box's corner at x y
proc leaf {cell x y {turn 0}} {
    global shift
    box 0 0 0 0
    if {$turn} {
        set use [getcell $cell 90]
        select cell $use
        move to [um $x] [um [expr {$y + $shift}]]
    } else {
        set use [getcell $cell child 0 0 parent [um $x] [um [expr {$y + $shift}]]]
    }
    select clear
    return $use
}

# Placement
# Signal row: cg_stage, cs_stage and sf_buffer along the top edge, with XD1 running straight from
# cg_stage into cs_stage. Below: body_net under cg_stage, so that its XS and VB pins face those of
# cg_stage across the channel, and bias_bank under cs_stage. ctrl_buf sits under body_net.
set body_y 46.0
set cg_y 100.5
set cs_x 125.0
set cs_y 119.5
set bank_x 125.7
set bank_y 77.7
set sf_x 203.0
set sf_y [expr {$cg_y + 51.4 - 73.01}]
set top [expr {$cg_y + 51.4}]
set right [expr {$sf_x + 50.4}]

# ctrl_buf's size and output stubs, read from its GDS. Its top edge stays under the control channel.
set ctrl_x 8.0
set ctrl_top 40.0
set ctrl_height 19.1
set ctrl_y [expr {$ctrl_top - $ctrl_height}]
set pds_rise [expr {$ctrl_x + 63.27}]
set pdsb_rise [expr {$ctrl_x + 77.11}]
set fast_rise [expr {$ctrl_x + 88.09}]
set fastb_rise [expr {$ctrl_x + 96.17}]
set pd_pin [list [expr {$ctrl_x + 0.3}] [expr {$ctrl_x + 1.3}]]
set fc_pin [list [expr {$ctrl_x + 73.34}] [expr {$ctrl_x + 73.94}]]
set ready_seq_pin [list [expr {$ctrl_x + 47.18}] [expr {$ctrl_x + 47.78}]]
set ready_pin [list [expr {$ctrl_x + 56.03}] [expr {$ctrl_x + 56.63}]]
set bottom [expr {$ctrl_y - 3.0}]
set shift [expr {-$bottom}]

leaf cg_stage 0.0 $cg_y
leaf body_net 13.0 $body_y
leaf cs_stage $cs_x $cs_y
leaf bias_bank $bank_x $bank_y
leaf sf_buffer $sf_x $sf_y 1
leaf ctrl_buf $ctrl_x $ctrl_y

# RF nets

# XS: body_net's source pin up into the band under cg_stage, and the band out to the left edge
rect m5 43.4 94.5 45.2 100.5
rect m5 0.0 100.5 43.5 102.5

# XD1: cg_stage's drain band straight into cs_stage, and up to the top edge for Ld1
rect m5 120.0 133.5 126.84 139.62
rect m5 120.0 139.62 124.0 $top

# XD1 to body_net carries no RF current, only the body divider's DC, so it takes a narrow metal 4
# path round the bank's side instead of a second wide strap.
stack 4 5 103.5 63.5
hline m4 63.5 102.78 121.1 0.6
vline m4 120.85 63.2 121.95 0.5
rect m4 120.6 121.45 125.3 121.95

# XD2 up to the top edge for Ld2 and Lp
rect m5 160.2 145.0 166.04 $top

# Body bias

# VB: body_net's pin to the p-well tap ring of cg_stage, and out to the left edge
vline m2 16.05 94.0 99.1 1.0
stack 2 4 16.05 98.8
hline m4 98.8 0.0 55.6 0.6
stack 2 4 55.3 98.8
vline m2 55.3 98.6 110.45 0.6
via via1 55.3 110.2

# Bias lines

# VG1: from the bank's CG1 top plate over the channel on metal 5 to cg_stage's gate pin. The plate's
# metal 4 starts 4 um right of the bank's VG1 pin, so the via sits on the plate proper.
via via4 161.0 95.3
hline m5 95.3 48.1 161.8 1.6
vline m2 48.9 95.0 100.6 0.6
stack 2 5 48.9 95.3

# VG1R: cg_stage's replica line leaves its right edge on metal 3 and comes down into the bank's
# track from above, all on metal 3.
hline m3 131.0 80.74 124.4 0.6
vline m3 124.1 117.6 131.3 0.5
hline m3 117.8 123.85 165.95 0.4
vline m3 165.7 101.0 117.8 0.5

# VG2: from the link above cg_stage's CG2 top plate out of its right edge, down the gap on metal 5,
# and over the bank
hline m4 123.0 95.0 119.22 1.0
via via4 118.5 123.0
rect m5 117.7 122.2 123.3 123.8
rect m5 121.7 107.7 123.3 123.8
rect m5 121.7 107.7 141.02 109.3
via via4 140.3 108.5
vline m4 140.3 98.3 108.5 0.5
via via3 140.3 98.3

# VG3 and VG4: up from the bank's tracks, along the gap under cs_stage, then into cs_stage
via via3 153.5 99.7
vline m4 153.5 99.7 114.75 0.5
hline m4 114.5 153.25 174.67 0.5
via via3 174.42 114.5
vline m3 174.42 114.5 122.7 0.4
via via2 174.42 122.5

via via3 152.3 99.0
vline m4 152.3 99.0 116.25 0.5
hline m4 116.0 152.05 188.3 0.5
vline m4 188.0 115.75 125.2 0.6

# VG6: down out of the bank on metal 3, along under it on metal 4, up into sf_buffer's Cg6 plate
rect via2 156.85 83.06 157.13 83.34
rect m3 156.825 83.035 157.155 83.365
vline m3 156.99 76.3 83.2 0.4
via via3 156.99 76.5
hline m4 76.5 156.79 214.72 0.6
via via4 214.0 76.5
vline m5 214.0 75.7 82.8 1.6
via via4 214.0 82.0

# IBIAS: down from the bank's input to the bottom edge
via via3 128.2 97.6
vline m4 128.2 76.3 97.6 0.5
stack 2 4 128.2 76.5

# Control lines into the bank
# The bank's FAST pin sits 0.74 um from CG1's bottom plate, closer than the 1.2 um that any
# metal 3 must keep from it, so FAST leaves on metal 2 under CG1 to the bank's right edge. From
# there it rises beside the bank and drops into cs_stage's fast-charge switch.
hline m2 84.59 157.77 183.6 0.4
via via2 183.4 84.59
vline m3 183.4 84.59 117.6 0.4
stack 3 5 183.4 117.6
hline m5 117.6 171.0 184.2 1.6
stack 3 5 171.825 117.6
vline m3 171.825 117.6 123.4 0.4
via via2 171.825 123.335

# Control channel between ctrl_buf and body_net: one metal 3 line for each output, metal 2 drops
# into body_net's pins and ctrl_buf's stubs, metal 4 risers into the bank.
proc control {y from to rise drops {riser 0}} {
    hline m3 $y [expr {$from - 0.3}] [expr {$to + 0.3}]
    vline m2 $rise 40.0 [expr {$y + 0.2}] 0.6
    via via2 $rise $y
    foreach x $drops {
        vline m2 $x [expr {$y - 0.2}] 46.5 0.6
        via via2 $x $y
    }
    if {$riser} {
        via via3 $riser $y
    }
}
control 41.6 51.0 135.3 $pds_rise {51.0} 135.3
control 42.8 56.0 183.4 $fast_rise {56.0}
control 44.0 81.3 142.36 $fastb_rise {81.3} 142.36
control 45.2 $pdsb_rise 137.7 $pdsb_rise {88.3} 137.7
rect m2 50.7 41.3 [expr {$pds_rise + 0.3}] 41.9

vline m4 135.3 41.6 99.7 0.4
via via3 135.3 99.7
vline m4 137.7 45.2 101.945 0.4
stack 2 4 137.7 101.945
vline m4 142.36 44.0 101.96 0.4
stack 2 4 142.36 101.96
vline m3 183.4 42.8 84.59 0.4

# Supplies

# VSS: cg_stage's outer ring to body_net's ring
vline m2 51.3 93.0 106.0 0.6
via via1 51.3 93.2
via via1 51.3 105.8

# VSS: bank rail to sf_buffer, cs_stage's Cg4 plate to sf_buffer
rect m2 180.0 78.2 205.0 79.4
rect m3 198.0 125.0 205.0 126.5
via via2 204.5 125.75

# VDD: cg_stage down to body_net, and across to the bank's top rail
vline m2 114.5 69.2 102.0 0.6
hline m2 69.5 104.5 114.8 0.6
hline m2 99.5 114.2 124.8 0.6
vline m2 124.5 99.2 113.45 0.6
hline m2 113.2 124.2 126.6 0.5

# VDD: bank's top rail and cs_stage's Rd2 bar to sf_buffer
hline m2 113.2 182.5 201.1 0.5
vline m2 200.8 112.95 140.3 0.6
hline m2 140.0 200.5 204.5 0.6
vline m2 163.1 144.0 147.8 0.6
hline m2 147.5 162.8 205.0 0.6
vline m2 204.7 144.8 147.8 0.6

# VSS: a trunk along the bottom edge, up body_net's bypass column and across ctrl_buf's rail, and up
# beside the bank to its rail
hline m4 [expr {$bottom + 0.8}] 13.2 187.75 1.6
rect m4 13.2 $bottom 14.57 47.5
stack 1 4 13.885 [expr {$ctrl_y + 0.45}]
via via3 187.0 [expr {$bottom + 0.8}]
vline m3 187.0 [expr {$bottom + 0.3}] 79.4 1.5
via via2 187.0 78.8

# VDD: down from body_net to the bottom edge, ctrl_buf's top rail across on metal 3
vline m2 107.3 $bottom 69.8 0.6
via via1 [expr {$ctrl_x + 0.6}] [expr {$ctrl_top - 0.9}]
vline m2 [expr {$ctrl_x + 0.6}] [expr {$ctrl_top - 0.9}] 40.7 0.5
via via2 [expr {$ctrl_x + 0.6}] 40.5
hline m3 40.5 [expr {$ctrl_x + 0.35}] 107.6 0.4
via via2 107.3 40.5

# PD, FC, READY_SEQ, READY, PDS and IBIAS down to the bottom edge. PDS comes down past ctrl_buf's
# right end, between the VDD line and IBIAS.
foreach pin [list $pd_pin $fc_pin $ready_seq_pin $ready_pin] {
    rect m2 [lindex $pin 0] $bottom [lindex $pin 1] [expr {$ctrl_y + 1.0}]
}
vline m2 117.0 $bottom 41.8 0.6
via via2 117.0 41.6
vline m2 128.2 $bottom 76.7 0.6

# Ports on metal in the top cell
port_on RFIN metal5 0.0 113.5 2.6 133.5
port_on OUT metal5 251.0 117.3 $right 131.3
port_on XS metal5 0.0 100.5 2.0 102.5
port_on XD1 metal5 120.0 [expr {$top - 1.0}] 124.0 $top
port_on XD2 metal5 160.2 [expr {$top - 1.0}] 166.04 $top
port_on XG5 metal5 205.7 [expr {$top - 1.0}] 220.1 $top
port_on VB metal4 0.0 98.5 1.0 99.1
port_on IBIAS metal2 127.9 $bottom 128.5 [expr {$bottom + 1.0}]
port_on PD metal2 [lindex $pd_pin 0] $bottom [lindex $pd_pin 1] [expr {$bottom + 1.0}]
port_on FC metal2 [lindex $fc_pin 0] $bottom [lindex $fc_pin 1] [expr {$bottom + 1.0}]
port_on READY_SEQ metal2 [lindex $ready_seq_pin 0] $bottom [lindex $ready_seq_pin 1] [expr {$bottom + 1.0}]
port_on READY metal2 [lindex $ready_pin 0] $bottom [lindex $ready_pin 1] [expr {$bottom + 1.0}]
port_on PDS metal2 116.7 $bottom 117.3 [expr {$bottom + 1.0}]
port_on VDD metal2 107.0 $bottom 107.6 [expr {$bottom + 1.0}]
port_on VSS metal4 13.2 $bottom 14.57 [expr {$bottom + 1.0}]

select top cell
gds write build/gds/sielo_core.gds
quit -noprompt
