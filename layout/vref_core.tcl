# Reference core layout

# Sizes and counts of the core schematic
# Every mirror group must have an even count.
set unit_p {w 10 l 20}
set unit_n {w 1 l 20}
set diode_p {w 3.33 l 20}
set diode_n {w 0.5 l 20}
set count_p {MP1 4 MP2 2 MP3 4 MP4 4 MP5 2}
set count_n {MN1 16 MN2 2 MN3 8 MN4 4 MN5 2}
# Devices in series in each unit, from the rail to the drain
set stack_p {MP1 {up up up} MP2 {up up up} MP3 dp MP4 {up up up} MP5 {up up up}}
set stack_n {MN1 {un un} MN2 {un un} MN3 dn MN4 {un un} MN5 {un un}}
set m4n {w 2 l 20}
set m3n {w 8 l 4}
set m4p {w 8 l 4}
set m3p {w 1 l 20}
set r_unit 100
set r_count {R1 12 R2 17 R3 10 R4 1}
set r_trim {R1 0 R2 60 R3 10 R4 0}
# VRT sits r1_tap pieces of R1 above VSS.
set r1_tap 4
set rf_count 10
set rz_count 2
set rs_count 1
set sink {w 4 l 4}
set n_ibref 2
set n_ibout 2
set msu {w 1 l 20}
set n_msu 5
set msc {w 1 l 4}
set msd {w 4 l 1}
set mse {w 8 l 1}
set ms1 {w 8 l 2}
set ms2 {w 8 l 2}
set n_ms2 4
set msb {w 1 l 20}
set msk {w 4 l 1}
set msp1 {w 3 l 4}
set msn1 {w 7.2 l 20}
set n_msn1 3
set sense_n {w 0.5 l 20}
set mrp {w 1 l 20}
set mrn {w 1 l 8}
set mtp {w 1 l 16}
set mts {w 1.5 l 2.5}
set mth {w 1 l 6}
set mbd {w 1 l 16}
set logic {w 1 l 1}
set pull {w 1 l 8}

# Capacitors from the bottom edge up: name, side, plates
set caps {CF 50 BNF VSS CV 50 VREF VSS C2 100 C2TOP VDD C1 120 C1TOP VSS CK 6 CLAMP VDD CH 20 HOLDP VDD}

# Nets of each group
set drain_p {MP1 VRN MP2 D4N MP3 GPN MP4 VREF MP5 BN}
set drain_n {MN1 VRP MN2 D4P MN3 GNP MN4 VREF MN5 BN}
set chain_nets {R1 {VRN VSS} R2 {VDD VRP} R3 {VREF VSS} R4 {S3N VSS} RF {BN BNF} RZ1 {D4N C1TOP} RZ2 {D4P C2TOP} RS2 {KS VSS}}

# Kit geometry of a device turned by 90 degrees
# Gate strips and guard rings sit this far beyond the channel edge, and the
# source and drain strips this far beyond the gate end.
array set gate_gap {n 0.275 p 0.32}
array set ring_gap {n 0.785 p 0.83}
set end_gap 0.145
set res_end 1.0
set res_pitch 1.17

# Resistor chains run left to right (1) or right to left (-1), ending at their trim.
set r_turn {R1 1 R2 -1 R3 1 R4 1 RF 1 RZ1 1 RZ2 1 RS2 1}

# Wiring grid
# Devices reach horizontal metal2 tracks by vertical metal1 stubs, and the tracks
# reach vertical metal3 trunks in a channel on the left.
set pitch 0.8
set trunk_nets {VSS VDD VREF IBREF IBOUT HOLD VRN VRP GPN GNP D4N D4P BN BNF S3N KS VRT PRDY NRDY NBAD CLAMP HOLDP C1TOP C2TOP}
set ports {VDD VSS VREF IBREF IBOUT HOLD}

drc off
units microns
snap internal
cellname rename (UNNAMED) vref_core
load vref_core

# Helpers for paint
proc grid {v} { return [expr {round($v * 200.0) / 200.0}] }

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

