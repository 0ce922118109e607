# Ring core of octophase, drawn with the kit's device generators

# Magic ends with status 0 after an error in a script it was given, so the
# body below runs under catch and any error ends Magic with status 1.
if {![info exists core_body]} {
    set core_body 1
    if {[catch {source [info script]} problem]} {
        puts stderr "core.tcl: $problem"
        exit 1
    }
    quit -noprompt
}

set ipdir [expr {[info exists env(CORE_IP)] ? $env(CORE_IP) : "ip"}]
set gdsfile [expr {[info exists env(CORE_GDS)] ? $env(CORE_GDS) : "build/layout/core.gds"}]

# Sizes from the schematic

proc microns {value} {
    if {[regexp -nocase {^([0-9.]+(e[+-]?[0-9]+)?)u$} $value -> number]} {return [expr {double($number)}]}
    if {[string is double -strict $value]} {return [expr {$value * 1e6}]}
    error "size $value is not in um"
}

proc transistors {file cell} {
    set devices [dict create]
    set inside 0
    set stream [open $file]
    foreach line [split [read $stream] \n] {
        set line [lindex [split $line \$] 0]
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set inside [string equal $name $cell]
        } elseif {[regexp -nocase {^\s*\.ends} $line]} {
            set inside 0
        } elseif {$inside && [regexp -nocase {^\s*(x\S+)(\s+\S+){4}\s+(sg13_lv_[np]mos)\s+(.*)$} $line -> name - model rest]} {
            set size [dict create ng 1]
            foreach pair $rest {
                if {[regexp {^(\w+)=(\S+)$} $pair -> key value]} {dict set size [string tolower $key] $value}
            }
            dict set devices [string toupper $name] [dict create model $model \
                w [microns [dict get $size w]] l [microns [dict get $size l]] nf [dict get $size ng]]
        }
    }
    close $stream
    if {[dict size $devices] == 0} {error "no transistors of $cell in $file"}
    return $devices
}

set sizes [dict merge [transistors $ipdir/delay_cell.spice delay_cell] [transistors $ipdir/nand2.spice nand2] \
               [transistors $ipdir/core.spice core]]

proc size {inst} {
    global sizes
    if {![dict exists $sizes $inst]} {error "the schematic has no transistor $inst"}
    dict get $sizes $inst
}

# Drawing

proc snap {value} {expr {round($value * 200.0) / 200.0}}

proc rect {layer x0 y0 x1 y1} {
    box values [snap [expr {min($x0, $x1)}]] [snap [expr {min($y0, $y1)}]] \
        [snap [expr {max($x0, $x1)}]] [snap [expr {max($y0, $y1)}]]
    paint $layer
}