proc via {n x y} {
    set h [dict get {1 0.135 2 0.145 3 0.165} $n]
    box values [grid [expr {$x - $h}]] [grid [expr {$y - $h}]] [grid [expr {$x + $h}]] [grid [expr {$y + $h}]]
    kit via${n}_draw
}

# The kit's drawing helpers read the box in internal units.
proc kit {helper} {
    units internal
    sky130::$helper
    units microns
}

# Draw one generated device and keep its cell
proc proto {key device type params} {
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$device proto_$key {*}$params
    set def [instance list celldef proto_$key]
    select cell proto_$key
    delete
    set ::turn($key) [expr {$type eq "r" ? 0 : 90}]
    getcell $def $::turn($key) child 0 0 parent 0 0
    set bb [select bbox]
    delete
    set ::def($key) $def
    set ::kind($key) $type
    set ::size($key) [dict create w [dict get $params w] l [dict get $params l] \
        hw [lindex $bb 2] hh [lindex $bb 3] guard [dict get $params guard]]
}

proc geo {key item} { return [dict get $::size($key) $item] }

proc place {key name x y} {
    getcell $::def($key) $::turn($key) child 0 0 parent [grid $x] [grid $y]
    identify $name
}

# Device prototypes
set mos_p {nf 1 m 1 guard 0}
set mos_g {nf 1 m 1 guard 1 viagb 100}
proto up pfet_01v8 p [concat $unit_p $mos_p]
proto un nfet_01v8 n [concat $unit_n $mos_p]
proto dp pfet_01v8 p [concat $diode_p $mos_p]
proto dn nfet_01v8 n [concat $diode_n $mos_p]
proto m4n nfet_01v8 n [concat $m4n $mos_g]
proto m3n nfet_01v8 n [concat $m3n $mos_g]
proto m4p pfet_01v8 p [concat $m4p $mos_g]
proto m3p pfet_01v8_lvt p [concat $m3p $mos_g]
proto sink nfet_01v8 n [concat $sink $mos_g]
proto msu pfet_01v8 p [concat $msu $mos_g]
proto msc nfet_01v8 n [concat $msc $mos_g]
proto msd nfet_01v8 n [concat $msd $mos_g]
proto mse pfet_01v8 p [concat $mse $mos_g]
proto ms1 nfet_01v8 n [concat $ms1 $mos_g]
proto ms2 nfet_01v8 n [concat $ms2 $mos_g]
proto msb nfet_01v8 n [concat $msb $mos_g]
proto msk pfet_01v8 p [concat $msk $mos_g]
proto msp1 pfet_01v8 p [concat $msp1 $mos_g]
proto msn1 pfet_01v8 p [concat $msn1 $mos_g]
proto sn nfet_01v8 n [concat $sense_n $mos_g]
proto mrp pfet_01v8 p [concat $mrp $mos_g]
proto mrn nfet_01v8 n [concat $mrn $mos_g]
proto mtp pfet_01v8 p [concat $mtp $mos_g]
proto mts nfet_01v8 n [concat $mts $mos_g]
proto mth nfet_01v8 n [concat $mth $mos_g]
proto mbd nfet_01v8 n [concat $mbd $mos_g]
proto pullp pfet_01v8 p [concat $pull $mos_g]
proto ln nfet_01v8 n [concat $logic $mos_g]
proto lp pfet_01v8 p [concat $logic $mos_g]
proto lpv pfet_01v8_lvt p [concat $logic $mos_g]
proto pullv pfet_01v8_lvt p [concat $pull $mos_g]
proto pulln nfet_01v8 n [concat $pull $mos_g]
proto rseg res_high_po_0p69 r [list w 0.69 l $r_unit nx 1 guard 0]
foreach {r n} $r_trim {
    if {$n > 0} { proto trim$r res_high_po_0p69 r [list w 0.69 l $n nx 1 guard 0] }
}

# Channel trunks
set x 1.0
foreach net $trunk_nets {
    set wide [expr {$net in {VDD VSS} ? 2.0 : 0.5}]
    set trunk_x($net) [expr {$x + $wide / 2.0}]
    set trunk_w($net) $wide
    set trunk_lo($net) 1e9
    set trunk_hi($net) -1e9
    set x [expr {$x + $wide + 0.5}]
}
set x0 [expr {$x + 2.0}]

proc trunk_reach {net y} {
    set ::trunk_lo($net) [expr {min($::trunk_lo($net), $y)}]
    set ::trunk_hi($net) [expr {max($::trunk_hi($net), $y)}]
}

# Rows of devices
# A pin is a side (up or down), an x, a y from the row centre and a net.
proc row_begin {} {
    set ::devs {}
    set ::pins {}
    set ::lines {}
    set ::dummies {}
}

proc pin {side x y net} { lappend ::pins [list $side $x $y $net] }

# Add a device: top, bottom and gate nets, the side where its gate goes
proc dev {key name x top bottom gate {gside up} {dy 0}} {
    lappend ::devs [list $key $name $x $dy]
    set l [geo $key l]
    if {$::kind($key) eq "r"} {
        set e [expr {$l / 2.0 + $::res_end}]
    } else {
        set e [expr {$l / 2.0 + $::end_gap}]
    }
    pin up $x [expr {$dy + $e}] $top
    pin down $x [expr {$dy - $e}] $bottom
    if {$::kind($key) eq "r"} return
    set gx [expr {[geo $key w] / 2.0 + $::gate_gap($::kind($key))}]
    set gy [expr {$l / 2.0 - 0.3}]
    if {$gside eq "up"} { pin up [expr {$x + $gx}] [expr {$dy + $gy}] $gate }
    if {$gside eq "down"} { pin down [expr {$x - $gx}] [expr {$dy - $gy}] $gate }
    if {$gside eq "line"} { lappend ::lines [list [expr {$x + $gx}] $gate] }
    if {[geo $key guard]} {
        set rail [expr {$::kind($key) eq "p" ? "VDD" : "VSS"}]
        pin down [expr {$x - [geo $key w] / 2.0 - $::ring_gap($::kind($key))}] $dy $rail
    }
}

# Add a dummy: all of it on the rail, taken from one side
proc dummy {key name x rail side outer} {
    lappend ::devs [list $key $name $x 0]
    lappend ::dummies [list $key $x $outer]
    set e [expr {[geo $key l] / 2.0 + $::end_gap}]
    pin $side $x [expr {$side eq "up" ? $e : -$e}] $rail
}

# Pack the intervals of one side into tracks, first fit from the left
proc pack {side} {
    set spans {}
    foreach p $::pins {
        lassign $p s x y net
        if {$s ne $side} continue
        if {![info exists lo($net)]} { set lo($net) $x; set hi($net) $x }
        set lo($net) [expr {min($lo($net), $x)}]
        set hi($net) [expr {max($hi($net), $x)}]
    }
    foreach net [array names lo] {
        if {$net in $::trunk_nets} { set lo($net) $::trunk_x($net) }
        lappend spans [list [expr {$lo($net) - 0.3}] [expr {$hi($net) + 0.3}] $net]
    }
    set ends {}
    set result {}
    foreach span [lsort -real -index 0 $spans] {
        lassign $span a b net
        set k 0
        while {$k < [llength $ends] && [lindex $ends $k] > $a - 0.6} { incr k }
        if {$k == [llength $ends]} { lappend ends $b } else { lset ends $k $b }
        lappend result [list $net $k $a $b]
    }
    return [list [llength $ends] $result]
}