# Via cut only, enclosed by the wires that meet there
proc via {n x y} {
    rect via$n [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc port {layer x y name} {
    rect $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
    box values [snap $x] [snap $y] [snap $x] [snap $y]
    label $name c $layer
}

proc near {x list distance} {
    foreach item $list {if {abs($x - $item) < $distance} {return 1}}
    return 0
}

# Devices
# The geometry of each generated cell is read back, not assumed.

# A drain that drops to the channel gets one via at its inner end, since a
# full strap of metal 2 along the finger only adds capacitance.
proc generated {inst side} {
    global cache strapped
    set size [size $inst]
    dict with size {}
    if {($model eq "sg13_lv_pmos") != ($side > 0)} {error "$inst, a $model, is placed in the wrong row"}
    set strap [expr {[info exists strapped($inst)] ? 100 : ($side > 0 ? "+1" : "-1")}]
    set key [list $model $w $l $nf $side $strap]
    if {[info exists cache($key)]} {return $cache($key)}
    set cell [magic::gencell_makecell sg13g2::$model w [expr {double($w) / $nf}] l $l nf $nf \
                  topc [expr {$side < 0}] botc [expr {$side > 0}] viasrc $strap viadrn 0 viagate 0 guard 0 doports 0]
    set current [cellname list self]
    load $cell
    select top cell
    set whole [box values]
    set shape [dict create nf $nf l $l]
    foreach {name layer} [list diffusion [expr {$side > 0 ? "pdiff" : "ndiff"}] gate [expr {$side > 0 ? "pfet" : "nfet"}] \
                              contact polycont strap m2] {
        box values {*}$whole
        select area $layer
        dict set shape $name [select bbox]
    }
    select clear
    load $current
    set cache($key) [list $cell $shape]
}

# Side 1 is the PMOS row, -1 the NMOS row
proc extent {inst side key} {
    set shape [lindex [generated $inst $side] 1]
    lassign [dict get $shape diffusion] x0 - x1 -
    lassign [dict get $shape gate] - y0 - y1
    lassign [dict get $shape contact] - c0 - c1
    set outer [expr {$side > 0 ? $y1 : $y0}]
    switch $key {
        width {expr {$x1 - $x0}}
        left {return $x0}
        contact {expr {($c0 + $c1) / 2}}
        reach {expr {abs($outer - ($c0 + $c1) / 2)}}
    }
}

# Placement on the gate line of a row
proc place {inst side left right sense} {
    global frame dev
    lassign [generated $inst $side] cell shape
    set x0 [extent $inst $side left]
    set x [snap [expr {$sense > 0 ? $left - $x0 : $right + $x0}]]
    set y [snap [expr {$frame(gate,$side) - [extent $inst $side contact]}]]
    getcell $cell {*}[expr {$sense < 0 ? "h" : ""}] child 0 0 parent $x $y
    identify $inst
    lassign [dict get $shape diffusion] dx0 - dx1 -
    lassign [dict get $shape gate] - gy0 - gy1
    lassign [dict get $shape strap] - sy0 - sy1
    set nf [dict get $shape nf]
    set strips {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend strips [expr {$x + $sense * ($dx0 + 0.15 + $k * ($dx1 - $dx0 - 0.3) / $nf)}]
    }
    array set dev [list $inst,strips $strips $inst,sense $sense $inst,side $side $inst,l [dict get $shape l] \
                       $inst,gate $frame(gate,$side)]
    set ends [expr {$side > 0 ? [list $gy1 $gy0 $sy0 $sy1] : [list $gy0 $gy1 $sy1 $sy0]}]
    foreach name {outer inner strapin strapout} end $ends {set dev($inst,$name) [expr {$y + $end}]}
    set dev($inst,band) $dev($inst,outer)
}

proc strips {inst parity} {
    global dev
    set result {}
    foreach x $dev($inst,strips) k [lsearch -all $dev($inst,strips) *] {
        if {$k % 2 == $parity} {lappend result $x}
    }
    return $result
}

# Device wiring
# Wiring words are rail, bar (an outer bar for a stack link), a track net,
# >INST (a stack link to the outer bar of INST) and - (none)

set band {0.35 0.65}
set railgap 0.9
set trackgap 0.7

proc wire {inst source drain gate} {
    global dev band frame drops
    set side $dev($inst,side)
    set outer $dev($inst,outer)
    set contact [expr {$outer - $side * 0.07}]
    set band0 [expr {$dev($inst,band) + $side * [lindex $band 0]}]
    set band1 [expr {$dev($inst,band) + $side * [lindex $band 1]}]
    set xs $dev($inst,strips)
    set left [expr {min([lindex $xs 0], [lindex $xs end])}]
    set right [expr {max([lindex $xs 0], [lindex $xs end])}]
    set even [strips $inst 0]

    foreach x $even {
        rect m1 [expr {$x - 0.13}] $contact [expr {$x + 0.13}] [expr {$source eq "rail" ? $frame(rail,$side) : $band1}]
    }
    if {$source eq "bar"} {
        rect m1 [expr {min([lindex $even 0], [lindex $even end]) - 0.13}] $band0 \
            [expr {max([lindex $even 0], [lindex $even end]) + 0.13}] $band1
    }

    # Odd strips reach past the diffusion to meet the minimum metal 1 area
    foreach x [strips $inst 1] {rect m1 [expr {$x - 0.13}] $contact [expr {$x + 0.13}] [expr {$outer + $side * 0.15}]}
    if {[string index $drain 0] eq ">"} {
        set target [string range $drain 1 end]
        set reach [concat [strips $inst 1] [strips $target 0]]
        foreach x [strips $inst 1] {rect m2 [expr {$x - 0.1}] $dev($inst,strapout) [expr {$x + 0.1}] $band1}
        foreach x [strips $target 0] {via 1 $x [expr {($band0 + $band1) / 2}]}
        rect m2 [expr {[tcl::mathfunc::min {*}$reach] - 0.15}] $band0 [expr {[tcl::mathfunc::max {*}$reach] + 0.15}] $band1
    } elseif {$drain ne "-"} {
        foreach x [strips $inst 1] {lappend drops [list $drain $side $x $dev($inst,strapin) 0]}
    }

    set y $dev($inst,gate)
    set x0 [lindex $xs 0]
    if {$gate eq "rail"} {
        set tie [expr {$x0 - $dev($inst,sense) * 0.55}]
        rect m1 [expr {min($left, $tie) - 0.15}] [expr {$y - 0.08}] [expr {max($right, $tie) + 0.15}] [expr {$y + 0.08}]
        rect m1 [expr {$tie - 0.13}] $y [expr {$tie + 0.13}] $frame(rail,$side)
    } else {
        rect m1 [expr {$left - 0.15}] [expr {$y - 0.08}] [expr {$right + 0.15}] [expr {$y + 0.08}]
        set via [expr {$y - $side * 0.4}]
        rect m1 [expr {$x0 - 0.11}] $y [expr {$x0 + 0.11}] [expr {$via - $side * 0.15}]
        via 1 $x0 $via
        lappend drops [list $gate $side $x0 $via 0.15]
    }
}

# Drains with a stack link keep their full strap
proc keep_straps {wiring} {
    global strapped
    foreach {inst source drain gate} $wiring {
        if {[string index $drain 0] eq ">"} {set strapped($inst) 1}
    }
}

# Stack links in the band of the taller device
proc stacks {wiring} {
    global dev
    foreach {inst source drain gate} $wiring {
        if {[string index $drain 0] ne ">"} continue
        set target [string range $drain 1 end]
        set side $dev($inst,side)
        set level [expr {$side * max($side * $dev($inst,outer), $side * $dev($target,outer))}]
        set dev($inst,band) $level
        set dev($target,band) $level
    }
}

# Dummy poly at a row end
proc dummy {inst end} {
    global dev
    set sense [expr {$end eq "first" ? $dev($inst,sense) : -$dev($inst,sense)}]
    set edge [lindex $dev($inst,strips) [expr {$end eq "first" ? 0 : "end"}]]
    set l $dev($inst,l)
    set x [expr {$edge - $sense * (0.25 + $l / 2)}]
    rect poly [expr {$x - $l / 2}] [expr {$dev($inst,outer) + $dev($inst,side) * 0.18}] \
        [expr {$x + $l / 2}] [expr {$dev($inst,inner) - $dev($inst,side) * 0.18}]
}

# Tracks and drops
# A PMOS and an NMOS drop on one x meet in the channel, which is safe only
# on one net. Each column keeps its P and N strips on one grid for this.

proc tracks {nets} {
    global drops track
    foreach item $drops {
        lassign $item net side x y cover
        if {![info exists track($net)]} {error "no track for $net"}
        set toward [expr {$track($net) > $y ? 1 : -1}]
        rect m2 [expr {$x - 0.11}] [expr {$y - $toward * $cover}] [expr {$x + 0.11}] [expr {$track($net) + $toward * 0.15}]
        via 2 $x $track($net)
        lappend reach($net) $x
    }
    foreach a $drops {
        foreach b $drops {
            lassign $a na sa xa
            lassign $b nb sb xb
            if {$sa > 0 && $sb < 0 && $na ne $nb && abs($xa - $xb) < 0.5 && $track($na) < $track($nb) + 0.5} {
                error "drops of $na and $nb meet at x $xa"
            }
        }
    }
    foreach net $nets {
        set x0 [expr {min([tcl::mathfunc::min {*}$reach($net)] - 0.15, [tcl::mathfunc::max {*}$reach($net)] - 0.5)}]
        set x1 [expr {max([tcl::mathfunc::max {*}$reach($net)] + 0.15, $x0 + 1.0)}]
        if {[info exists track($net,extend)]} {lassign $track($net,extend) x0 x1}
        rect m3 $x0 [expr {$track($net) - 0.11}] $x1 [expr {$track($net) + 0.11}]
        set track($net,span) [list $x0 $x1]
        set track($net,vias) $reach($net)
    }
    foreach a $nets {
        foreach b $nets {
            lassign $track($a,span) a0 a1
            lassign $track($b,span) b0 b1
            if {$a ne $b && $track($a) == $track($b) && $a0 < $b1 + 0.5 && $b0 < $a1 + 0.5} {error "tracks of $a and $b meet"}
        }
    }
}

# Cell frame

set rail_width 1.0

proc frame {pmos nmos channel pitch above below} {
    global frame rail_width railgap trackgap track
    array unset track
    set reach 0
    foreach inst $nmos {set reach [expr {max($reach, [extent $inst -1 reach])}]}
    set frame(gate,-1) [snap [expr {$rail_width + $railgap + $reach}]]
    set y [expr {$frame(gate,-1) + $trackgap}]
    foreach row [lreverse $channel] {
        foreach net $row {set track($net) $y}
        set y [expr {$y + $pitch}]
    }
    set frame(gate,1) [snap [expr {$y - $pitch + $trackgap}]]
    set reach 0
    foreach inst $pmos {set reach [expr {max($reach, [extent $inst 1 reach])}]}
    set frame(height) [snap [expr {$frame(gate,1) + $reach + $railgap + $rail_width}]]
    set frame(rail,-1) [expr {$rail_width - 0.2}]
    set frame(rail,1) [expr {$frame(height) - $rail_width + 0.2}]
    set frame(well) [snap [expr {$frame(gate,1) - 0.65}]]

    # The rails hold the only ties, so every device stays within the
    # latch-up distance of its rail (LU.a, LU.b); a taller one needs fingers.
    foreach side {1 -1} list [list $pmos $nmos] {
        foreach inst $list {
            if {[extent $inst $side reach] + $railgap + 0.5 > 19.5} {error "$inst is too far from the ties of its rail"}
        }
    }
    foreach side {1 -1} nets [list $above $below] {
        foreach net $nets k [lsearch -all $nets *] {
            set track($net) [expr {$frame(gate,$side) + $side * (1.2 + $k * $pitch)}]
            if {$track($net) < $rail_width + 0.3 || $track($net) > $frame(height) - $rail_width - 0.3} {
                error "no room for the track of $net over its row"
            }
        }
    }
}

# Column spans
proc columns {list} {
    set spans {}
    set x 0
    foreach column $list {
        lassign $column pmos nmos gap
        set width [expr {max([extent $pmos 1 width], [extent $nmos -1 width])}]
        set x [expr {$x + $gap}]
        lappend spans [list $x [expr {$x + $width}]]
        set x [expr {$x + $width}]
    }
    return $spans
}

# Rails and ties
proc rails {width} {
    global frame rail_width
    set top $frame(height)
    foreach net {VSS VDD} y0 [list 0 [expr {$top - $rail_width}]] {
        set y [expr {$y0 + $rail_width / 2}]
        set inset [expr {$net eq "VDD" ? 0.4 : 0.23}]
        rect m1 0 $y0 $width [expr {$y0 + $rail_width}]
        rect [expr {$net eq "VDD" ? "nsd" : "psd"}] $inset [expr {$y - 0.2}] [expr {$width - $inset}] [expr {$y + 0.2}]
        rect [expr {$net eq "VDD" ? "nsc" : "psc"}] [expr {$inset + 0.07}] [expr {$y - 0.08}] [expr {$width - $inset - 0.07}] [expr {$y + 0.08}]
    }
    rect nwell 0 $frame(well) $width $top
}

# Delay cell

set delay_columns {
    {XHP1 XFN1 0.5  XHP2 XFN2}
    {XCKP XCKN 0.5  XCKP XCKN}
    {XTC1 XTD1 0.5  XTC2 XTD2}
    {XTA1 XTB1 0.5  XTA2 XTB2}
    {XPU1 XPD1 1.0  XPU2 XPD2}
    {XMP1 XMN1 0.5  XMP2 XMN2}
    {XLH1 XLF1 0.5  XLH2 XLF2}
    {XLP1 XLN1 0.5  XLP2 XLN2}
}
set delay_wiring {
    XHP1 rail >XMP1 VBP   XHP2 rail >XMP2 VBP
    XMP1 bar  OP    IP    XMP2 bar  ON    IN
    XLH1 rail >XLP1 VBP   XLH2 rail >XLP2 VBP
    XLP1 bar  OP    ON    XLP2 bar  ON    OP
    XPU1 rail OP    RUN   XPU2 rail ON    rail
    XTA1 rail tp1   OP    XTA2 rail tn1   ON
    XTC1 rail TP    tp1   XTC2 rail TN    tn1
    XFN1 rail >XMN1 VBN   XFN2 rail >XMN2 VBN
    XMN1 bar  OP    IP    XMN2 bar  ON    IN
    XLF1 rail >XLN1 VBN   XLF2 rail >XLN2 VBN
    XLN1 bar  OP    ON    XLN2 bar  ON    OP
    XPD1 rail OP    rail  XPD2 rail ON    PRE
    XTB1 rail tp1   OP    XTB2 rail tn1   ON
    XTD1 rail TP    tp1   XTD2 rail TN    tn1
}

keep_straps $delay_wiring

# Channel rows, nets of one row side by side
# The latch pair sits in the middle, so only OP and ON cross it, and they
# take the two rows. Each tap shares a row with the ring node of its phase.
set delay_channel {{TP OP IN tn1} {tp1 IP ON TN}}
set delay_pitch 0.7

# The eight tap inverters (CK, LATE and six loads) share one drawn cell
foreach {pmos nmos} {XLTP XLTN XDP1 XDN1 XDP2 XDN2 XDP3 XDN3 XDP4 XDN4 XDP5 XDN5 XDP6 XDN6} {
    if {[size $pmos] ne [size XCKP] || [size $nmos] ne [size XCKN]} {error "tap inverter $pmos $nmos differs from XCKP XCKN"}
}

set pmos {}
set nmos {}
foreach column $delay_columns {
    lappend pmos [lindex $column 0] [lindex $column 3]
    lappend nmos [lindex $column 1] [lindex $column 4]
}
frame $pmos $nmos $delay_channel $delay_pitch {VBP RUN} {VBN PRE}
set spans [columns [lmap column $delay_columns {lrange $column 0 2}]]
set delay(width) [snap [expr {2 * [lindex $spans end 1] + 0.6}]]
set delay(height) $frame(height)
set delay(well) $frame(well)
set width $delay(width)

# Tap inverter
cellname create tapinv
load tapinv
lassign [lindex $spans 1] left right
set drops {}
place XCKP 1 0 [expr {$right - $left}] 1
place XCKN -1 0 [expr {$right - $left}] 1
wire XCKP rail - TAP
wire XCKN rail - TAP
set tapdrops $drops
set output [lindex [strips XCKP 1] 0]
if {$output != [lindex [strips XCKN 1] 0]} {error "tap inverter PMOS and NMOS strips are not aligned"}
rect m2 [expr {$output - 0.1}] $dev(XCKN,strapin) [expr {$output + 0.1}] $dev(XCKP,strapin)

cellname create delay_cell
load delay_cell
set drops {}
foreach column $delay_columns span $spans {
    lassign $column p1 n1 gap p2 n2
    lassign $span left right
    if {$p1 ne "XCKP"} {
        place $p1 1 $left $right 1
        place $n1 -1 $left $right 1
        place $p2 1 [expr {$width - $right}] [expr {$width - $left}] -1
        place $n2 -1 [expr {$width - $right}] [expr {$width - $left}] -1
        continue
    }
    getcell tapinv child 0 0 parent $left 0
    identify tap1
    getcell tapinv h child 0 0 parent [expr {$width - $left}] 0
    identify tap2
    foreach item $tapdrops {
        lassign $item net side x y cover
        lappend drops [list TP $side [expr {$left + $x}] $y $cover] [list TN $side [expr {$width - $left - $x}] $y $cover]
    }
    set delay(tap) [expr {$left + $output}]
}
stacks $delay_wiring
foreach {inst source drain gate} $delay_wiring {wire $inst $source $drain $gate}
tracks [concat {*}$delay_channel VBP RUN VBN PRE]
rails $width
foreach net [concat {*}$delay_channel VBP RUN VBN PRE] {
    set delay(track,$net) $track($net)
    set delay(span,$net) $track($net,span)
    set delay(vias,$net) $track($net,vias)
}

# Pulse gate

set nand_columns {{XPA XNA 1.0} {XPB XNB 0.6}}
set nand_wiring {
    XPA rail Y    A
    XPB rail Y    B
    XNA bar  Y    A
    XNB rail >XNA B
}
set nand_channel {A Y B}
keep_straps $nand_wiring

frame {XPA XPB} {XNA XNB} $nand_channel 0.8 {} {}
set spans [columns $nand_columns]
set nand(width) [snap [expr {[lindex $spans end 1] + 1.0}]]
set nand(height) $frame(height)
set nand(well) $frame(well)
cellname create nand2
load nand2
set drops {}
foreach column $nand_columns span $spans {
    lassign $column pmos nmos
    place $pmos 1 {*}$span 1
    place $nmos -1 {*}$span 1
}
stacks $nand_wiring
foreach {inst source drain gate} $nand_wiring {wire $inst $source $drain $gate}
foreach inst {XPA XNA} {dummy $inst first}
foreach inst {XPB XNB} {dummy $inst last}
tracks $nand_channel
rails $nand(width)
foreach net $nand_channel {
    set nand(track,$net) $track($net)
    set nand(span,$net) $track($net,span)
    set nand(vias,$net) $track($net,vias)
}

# Core
# Every route between cells is metal 4, one metal 5 jog, metal 4.

set gap 2.0
set lift [snap [expr {max($nand(height) - $nand(track,Y), $nand(track,Y)) + 0.4}]]
set offset [expr {$delay(width) + $gap / 2}]
set height $delay(height)
array set orient {S1 {1 1} S2 {-1 1} S3 {-1 -1} S4 {1 -1}}

proc gx {cell x} {global orient offset; expr {[lindex $orient($cell) 0] * ($x - $offset)}}
proc gy {cell y} {global orient lift; expr {[lindex $orient($cell) 1] * ($lift + $y)}}

# Wires for the spacing check
set wires {}
proc wire4 {net x y0 y1} {
    global wires
    set grow [expr {max(0.15, (0.7 - abs($y1 - $y0)) / 2)}]
    set shape [list [expr {$x - 0.11}] [expr {min($y0, $y1) - $grow}] [expr {$x + 0.11}] [expr {max($y0, $y1) + $grow}]]
    rect m4 {*}$shape
    lappend wires [list m4 $net {*}$shape]
}
proc wire5 {net y x0 x1} {
    global wires
    set shape [list [expr {min($x0, $x1) - 0.15}] [expr {$y - 0.11}] [expr {max($x0, $x1) + 0.15}] [expr {$y + 0.11}]]
    rect m5 {*}$shape
    lappend wires [list m5 $net {*}$shape]
}

# Pin on a delay cell track
proc pin {cell net x} {
    global delay
    lassign $delay(span,$net) x0 x1
    set y $delay(track,$net)
    if {$x < $x0 + 0.15 || $x > $x1 - 0.15} {
        rect m3 [gx $cell [expr {min($x0, $x - 0.15)}]] [gy $cell [expr {$y - 0.11}]] \
            [gx $cell [expr {max($x1, $x + 0.15)}]] [gy $cell [expr {$y + 0.11}]]
    }
    via 3 [gx $cell $x] [gy $cell $y]
    list [gx $cell $x] [gy $cell $y]
}

# Route with its jog at level y
proc route {net from to y} {
    lassign $from x0 y0
    lassign $to x1 y1
    wire4 $net $x0 $y0 $y
    wire5 $net $y $x0 $x1
    wire4 $net $x1 $y $y1
    via 4 $x0 $y
    via 4 $x1 $y
    expr {abs($y0 - $y) + abs($x1 - $x0) + abs($y - $y1)}
}

# Jog levels in the middle of the gate row
proc level {x0 x1} {
    global levels
    for {set k 0} {$k < 16} {incr k} {
        set y [expr {(($k % 2) ? 1 : -1) * (($k + 1) / 2) * 0.5}]
        set used 0
        if {[info exists levels($k)]} {
            foreach span $levels($k) {
                if {min($x0, $x1) < [lindex $span 1] + 0.6 && max($x0, $x1) > [lindex $span 0] - 0.6} {set used 1}
            }
        }
        if {!$used} {
            lappend levels($k) [list [expr {min($x0, $x1)}] [expr {max($x0, $x1)}]]
            return $y
        }
    }
    error "no level left for a jog from $x0 to $x1"
}

cellname create core
load core
foreach cell {S1 S2 S3 S4} orientation {"" h 180 v} {
    getcell delay_cell {*}$orientation child 0 0 parent [gx $cell 0] [gy $cell 0]
    identify $cell
}

# Ring links
# A crossed link gets its length from the offset of its pins, and a link
# within a row climbs over its stages to the same length. The two climbing
# links of a row run side by side across both cells, so the search keeps
# their jogs well apart and takes the shortest length that allows it.

set links {
    A1 S1 OP S2 IP   B1 S1 ON S2 IN
    A2 S2 OP S3 IN   B2 S2 ON S3 IP
    B3 S3 OP S4 IN   A3 S3 ON S4 IP
    A4 S4 OP S1 IN   B4 S4 ON S1 IP
}
set jogspace 2.5
set legspace 2.5

# Tracks sharing a row
foreach row $delay_channel {
    foreach net $row {set mates($net) [lsearch -all -inline -not -exact $row $net]}
}
foreach net [concat {*}$delay_channel] {set extent($net) $delay(span,$net)}

# Track span once it reaches x
proc stretched {net x} {
    global extent
    lassign $extent($net) x0 x1
    list [expr {min($x0, $x - 0.15)}] [expr {max($x1, $x + 0.15)}]
}

# Free places for a pin, spans given by mates that take pins too
proc free {net x {spans {}}} {
    global delay extent mates
    if {[near $x $delay(vias,$net) 0.45]} {return 0}
    lassign [stretched $net $x] x0 x1
    foreach mate $mates($net) {
        lassign [expr {[dict exists $spans $mate] ? [dict get $spans $mate] : $extent($mate)}] m0 m1
        if {$x0 < $m1 + 0.5 && $m0 < $x1 + 0.5} {return 0}
    }
    return 1
}

# Added track length, counted half again for the neighbours of a channel row
proc added {net x} {
    global extent
    lassign $extent($net) x0 x1
    expr {1.5 * (max(0, $x0 - $x + 0.15) + max(0, $x - $x1 - 0.15))}
}

# Link between the rows, before its jog
proc across {n0 n1} {
    global lift delay
    expr {2 * $lift + $delay(track,$n0) + $delay(track,$n1)}
}

# Jog of a link within a row for length L, or nothing if it does not fit
proc climb {c0 n0 x0 c1 n1 x1 length} {
    global delay height
    set run [expr {abs([gx $c0 $x0] - [gx $c1 $x1])}]
    set y0 $delay(track,$n0)
    set y1 $delay(track,$n1)
    set level [expr {($length - $run + $y0 + $y1) / 2}]
    if {$level < max($y0, $y1) + 0.3 || $level > $height - 1.5} {return {}}
    return $level
}

proc candidates {net} {
    global delay
    set result {}
    for {set x 0.5} {$x < $delay(width) - 0.5} {set x [expr {$x + 0.2}]} {
        set x [snap $x]
        if {[free $net $x]} {lappend result [list $x [added $net $x]]}
    }
    lmap item [lsort -real -index 1 $result] {lindex $item 0}
}

set best {}
set shortest [expr {max([across OP IN], [across ON IP])}]
foreach p [candidates IP] {
    foreach q [candidates IN] {
        if {abs($p - $q) < 0.5} continue
        set base [expr {[added IP $p] + [added IN $q]}]
        if {$best ne "" && $shortest + $base / 2 >= [lindex $best 0]} continue
        foreach {so sn} {1 1 1 -1 -1 1 -1 -1} {
            for {set total $shortest} {$best eq "" || $total + $base / 2 < [lindex $best 0]} {set total [expr {$total + 0.1}]} {
                set o [snap [expr {$q + $so * ($total - [across OP IN])}]]
                set n [snap [expr {$p + $sn * ($total - [across ON IP])}]]
                if {$total > $shortest + 12} break
                if {[near $o [list $p $q $n] 0.5] || [near $n [list $p $q] 0.5] || abs($o - $n) < $legspace} continue
                set spans [dict create IP [stretched IP $p] IN [stretched IN $q] OP [stretched OP $o] ON [stretched ON $n]]
                set fits 1
                foreach net {IP IN OP ON} x [list $p $q $o $n] {
                    if {![free $net $x $spans]} {set fits 0}
                }
                if {!$fits} continue
                set jogs {}
                foreach {c0 n0 x0 c1 n1 x1} [list S1 OP $o S2 IP $p  S1 ON $n S2 IN $q  S3 OP $o S4 IN $q  S3 ON $n S4 IP $p] {
                    lappend jogs [climb $c0 $n0 $x0 $c1 $n1 $x1 $total]
                }
                if {"" in $jogs} continue
                lassign $jogs a1 b1 b3 a3
                if {abs($a1 - $b1) < $jogspace || abs($b3 - $a3) < $jogspace} continue
                set cost [expr {$total + ($base + [added OP $o] + [added ON $n]) / 2}]
                if {$best eq "" || $cost < [lindex $best 0]} {set best [list $cost $total $p $q $o $n]}
                break
            }
        }
    }
}
if {$best eq ""} {error "no length fits every ring link"}
lassign $best - linklength ring(IP) ring(IN) ring(OP) ring(ON)

foreach {node c0 n0 c1 n1} $links {
    set from [pin $c0 $n0 $ring($n0)]
    set to [pin $c1 $n1 $ring($n1)]
    if {[lindex $orient($c0) 0] == [lindex $orient($c1) 0]} {
        set level [level [lindex $from 0] [lindex $to 0]]
    } else {
        set level [gy $c0 [climb $c0 $n0 $ring($n0) $c1 $n1 $ring($n1) $linklength]]
    }
    set length($node) [route $node $from $to $level]
}
foreach net {OP ON IP IN} {set extent($net) [stretched $net $ring($net)]}

# Pulse gate row
# G0 takes the outer taps of both upper cells, so it sits in the middle and
# sets the length of every tap route. The order of the others keeps the
# shortest routes from falling far below that length.

set row {G7 G3 G2 G0 G6 G1 G4 G5}
set gates {G0 tA1 tA2 G1 tB2 tB3 G2 tA3 tA4 G3 tB4 tA1 G4 tB1 tB2 G5 tA2 tA3 G6 tB3 tB4 G7 tA4 tB1}
set taps {tA1 {S1 TP} tB1 {S1 TN} tA2 {S2 TP} tB2 {S2 TN} tA3 {S3 TN} tB3 {S3 TP} tA4 {S4 TP} tB4 {S4 TN}}
set gatey [expr {-$nand(track,Y)}]
set gatepitch [expr {$nand(width) + 1.5}]
foreach gate $row k [lsearch -all $row *] {
    set left [expr {($k - [lsearch $row G0]) * $gatepitch - $nand(width) / 2}]
    set mirror [expr {$left > 0}]
    set place($gate) [list $left $mirror]
    getcell nand2 {*}[expr {$mirror ? "h" : ""}] child 0 0 parent [expr {$mirror ? $left + $nand(width) : $left}] $gatey
    identify X$gate
}

# Bias and enable feeds
# Each track runs on across the gap between the columns, where one metal 4
# line joins the upper and the lower row.

foreach net {VBP VBN PRE RUN} x {-0.75 -0.25 0.25 0.75} {
    lassign $delay(span,$net) x0 x1
    foreach half {1 -1} {
        set y [expr {$half * ($lift + $delay(track,$net))}]
        rect m3 [expr {-$offset + $x0}] [expr {$y - 0.11}] [expr {$offset - $x0}] [expr {$y + 0.11}]
        via 3 $x $y
    }
    wire4 $net $x [expr {-$lift - $delay(track,$net)}] [expr {$lift + $delay(track,$net)}]
    port m4 $x 0 $net
}

# Tap routes
# Every route takes the length of the longest, from an outer tap to the
# middle gate. A shorter one makes up the rest by running its pin out along
# the tap track, by a jog beyond its pin over its own cell, or by a jog
# beyond its gate input inside the gate row. Of the routes that fit, the
# search takes the one with the least coupling to the wires beside it.

# Coupling to the wires beside a shape, or -1 if it comes too close
proc beside {layer net shape {sum 0} {limit 1e9}} {
    global nearby hits
    lassign $shape x0 y0 x1 y1
    foreach item $nearby($layer) {
        lassign $item name a0 b0 a1 b1
        set gapx [expr {max($a0 - $x1, $x0 - $a1)}]
        set gapy [expr {max($b0 - $y1, $y0 - $b1)}]
        if {$gapx < 0.21 && $gapy < 0.21} {return -1}
        if {$name eq $net} continue
        if {$gapx < 0 && $gapy < 3} {
            set run [expr {min($x1, $a1) - max($x0, $a0)}]
            if {$run > 1.0 && $gapy < [dict get $::apart [string index $name 0]]} {return -1}
            set part [expr {$run * 42 / ($gapy + 0.05)}]
            set sum [expr {$sum + $part}]
            dict incr hits $name [expr {round($part)}]
        } elseif {$gapy < 0 && $gapx < 3} {
            set run [expr {min($y1, $b1) - max($y0, $b0)}]
            if {$run > 1.0 && $gapx < [dict get $::apart [string index $name 0]]} {return -1}
            set part [expr {$run * 42 / ($gapx + 0.05)}]
            set sum [expr {$sum + $part}]
            dict incr hits $name [expr {round($part)}]
        }
        if {$sum > $limit} {return -1}
    }
    return $sum
}

proc shape4 {x y0 y1} {
    set grow [expr {max(0.15, (0.7 - abs($y1 - $y0)) / 2)}]
    list [expr {$x - 0.11}] [expr {min($y0, $y1) - $grow}] [expr {$x + 0.11}] [expr {max($y0, $y1) + $grow}]
}
proc shape5 {y x0 x1} {
    list [expr {min($x0, $x1) - 0.15}] [expr {$y - 0.11}] [expr {max($x0, $x1) + 0.15}] [expr {$y + 0.11}]
}

# Coupling of a whole route, or -1 if it comes too close or above the limit
proc trial {net xp yp xl yl level limit} {
    global hits
    set hits {}
    set total 0
    foreach layer {m4 m5 m4} shape [list [shape4 $xp $yp $level] [shape5 $level $xp $xl] [shape4 $xl $level $yl]] {
        set total [beside $layer $net $shape $total $limit]
        if {$total < 0} {return -1}
    }
    return $total
}

# Gate input track on to a landing
proc land {gate input x} {
    global place nand gatey
    lassign $place($gate) left mirror
    lassign $nand(span,$input) x0 x1
    set y [expr {$gatey + $nand(track,$input)}]
    set along [expr {$mirror ? $left + $nand(width) - $x : $x - $left}]
    if {$along < $x0 + 0.15 || $along > $x1 - 0.15} {
        set a [expr {min($x0, $along - 0.15)}]
        set b [expr {max($x1, $along + 0.15)}]
        rect m3 [expr {$mirror ? $left + $nand(width) - $b : $left + $a}] [expr {$y - 0.11}] \
            [expr {$mirror ? $left + $nand(width) - $a : $left + $b}] [expr {$y + 0.11}]
    }
    via 3 $x $y
}

# Track beyond its drawn span up to a pin
proc beyond {net x} {
    global delay
    lassign $delay(span,$net) x0 x1
    expr {max(0, $x0 + 0.15 - $x) + max(0, $x - $x1 + 0.15)}
}

# Largest coupling on a tap net and on a ring node, each counted, after a
# new route adds its own and that of the nets beside it
set balance 3.0
proc worst {tap own hits} {
    global coupled
    set most 0
    foreach group {{tA1 tA2 tA3 tA4 tB1 tB2 tB3 tB4} {A1 A2 A3 A4 B1 B2 B3 B4}} {
        set top 0
        foreach net $group {
            set value [expr {$coupled($net) + ($net eq $tap ? $own : 0) + ([dict exists $hits $net] ? [dict get $hits $net] : 0)}]
            set top [expr {max($top, $value)}]
        }
        set most [expr {$most + $top}]
    }
    return $most
}

# Best route of one tap to one gate input at this length, or nothing
proc tap_route {tap gate input total} {
    global taps place nand gatey delay orient lift height wires nearby hits
    lassign [dict get $taps $tap] cell net
    lassign $place($gate) left mirror
    set half [lindex $orient($cell) 1]
    set yp [gy $cell $delay(track,$net)]
    set yl [expr {$gatey + $nand(track,$input)}]
    set lands {}
    for {set along 0.45} {$along <= $nand(width) - 0.45} {set along [expr {$along + 0.2}]} {
        if {![near $along $nand(vias,$input) 0.45]} {lappend lands [snap [expr {$left + ($mirror ? $nand(width) - $along : $along)}]]}
    }
    set top [gy $cell [expr {$height - 0.8}]]
    set floor [expr {$half > 0 ? $gatey + 0.4 : $gatey + $nand(height) - 0.4}]
    set best {}
    lassign $delay(span,$net) s0 s1

    # Only wires near the reach of this route matter
    set xs [list [gx $cell [expr {$s0 - 3.0}]] [gx $cell [expr {$s1 + 3.0}]] $left [expr {$left + $nand(width)}]]
    set x0 [expr {[tcl::mathfunc::min {*}$xs] - $total + abs($yp - $yl) - 3}]
    set x1 [expr {[tcl::mathfunc::max {*}$xs] + $total - abs($yp - $yl) + 3}]
    set y0 [expr {min($top, $floor) - 3}]
    set y1 [expr {max($top, $floor) + 3}]
    set worst [worst $tap 0 {}]
    array set nearby {m4 {} m5 {}}
    foreach item $wires {
        lassign $item layer name a0 b0 a1 b1
        if {$a1 > $x0 && $a0 < $x1 && $b1 > $y0 && $b0 < $y1 && [info exists nearby($layer)]} {
            lappend nearby($layer) [list $name $a0 $b0 $a1 $b1]
        }
    }
    for {set x [expr {$s0 - 3.0}]} {$x <= $s1 + 3.0} {set x [expr {$x + 0.2}]} {
        set x [snap $x]
        if {$x < 0.5 || $x > $delay(width) - 0.5 || ![free $net $x]} continue
        set xp [gx $cell $x]
        set rest [expr {$total - [beyond $net $x] - abs($yp - $yl)}]
        set tries {}
        foreach sign {-1 1} {
            set xl [snap [expr {$xp + $sign * $rest}]]
            if {![near $xl $lands 0.11]} continue
            for {set level [expr {$yl + $half * 0.6}]} {$half * ($yp - 0.6 * $half - $level) >= 0} {set level [expr {$level + $half * 0.8}]} {
                lappend tries $xl $level
            }
        }
        foreach xl $lands {
            set over [expr {($rest - abs($xl - $xp)) / 2}]
            if {$over < 0.3} continue
            set up [snap [expr {$yp + $half * $over}]]
            set down [snap [expr {$yl - $half * $over}]]
            if {$half * ($top - $up) >= 0} {lappend tries $xl $up}
            if {$half * ($down - $floor) >= 0} {lappend tries $xl $down}
        }
        foreach {xl level} $tries {
            set coupling [trial $tap $xp $yp $xl $yl $level 1e9]
            if {$coupling < 0} continue
            set cost [expr {$coupling + $::balance * ([worst $tap $coupling $hits] - $worst)}]
            if {$best eq "" || $cost < [lindex $best 0]} {set best [list $cost $cell $net $x $xl $yl $level $coupling $hits]}
        }
    }
    return $best
}

# Routes with the least room first
set order {}
foreach {gate a b} $gates {
    foreach input {A B} tap [list $a $b] {
        lassign [dict get $taps $tap] cell net
        lassign $place($gate) left
        set reach [expr {abs([gx $cell [lindex $delay(span,$net) 0]] - $left - $nand(width) / 2)}]
        lappend order [list $reach $tap $gate $input]
    }
}
set order [lsort -real -decreasing -index 0 $order]
set fixed $wires

# Lengths from the shortest that every route can reach
proc greedy {order total} {
    global wires taps delay fixed coupled
    set wires $fixed
    foreach net {tA1 tA2 tA3 tA4 tB1 tB2 tB3 tB4 A1 A2 A3 A4 B1 B2 B3 B4} {set coupled($net) 0}
    set plan {}
    set cost 0
    foreach item $order {
        lassign $item - tap gate input
        set best [tap_route $tap $gate $input $total]
        if {$best eq ""} {return {}}
        lassign $best - cell net x xl yl level coupling hits
        incr coupled($tap) [expr {round($coupling)}]
        dict for {name value} $hits {if {[info exists coupled($name)]} {incr coupled($name) $value}}
        set xp [gx $cell $x]
        set yp [gy $cell $delay(track,$net)]
        lappend wires [list m4 $tap {*}[shape4 $xp $yp $level]] [list m5 $tap {*}[shape5 $level $xp $xl]] [list m4 $tap {*}[shape4 $xl $level $yl]]
        lappend plan [list $tap $gate $input {*}[lrange $best 1 6]]
    }
    list [worst {} 0 {}] $plan
}

set shortest 0
foreach item $order {
    lassign $item - tap gate input
    lassign [dict get $taps $tap] cell net
    lassign $delay(span,$net) s0 s1
    lassign $place($gate) left
    set near [expr {min(abs([gx $cell [expr {$s0 - 3}]] - $left - $nand(width) / 2), abs([gx $cell [expr {$s1 + 3}]] - $left - $nand(width) / 2))}]
    set reach [expr {max(0, $near - $nand(width) / 2) + abs([gy $cell $delay(track,$net)] - $gatey - $nand(track,$input))}]
    set shortest [expr {max($shortest, $reach)}]
}
set shortest [expr {floor($shortest * 10) / 10}]

# A little more length can buy a lot less coupling, at 60 aF for each um.
# Routes keep well apart where they can, and closer where they must.
set best {}
foreach spacing {0.5 0.21} {
    set apart [list t $spacing A $spacing B $spacing V 0.21 R 0.21 P 0.21]
    for {set total $shortest} {$total < $shortest + 8} {set total [expr {$total + 0.3}]} {
        set result [greedy $order $total]
        if {$result eq ""} continue
        set cost [expr {[lindex $result 0] + 16 * 60 * $total}]
        if {$best eq "" || $cost < [lindex $best 0]} {set best [list $cost $total [lindex $result 1]]}
        if {$total > [lindex $best 1] + 1} break
    }
    if {$best ne ""} break
}
if {$best eq ""} {error "no place for the tap routes"}
lassign $best - total plan

set wires $fixed
foreach item $plan {
    lassign $item tap gate input cell net x xl yl level
    set from [pin $cell $net $x]
    land $gate $input $xl
    set length($tap,$gate$input) [expr {[route $tap $from [list $xl $yl] $level] + [beyond $net $x]}]
}

# Supplies

set rowedge [expr {$offset}]
set rails [list VSS $lift VDD [expr {$lift + $height - $rail_width}]]
foreach {net y} $rails {
    foreach half {1 -1} {rect m1 [expr {-$offset}] [expr {$half * $y}] $offset [expr {$half * ($y + $rail_width)}]}
}
lappend rails VSS [expr {-$lift - $rail_width}] VDD [expr {-$lift - $height}] \
    VSS $gatey VDD [expr {$gatey + $nand(height) - $rail_width}]
rect m1 [expr {-$rowedge}] $gatey $rowedge [expr {$gatey + $rail_width}]
rect m1 [expr {-$rowedge}] [expr {$gatey + $nand(height) - $rail_width}] $rowedge [expr {$gatey + $nand(height)}]
rect nwell [expr {-$rowedge}] [expr {$gatey + $nand(well)}] $rowedge [expr {$gatey + $nand(height)}]
foreach half {1 -1} {rect nwell [expr {-$offset}] [expr {$half * ($lift + $delay(well))}] $offset [expr {$half * ($lift + $height)}]}
foreach side {1 -1} {
    foreach net {VSS VDD} x0 {0.6 2.2} {
        set x1 [expr {$side * ($offset + $x0 + 1.0)}]
        set x0 [expr {$side * ($offset + $x0)}]
        rect m2 $x0 [expr {-$lift - $height}] $x1 [expr {$lift + $height}]
        foreach {rail y} $rails {
            if {$rail ne $net} continue
            rect m1 [expr {$side * ($offset - 0.2)}] $y $x1 [expr {$y + $rail_width}]
            rect via1 [expr {min($x0, $x1) + 0.1}] [expr {$y + 0.1}] [expr {max($x0, $x1) - 0.1}] [expr {$y + $rail_width - 0.1}]
        }
    }
}

# Ports
port m2 [expr {$offset + 1.1}] 0 VSS
port m2 [expr {$offset + 2.7}] 0 VDD
set along [tcl::mathfunc::min {*}$nand(vias,Y)]
foreach gate {G0 G1 G2 G3 G4 G5 G6 G7} {
    lassign $place($gate) left mirror
    port m3 [expr {$left + ($mirror ? $nand(width) - $along : $along)}] [expr {$gatey + $nand(track,Y)}] PB[string index $gate 1]
}
set channel [expr {($delay(track,IP) + $delay(track,IN)) / 2}]
port m2 [gx S1 $delay(tap)] [gy S1 $channel] CK
port m2 [gx S3 [expr {$delay(width) - $delay(tap)}]] [gy S3 $channel] LATE

# Spacing check
foreach a $wires {
    foreach b $wires {
        lassign $a layer na ax0 ay0 ax1 ay1
        lassign $b other nb bx0 by0 bx1 by1
        if {$layer eq $other && $na ne $nb && $ax0 < $bx1 + 0.21 && $bx0 < $ax1 + 0.21 && $ay0 < $by1 + 0.21 && $by0 < $ay1 + 0.21} {
            error "$layer of $na and $nb too close near [format {%.2f %.2f} $ax0 $ay0]"
        }
    }
}

# Report and layout
set report [list [format "core %.2f by %.2f um, delay cell %.2f by %.2f um, pulse gate %.2f by %.2f um" \
                      [expr {2 * ($offset + 3.2)}] [expr {2 * ($lift + $height)}] $delay(width) $delay(height) \
                      $nand(width) $nand(height)]]
foreach cell {S1 S2 S3 S4} {
    lappend report [format "%s at x %.2f to %.2f, y %.2f to %.2f" $cell {*}[lsort -real [list [gx $cell 0] [gx $cell $delay(width)]]] \
                        {*}[lsort -real [list [gy $cell 0] [gy $cell $height]]]]
}
foreach gate {G0 G1 G2 G3 G4 G5 G6 G7} {
    lassign $place($gate) left mirror
    lappend report [format "X%s at x %.2f to %.2f%s" $gate $left [expr {$left + $nand(width)}] [expr {$mirror ? ", mirrored" : ""}]]
}
foreach name [lsort [array names length]] {lappend report [format "route %-10s %.2f um" $name $length($name)]}
file mkdir [file dirname $gdsfile]
set stream [open [file rootname $gdsfile].txt w]
puts $stream [join $report \n]
close $stream
puts [join $report \n]
load core
select top cell
gds write $gdsfile

# Magic writes overlapping contact cuts with no error, only as feedback
if {[feedback count] > 0} {
    feedback find 1
    error "gds write left [feedback count] problems, the first at [box values]"
}