# Place and wire the row above ybase, and return its extents
proc row_end {ybase {gap_below 0.4} {gap_above 0.4}} {
    set bot 1e9
    set top -1e9
    foreach d $::devs {
        lassign $d key name x dy
        set bot [expr {min($bot, $dy - [geo $key hh])}]
        set top [expr {max($top, $dy + [geo $key hh])}]
    }
    foreach p $::pins {
        lassign $p side x y net
        set sides($net,$side) 1
        if {[info exists sides($net,up)] && [info exists sides($net,down)] && $net ni $::trunk_nets} {
            error "row: net $net without a trunk reaches both sides"
        }
    }
    lassign [pack down] n_down tracks_down
    lassign [pack up] n_up tracks_up
    set yc [expr {$ybase + $n_down * $::pitch + $gap_below + 0.2 - $bot}]
    foreach d $::devs {
        lassign $d key name x dy
        place $key $name $x [expr {$yc + $dy}]
    }
    foreach d $::dummies {
        lassign $d key x outer
        set gx [expr {[geo $key w] / 2.0 + $::gate_gap($::kind($key))}]
        set e [expr {[geo $key l] / 2.0 + $::end_gap}]
        set xg [expr {$x + $outer * $gx}]
        rect m1 [expr {$xg - 0.115}] [expr {$yc - $e - 0.115}] [expr {$xg + 0.115}] [expr {$yc + $e + 0.115}]
        rect m1 [expr {min($x, $xg)}] [expr {$yc - $e - 0.115}] [expr {max($x, $xg)}] [expr {$yc - $e + 0.115}]
        rect m1 [expr {min($x, $xg)}] [expr {$yc + $e - 0.115}] [expr {max($x, $xg)}] [expr {$yc + $e + 0.115}]
    }
    foreach {side tracks sign edge gap} [list down $tracks_down -1 $bot $gap_below up $tracks_up 1 $top $gap_above] {
        foreach t $tracks {
            lassign $t net k a b
            set y [expr {$yc + $edge + $sign * ($gap + 0.6 + $k * $::pitch)}]
            set ty($side,$net) $y
            set at($side,$net) [list [expr {$a + 0.4}] $y]
            rect m2 $a [expr {$y - 0.15}] $b [expr {$y + 0.15}]
            if {$net in $::trunk_nets} {
                via 2 $::trunk_x($net) $y
                trunk_reach $net $y
            }
        }
    }
    foreach p $::pins {
        lassign $p side x y net
        set y0 [expr {$yc + $y}]
        set y1 $ty($side,$net)
        rect m1 [expr {$x - 0.13}] [expr {min($y0, $y1)}] [expr {$x + 0.13}] [expr {max($y0, $y1)}]
        via 1 $x $y1
    }
    foreach line $::lines {
        lassign $line x net
        lappend line_x($net) $x
    }
    foreach net [array names line_x] {
        set xs [lsort -real $line_x($net)]
        rect m2 [expr {$::trunk_x($net) - 0.3}] [expr {$yc - 0.15}] [expr {[lindex $xs end] + 0.3}] [expr {$yc + 0.15}]
        via 2 $::trunk_x($net) $yc
        trunk_reach $net $yc
        foreach x $xs { via 1 $x $yc }
    }
    set ymax [expr {$yc + $top + $gap_above + 0.2 + $n_up * $::pitch}]
    return [dict create yc $yc bot [expr {$yc + $bot}] top [expr {$yc + $top}] ymax $ymax tracks [array get ty] spans [array get at]]
}

# Spread groups evenly over a sequence, by largest deficit
proc spread {counts} {
    set total 0
    foreach {g n} $counts { incr total $n; set done($g) 0 }
    set out {}
    for {set i 1} {$i <= $total} {incr i} {
        set best {}
        set most -1e9
        foreach {g n} $counts {
            set d [expr {double($n) * $i / $total - $done($g)}]
            if {$d > $most + 1e-9} { set best $g; set most $d }
        }
        incr done($best)
        lappend out $best
    }
    return $out
}

# Mirror row pair
# The top row takes half of each group and the bottom row is the top row
# reversed, so every group is point-symmetric about the centre of the pair.
# A unit is a stack of devices in series side by side, each turning so that its
# inner nets stay on one side. The drain faces the outer tracks, and the rail
# takes the inner tracks where a stack has an odd count and the outer ones otherwise.
proc mirror_pair {key counts stacks drains rail gate ybase} {
    set half {}
    foreach {g n} $counts {
        if {$n % 2} { error "mirror: $g has an odd count $n, so it cannot be point-symmetric" }
        lappend half $g [expr {$n / 2}]
    }
    set top_slots [spread $half]
    puts "vref_core: mirror $key, top row [join $top_slots { }]"

    # List the devices of the top row
    # Neighbours share their gate strips, so each centre sits half of both widths and two gate gaps on.
    set gap $::gate_gap($::kind($key))
    set p [expr {[geo $key w] + 2 * $gap}]
    set xfirst [expr {$::x0 + [geo $key hw] + 1.5 + $p + 0.6}]
    set x $xfirst
    set w_before {}
    set units(top) {}
    foreach g $top_slots {
        set n [incr seen($g)]
        set stack [dict get $stacks $g]
        for {set j 0} {$j < [llength $stack]} {incr j} {
            set k [lindex $stack $j]
            if {$w_before ne ""} { set x [expr {$x + ($w_before + [geo $k w]) / 2.0 + 2 * $gap}] }
            set w_before [geo $k w]
            lappend units(top) [list $k $g $n $j [llength $stack] $x]
        }
    }
    set xlast $x

    # Mirror the top row into the bottom row
    set units(bottom) {}
    foreach u [lreverse $units(top)] {
        lassign $u k g n j m x
        lappend units(bottom) [list $k $g [expr {$n + [dict get $half $g]}] $j $m [expr {$xfirst + $xlast - $x}]]
    }

    foreach row {bottom top} {
        row_begin
        set inner [expr {$row eq "top" ? "down" : "up"}]
        set outer [expr {$row eq "top" ? "up" : "down"}]
        dummy $key ${key}_${row}_dummy_left [expr {$xfirst - $p - 0.6}] $rail $inner -1
        dummy $key ${key}_${row}_dummy_right [expr {$xlast + $p + 0.6}] $rail $inner 1
        foreach u $units($row) {
            lassign $u k g n j m x
            set nodes [list $rail]
            for {set i 1} {$i < $m} {incr i} { lappend nodes ${g}_${n}_$i }
            lappend nodes [dict get $drains $g]
            set a [lindex $nodes $j]
            set b [lindex $nodes [expr {$j + 1}]]
            set a_side [expr {($m - $j) % 2 ? $inner : $outer}]
            set name [expr {$m > 1 ? "${g}_${n}_$j" : "${g}_$n"}]
            if {$a_side eq "down"} {
                dev $k $name $x $b $a $gate line
            } else {
                dev $k $name $x $a $b $gate line
            }
        }
        if {$row eq "bottom"} {
            set r($row) [row_end $ybase 2.5 0.4]
            set ybase [expr {[dict get $r($row) ymax] + 1.2}]
        } else {
            set r($row) [row_end $ybase 0.4 2.5]
        }
    }
    set x1 [expr {$xfirst - $p - 0.6 - [geo $key hw] - 1.2}]
    set x2 [expr {$xlast + $p + 0.6 + [geo $key hw] + 1.2}]
    set y1 [expr {[dict get $r(bottom) bot] - 1.2}]
    set y2 [expr {[dict get $r(top) top] + 1.2}]
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    if {$::kind($key) eq "p"} { kit nwell_draw } else { kit subconn_guard_draw }
    # A tap strip between the rows keeps every source and drain within the latch-up distance of a tap.
    set t [expr {$::kind($key) eq "p" ? "n" : "p"}]
    set y [expr {[dict get $r(bottom) ymax] + 0.6}]
    rect ${t}sd $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect li $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    rect ${t}sc [expr {$x1 + 0.6}] [expr {$y - 0.085}] [expr {$x2 - 0.6}] [expr {$y + 0.085}]
    foreach row {bottom top} side {up down} {
        set y [dict get [dict get $r($row) tracks] $side,$rail]
        box values [grid [expr {$x1 - 0.085}]] [grid [expr {$y - 0.6}]] [grid [expr {$x1 + 0.085}]] [grid [expr {$y + 0.6}]]
        kit mcon_draw
        via 1 $x1 $y
    }
    return [list [dict get $r(top) ymax] $x2]
}

# Start-up and bias sinks, at the bottom edge
puts "vref_core: start-up and bias sinks"
set ybase 0
row_begin
set x [expr {$x0 + 2}]
proc step {key {gap 0.6}} {
    set ::x [expr {$::x + [geo $key hw]}]
    set here $::x
    set ::x [expr {$::x + [geo $key hw] + $gap}]
    return $here
}

# Add a series stack from low up to high, its inner nets inner_1, inner_2 and on
# Each device turns, so that every inner net stays on one side of the row.
proc series {key name count low high inner gate {gside up}} {
    set below $low
    for {set k 0} {$k < $count} {incr k} {
        set above [expr {$k == $count - 1 ? $high : "${inner}_[expr {$k + 1}]"}]
        if {$k % 2 == 0} {
            dev $key ${name}_$k [step $key 1.5] $above $below $gate $gside
        } else {
            dev $key ${name}_$k [step $key 1.5] $below $above $gate $gside
        }
        set below $above
    }
}
dev sink MB [step sink] BN VSS BN
for {set k 0} {$k < $n_ibref} {incr k} { dev sink MBR_$k [step sink] IBREF VSS BNF }
for {set k 0} {$k < $n_ibout} {incr k} { dev sink MBO_$k [step sink] IBOUT VSS BNF }
dev msb MSB [step msb] BN VDD SU
dev msd MSD3 [step msd] SUY VSS NRDY
dev msd MSD2 [step msd] SUY SUX PRDY
dev msd MSD1 [step msd] SU SUX VRN
dev msc MSC1 [step msc] SU SUC SU
dev msc MSC2 [step msc] VSS SUC SUC down
for {set k 0} {$k < $n_ms2} {incr k} { dev ms2 MS2_$k [step ms2] D4P KS SUC down }
dev ms1 MS1 [step ms1 2.0] D4N SUK SU
dev msk MSK [step msk 1.5] SUE SUK NRDY
dev mse MSE [step mse 1.5] SUE VDD VRP
# The pull-up stack runs from VDD up through SUP_1 .. SUP_4 to SU.
series msu MSU $n_msu VDD SU SUP VSS down
set width [expr {$x - $x0}]
set r [row_end $ybase]
set ybase [dict get $r ymax]
set local_at {}
foreach key {up,SU down,SUC down,SUX up,SUE up,SUY down,SUK} {
    lappend local_at [lindex [split $key ,] 1] [dict get [dict get $r spans] $key]
}

# Generator sense
puts "vref_core: generator sense"
row_begin
set x [expr {$x0 + 2}]
dev sn MSP2 [step sn] PRDY PRDS GNP
dev sn MSP3 [step sn] VSS PRDS GNP
# MSN1 runs from VDD up through MSN1_1 and MSN1_2 to NBAD.
series msn1 MSN1 $n_msn1 VDD NBAD MSN1 GPN
dev pullp MSN3 [step pullp 1.5] NBAD VDD VRP
dev lpv MSI1 [step lpv 1.5] NRDY VDD NBAD
dev ln MSI2 [step ln] NRDY VSS NBAD
set width [expr {max($width, $x - $x0)}]
set r [row_end $ybase]
set ybase [dict get $r ymax]

# Headroom and saturation sense, bound of D4N, release delay and output hold
# Each series stack turns at every device, so that its inner nets stay on one side.
puts "vref_core: headroom and saturation sense, bound of D4N, release delay and hold"
row_begin
set x [expr {$x0 + 2}]
dev mrp MRP [step mrp 1.5] RD VDD GPN
dev mrn MRN [step mrn] RD S3N D4N
dev lp MBN1 [step lp 1.5] VDD WINDP RD
dev lp MBN2 [step lp 1.5] WIND WINDP SAT
dev ln MBN3 [step ln] WIND VSS RD
dev ln MBN4 [step ln] WIND VSS SAT
dev mbd MBD [step mbd] D4N VSS WIND
dev pullv MHA [step pullv 1.5] CLAMP VDD PRDY
dev pullv MHB [step pullv 1.5] CLAMP VDD NRDY
dev pullv MHC [step pullv 1.5] CLAMP VDD RD
dev mtp MTP [step mtp 1.5] SAT VDD VRP
dev mts MTS [step mts] SAT GPN D4N
dev mth MTH [step mth] SAT SATH D4N
dev ln MTW [step ln] GPN SATH CLAMP
dev lp MHT [step lp 1.5] CLAMP VDD SAT
dev ln MHD6 [step ln] CLAMP CLV SAT
dev ln MHD5 [step ln] CLW CLV RD
dev ln MHD1 [step ln] CLW CLX NRDY
dev ln MHD2 [step ln] CLY CLX PRDY
dev sn MHD3 [step sn] CLY CLZ GNP
dev sn MHD4 [step sn] VSS CLZ GNP
dev lpv MCP [step lpv 1.5] FREE VDD CLAMP
dev ln MCN [step ln] FREE VSS CLAMP
dev pullv MHU [step pullv 1.5] HOLDP VDD FREE
dev ln MHE [step ln] HOLDP HOLDY FREE
dev sn MHS1 [step sn] HOLDZ HOLDY GNP
dev sn MHS2 [step sn] HOLDZ VSS GNP
dev lp MHP1 [step lp 1.5] RDY VDD HOLDP
dev ln MHN1 [step ln] RDY VSS HOLDP
dev lpv MHP2 [step lpv 1.5] HOLD VDD RDY
dev ln MHN2 [step ln] HOLD VSS RDY
set width [expr {max($width, $x - $x0)}]
set r [row_end $ybase]
set ybase [dict get $r ymax]
foreach key {up,RD up,SAT up,WIND down,CLV up,CLW up,CLY down,CLX down,CLZ up,FREE down,HOLDY up,HOLDZ up,RDY} {
    lappend local_at [lindex [split $key ,] 1] [dict get [dict get $r spans] $key]
}

# CTAT devices of the PMOS generator, beside its mirror
# MSP1 copies M4P for the PMOS sense, so it sits beside it.
puts "vref_core: M4P, M3P and MSP1"
row_begin
set x [expr {$x0 + 2}]
dev m4p M4P [step m4p 1.5] D4P VDD VRP
dev msp1 MSP1 [step msp1 1.5] PRDY VDD VRP
dev m3p M3P [step m3p 1.5] GNP VDD D4P
set r [row_end $ybase]
set ybase [dict get $r ymax]

# NMOS mirror on GNP, then PMOS mirror on GPN
lassign [mirror_pair un $count_n $stack_n $drain_n VSS GNP $ybase] ybase xr
set width [expr {max($width, $xr - $x0)}]
lassign [mirror_pair up $count_p $stack_p $drain_p VDD GPN [expr {$ybase + 1}]] ybase xr
set width [expr {max($width, $xr - $x0)}]

# CTAT devices of the NMOS generator, beside its mirror
# MSN2 senses V_Gn as M4N does, so it sits beside it.
puts "vref_core: M4N, MSN2 and M3N"
row_begin
set x [expr {$x0 + 2}]
dev m4n M4N [step m4n] D4N VSS VRN
dev pulln MSN2 [step pulln] NBAD VSS VRN
dev m3n M3N [step m3n] GPN S3N D4N
set r [row_end [expr {$ybase + 1}]]
set ybase [dict get $r ymax]

# Resistor array
# The 100 um segments are interleaved so that each resistor's centroid lies at the
# centre slot, with a dummy at each end and the trim segments beyond the dummies.
# RF, RZ1, RZ2 and RS2 are not matched, and their segments sit beyond the trims on the right.
set half {}
set odd {}
set total 0
foreach {r n} $r_count {
    lappend half $r [expr {$n / 2}]
    if {$n % 2} { lappend odd $r }
    incr total $n
}
# Two odd segments sit side by side at the centre, so each of those two centroids lies half a slot off.
if {[llength $odd] > 2} { error "resistor array: more than two resistors with an odd segment count" }
set side [spread $half]
set slots [concat [lreverse $side] $odd $side]
puts "vref_core: resistor array [join $slots { }]"
set trims_left {}
set trims_right {}
foreach {r n} $r_count {
    if {[dict get $r_trim $r] == 0} continue
    if {[dict get $r_turn $r] < 0} { lappend trims_left trim$r } else { lappend trims_right trim$r }
}
set order [concat $trims_left DUMMY $slots DUMMY $trims_right [lrepeat $rf_count RF] [lrepeat $rz_count RZ1] [lrepeat $rz_count RZ2] [lrepeat $rs_count RS2]]
row_begin
set k 0
foreach r $order {
    set x [expr {$x0 + 2 + $k * $res_pitch}]
    if {$r eq "DUMMY"} {
        dev rseg RD_$k $x VSS VSS {}
    } elseif {[string match trim* $r]} {
        set trim_x([string range $r 4 end]) $x
    } else {
        lappend at($r) $x
    }
    incr k
}
# Each chain runs through its slots in order and ends in its trim segment.
# The pieces turn at each end, so a piece joins its neighbours on alternate sides.
foreach {r n} [concat $r_count RF $rf_count RZ1 $rz_count RZ2 $rz_count RS2 $rs_count] {
    lassign [dict get $chain_nets $r] first last
    set xsorted [lsort -real $at($r)]
    if {[dict get $r_turn $r] < 0} { set xsorted [lreverse $xsorted] }
    set pieces {}
    foreach x $xsorted { lappend pieces [list rseg $x 0] }
    set tl [dict get [concat $r_trim RF 0 RZ1 0 RZ2 0 RS2 0] $r]
    if {$tl > 0} { lappend pieces [list trim$r $trim_x($r) [expr {($tl - $r_unit) / 2.0}]] }
    set m [llength $pieces]
    set nodes [list $first]
    for {set j 1} {$j < $m} {incr j} {
        if {$r eq "R1" && $j == $m - $r1_tap} { lappend nodes VRT } else { lappend nodes ${r}_$j }
    }
    lappend nodes $last
    set j 0
    foreach piece $pieces {
        lassign $piece key x dy
        set a [lindex $nodes $j]
        set b [lindex $nodes [expr {$j + 1}]]
        if {$j % 2 == 0} { dev $key ${r}_$j $x $b $a {} up $dy } else { dev $key ${r}_$j $x $a $b {} up $dy }
        incr j
    }
}
set r [row_end [expr {$ybase + 1}]]
set ybase [dict get $r ymax]

# Capacitors beside the transistor stack
# Both plates leave on metal4 lines over the stack to the channel.
proc cap {name side top bottom x y} {
    # The generator stops at 30 um a side unless told otherwise, and the rules set no maximum.
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 proto_$name w $side l $side wmax $side lmax $side
    set def [instance list celldef proto_$name]
    select cell proto_$name
    delete
    getcell $def 0 child 0 0 parent [grid $x] [grid $y]
    identify $name
    set left [expr {$x - $side / 2.0}]
    rect m4 [expr {$::trunk_x($top) - 0.3}] [expr {$y - 0.3}] [expr {$left + 2}] [expr {$y + 0.3}]
    via 3 $::trunk_x($top) $y
    trunk_reach $top $y
    set yb [expr {$y - $side / 4.0}]
    rect m3 [expr {$left - 4}] [expr {$yb - 0.4}] [expr {$left}] [expr {$yb + 0.4}]
    via 3 [expr {$left - 3.6}] $yb
    rect m4 [expr {$::trunk_x($bottom) - 0.3}] [expr {$yb - 0.3}] [expr {$left - 3.4}] [expr {$yb + 0.3}]
    via 3 $::trunk_x($bottom) $yb
    trunk_reach $bottom $yb
}
puts "vref_core: capacitors"
set xc [expr {$x0 + $width + 6}]
set y 2
foreach {name side top bottom} $caps {
    cap $name $side $top $bottom [expr {$xc + $side / 2.0}] [expr {$y + $side / 2.0}]
    set y [expr {$y + $side + 6}]
}

# Trunks and labels
foreach net $trunk_nets {
    set x $trunk_x($net)
    set h [expr {$trunk_w($net) / 2.0}]
    rect m3 [expr {$x - $h}] [expr {$trunk_lo($net) - 0.5}] [expr {$x + $h}] [expr {$trunk_hi($net) + 0.5}]
    set y [grid [expr {$trunk_hi($net) + 0.3}]]
    box values [grid $x] $y [grid $x] $y
    label $net c m3
    if {$net in $ports} { port make }
}
foreach {net spot} $local_at {
    lassign $spot x y
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $net c m2
}

select top cell
lassign [select bbox] x1 y1 x2 y2
puts [format "vref_core: %.1f x %.1f um" [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
file mkdir build/layout
gds write build/layout/vref_core.gds
quit -noprompt
