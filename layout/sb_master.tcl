crashbackups stop
drc off
cellname create sb_master
load sb_master

# GRID AND PAINT
proc um {value} { return "[format %.3f [expr {round($value * 200.0) / 200.0}]]um" }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

# Via1 to Via4 with 0.05 um of metal round the cut on every side.
proc via {level x y} {
    set lower [lindex {metal1 metal2 metal3 metal4} [expr {$level - 1}]]
    set upper [lindex {metal2 metal3 metal4 metal5} [expr {$level - 1}]]
    rect $lower [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    rect $upper [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    rect via$level [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Metal between stacked vias is widened to meet the minimum area.
proc stack {from to x y} {
    for {set level $from} {$level < $to} {incr level} { via $level $x $y }
    for {set level [expr {$from + 1}]} {$level < $to} {incr level} {
        rect metal$level [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
}

# TopVia1 from Metal5 to TopMetal1
proc topvia {x y} {
    rect metal5 [expr {$x - 0.41}] [expr {$y - 0.41}] [expr {$x + 0.41}] [expr {$y + 0.41}]
    rect metal6 [expr {$x - 0.82}] [expr {$y - 0.82}] [expr {$x + 0.82}] [expr {$y + 0.82}]
    rect via5 [expr {$x - 0.31}] [expr {$y - 0.31}] [expr {$x + 0.31}] [expr {$y + 0.31}]
}

# KIT GENERATORS
# Each size is generated once and then placed by its centre with getcell.
array set generated {}
proc kitcell {device args} {
    global generated
    set key "$device $args"
    if {![info exists generated($key)]} {
        box 0 0 0 0
        magic::gencell sg13g2::$device scratch {*}$args
        set generated($key) [instance list celldef scratch]
        select cell scratch
        delete
    }
    return $generated($key)
}

proc put {cell name x y} {
    getcell $cell child 0 0 parent [um $x] [um $y]
    identify $name
}

# PINS, TRACKS AND SPINES
# A pin is {net x y direction}: gates and upper resistor heads go up to the channel above their row,
# sources, drains, lower heads and taps go down to the channel below.
set pins {}
set currentrow 0
proc pin {net x y direction} {
    global pins currentrow
    set channel [expr {$direction eq "up" ? $currentrow + 1 : $currentrow}]
    lappend pins [list $net $x $y $direction $channel]
}

# MOS in a row: ytop is the top of the diffusion, fingers alternate drain and source from the left.
proc mos {type name x ytop w l nf drain gate source} {
    set cell [kitcell sg13_lv_$type w $w l $l nf $nf guard 0 botc 0 viagate 0]
    put $cell $name $x [expr {$ytop - $w / 2.0 + 0.095}]
    set pitch [expr {$l + 0.38}]
    set middle [expr {$ytop - $w / 2.0}]
    for {set k 0} {$k <= $nf} {incr k} {
        set net [expr {$k % 2 ? $source : $drain}]
        set xs [expr {$x + ($k - $nf / 2.0) * $pitch}]
        rect metal1 [expr {$xs - 0.1}] [expr {$middle - 0.35}] [expr {$xs + 0.1}] [expr {$middle + 0.1}]
        pin $net $xs $middle down
    }

    # Gate vias sit 0.5 um above the diffusion: the generator's own pad comes too close to a narrow drain's Metal2.
    for {set k 0} {$k < $nf} {incr k} {
        set xg [expr {$x + ($k + 0.5 - $nf / 2.0) * $pitch}]
        rect metal1 [expr {$xg - 0.145}] [expr {$ytop + 0.3}] [expr {$xg + 0.145}] [expr {$ytop + 0.645}]
        via 1 $xg [expr {$ytop + 0.5}]
        pin $gate $xg [expr {$ytop + 0.5}] up
    }
}

proc resistor {type name x ytop w l upper lower} {
    set cell [kitcell $type w $w l $l bar 0 guard 0]
    set head [expr {$l / 2.0 + 0.28}]
    set y [expr {$ytop + 0.175 - $head}]
    put $cell $name $x $y
    pin $upper $x [expr {$y + $head}] up
    pin $lower $x [expr {$y - $head}] down
}

proc halfwidth {spec} {
    lassign $spec kind name w l nf
    switch $kind {
        n { return [expr {$nf * ($l + 0.38) / 2.0 + 0.15}] }
        p { return [expr {$nf * ($l + 0.38) / 2.0 + 0.46}] }
        default { return [expr {$w / 2.0 + 0.9}] }
    }
}

proc depth {spec} {
    lassign $spec kind name w l
    if {$kind in {n p}} { return $w }
    return [expr {$l + 0.74}]
}

# ROWS
# A row is {well tap devices}; devices sit side by side from x0, tops aligned.
set x0 0.0
set gap 0.6
proc place_row {index ytop well tap devices} {
    global x0 gap rowbottom rowtop
    set x $x0
    set bottom $ytop
    foreach spec $devices {
        set half [halfwidth $spec]
        set x [expr {$x + $half}]
        lassign $spec kind name w l nf a b c
        switch $kind {
            n - p { mos [expr {$kind eq "n" ? "nmos" : "pmos"}] $name $x $ytop $w $l $nf $a $b $c }
            rhigh - rppd { resistor $kind $name $x $ytop $w $l $nf $a }
        }
        set bottom [expr {min($bottom, $ytop - [depth $spec])}]
        set x [expr {$x + $half + $gap}]
    }
    set right $x
    set rowtop($index) [expr {$ytop + 0.65}]

    # body tie strip under the row, joined at its left end
    if {$tap ne ""} {
        set yc [expr {$bottom - 0.9}]
        set left [expr {$x0 - 1.4}]
        set diff [expr {$well eq "" ? "psd" : "nsd"}]
        set cont [expr {$well eq "" ? "psc" : "nsc"}]
        rect $diff $left [expr {$yc - 0.18}] $right [expr {$yc + 0.18}]
        rect metal1 $left [expr {$yc - 0.13}] $right [expr {$yc + 0.13}]
        rect $cont [expr {$left + 0.1}] [expr {$yc - 0.08}] [expr {$right - 0.1}] [expr {$yc + 0.08}]
        via 1 [expr {$left + 0.3}] $yc
        pin $tap [expr {$left + 0.3}] $yc down
        set bottom [expr {$yc - 0.18}]
    }
    if {$well ne ""} {
        rect nwell [expr {$x0 - 1.9}] [expr {$bottom - 0.45}] [expr {$right + 0.5}] [expr {$ytop + 0.5}]
    }
    set rowbottom($index) [expr {$bottom - 0.5}]
}

proc downnets {tap devices} {
    set nets {}
    if {$tap ne ""} { lappend nets $tap }
    foreach spec $devices {
        lassign $spec kind name w l nf a b c
        if {$kind in {n p}} { lappend nets $a $c } else { lappend nets $a }
    }
    return [lsort -unique $nets]
}

proc upnets {row} {
    global pins
    set nets {}
    foreach pin $pins {
        lassign $pin net x y direction channel
        if {$channel == $row + 1} { lappend nets $net }
    }
    return [lsort -unique $nets]
}

proc maxdepth {devices} {
    set deepest 0
    foreach spec $devices { set deepest [expr {max($deepest, [depth $spec])}] }
    return $deepest
}

# Interleaved unit fingers of a matched pair, in the order given by pattern.
proc pair {pattern first second} {
    set devices {}
    set count 0
    foreach letter [split $pattern ""] {
        set spec [expr {$letter eq "A" ? $first : $second}]
        lset spec 1 "[lindex $spec 1]_$count"
        lappend devices $spec
        incr count
    }
    return $devices
}

# DEVICE ROWS
# {well tap devices}, bottom row first; each device is {kind name w l nf drain gate source} or {kind name w l upper lower}.
set rows {}
foreach name {md1 md2 md3 md4} {
    lappend rows [list "" vss [list [list n $name 10 10 20 vss lev_hi vss]]]
}
foreach name {md5 md6 md7 md8} {
    lappend rows [list vdd vdd [list [list p $name 10 10 20 vdd lev_lo vdd]]]
}

# op-amp NMOS: loads and second stage interleaved in pairs
lappend rows [list "" vss [concat \
    [pair ABBAAB {n xa_m3f 4 2 1 xa_o1p xa_nbias vss} {n xa_m4f 4 2 1 xa_o1n xa_nbias vss}] \
    [pair ABBA {n xa_m3c 4 2 1 xa_o1p xa_cmfb vss} {n xa_m4c 4 2 1 xa_o1n xa_cmfb vss}] \
    [list {n xa_mb1 4 2 1 xa_nbias xa_nbias vss} {n xa_me3 4 2 1 xa_cmfb xa_cmfb vss} {n xa_me4 4 2 1 xa_cmr xa_cmr vss}] \
    [list {n xa_mxp 0.85 3 1 xa_o1p xa_o1n vss} {n xa_mxn 0.85 3 1 xa_o1n xa_o1p vss}] \
    [pair ABBAABBAABBA {n xa_m6p 6 1.5 1 mo_p xa_o1p vss} {n xa_m6n 6 1.5 1 vctrl xa_o1n vss}]]]

# op-amp PMOS on vdd
lappend rows [list vdd vdd [list \
    {p xa_m0 8 1 1 ibias ibias vdd} {p xa_m5 8 1 5 xa_tail ibias vdd} {p xa_m7p 8 1 8 mo_p ibias vdd} \
    {p xa_m7n 8 1 8 vctrl ibias vdd} {p xa_me5 8 1 1 xa_etail ibias vdd} {p xa_mb2 3.6 1 1 xa_nbias ibias vdd}]]

# input pair in its own well on the tail
lappend rows [list xa_tail xa_tail \
    [pair ABBAABBAABBA {p xa_m1 7.5 1.5 1 xa_o1p vgm_p xa_tail} {p xa_m2 7.5 1.5 1 xa_o1n vgm_n xa_tail}]]

# common-mode sense pair in its own well on etail
lappend rows [list xa_etail xa_etail \
    [pair ABBA {p xa_me1 4 1 1 xa_cmfb xa_cms xa_etail} {p xa_me2 4 1 1 xa_cmr vcm xa_etail}]]

# master NMOS: reference switches, trim, preset, run inverter, phase generator, switched units
set masterN {
    {n ma1 1 0.13 1 lev_hi p1 ca} {n ma2 1 0.13 1 ca p2 vgm_n}
    {n mb1 1 0.13 1 lev_lo p1 cb} {n mb2 1 0.13 1 cb p2 vgm_p}
}
foreach bit {0 1 2 3} {
    lappend masterN [list n mta$bit 1 0.13 1 ca trim$bit ta$bit] [list n mga$bit 0.5 0.13 1 ta$bit trimb$bit vss]
    lappend masterN [list n mtb$bit 1 0.13 1 cb trim$bit tb$bit] [list n mgb$bit 0.5 0.13 1 tb$bit trimb$bit vss]
    lappend masterN [list n mi$bit 0.5 0.13 1 trimb$bit trim$bit vss]
}
lappend masterN \
    {n mr1 1 0.13 1 mo_p runb vctrl} {n mr2 1 0.13 1 vgm_p runb dump_m} {n mr5 1 0.13 1 vgm_n runb dump_m} \
    {n mr3 0.5 0.13 1 runb run vss} {n mp1 0.3 6 1 slow phi vss} {n mp3 0.5 0.13 1 phid slow vss} \
    {n mp7 1 0.13 1 nd phi nd1} {n mp8 1 0.13 1 nd1 phid vss} {n mp9 0.5 0.13 1 a1 nd vss} \
    {n mp13 0.5 0.13 1 q1 nd vss} {n mp14 0.5 0.13 1 q1 p2 vss} {n mp17 0.5 0.13 1 q2 a1 vss} \
    {n mp18 0.5 0.13 1 q2 p1 vss} {n mb10 0.5 0.13 1 q1b q1 vss} {n mb12 0.5 0.13 1 p1 q1b vss} \
    {n mb14 0.5 0.13 1 q2b q2 vss} {n mb16 0.5 0.13 1 p2 q2b vss} \
    {n u1_m1 0.5 1.6 1 u1_x phi vgm_p} {n u2_m1 0.5 1.6 1 u2_x phi vgm_n} \
    {n u1_m2 0.5 1.6 1 u1_x phib dump_m} {n u2_m2 0.5 1.6 1 u2_x phib dump_m}
lappend rows [list "" vss $masterN]

set masterP {}
foreach bit {0 1 2 3} { lappend masterP [list p mj$bit 1 0.13 1 trimb$bit trim$bit vdd] }
lappend masterP \
    {p mr4 1 0.13 1 runb run vdd} {p mp2 1 0.13 1 slow phi vdd} {p mp4 1 0.13 1 phid slow vdd} \
    {p mp5 1 0.13 1 nd phi vdd} {p mp6 1 0.13 1 nd phid vdd} {p mp10 1 0.13 1 a1 nd vdd} \
    {p mp11 2 0.13 1 q1m nd vdd} {p mp12 2 0.13 1 q1 p2 q1m} {p mp15 2 0.13 1 q2m a1 vdd} \
    {p mp16 2 0.13 1 q2 p1 q2m} {p mb11 1 0.13 1 q1b q1 vdd} {p mb13 1 0.13 1 p1 q1b vdd} \
    {p mb15 1 0.13 1 q2b q2 vdd} {p mb17 1 0.13 1 p2 q2b vdd}
lappend rows [list vdd vdd $masterP]

# level divider, switched-unit resistors and op-amp resistors, upper head first
lappend rows [list "" "" {
    {rhigh r1 1 40.15 vdd lev_hi} {rhigh r2 1 26.95 lev_hi lev_lo} {rhigh r3 1 2.58 lev_lo vss}
    {rhigh u1_r1 1 43.5 lev_hi u1_x} {rhigh u2_r1 1 43.5 lev_lo u2_x}
    {rppd xa_rzp 0.5 4.5 xa_o1p xa_zp} {rppd xa_rzn 0.5 4.5 xa_o1n xa_zn}
    {rhigh xa_rsp 0.5 120 mo_p xa_cms} {rhigh xa_rsn 0.5 120 vctrl xa_cms}
}]

# CHANNELS
# The channel under a row holds Metal3 tracks: low ones for the gates and heads that come up from the row
# below, high ones for the drains, sources and taps that come down from the row above, so no two Metal2
# stubs meet. A net in both halves is joined on its spine.
set pitch 0.5
proc order_tracks {below above} {
    set order {}
    foreach net $below { lappend order $net/up }
    foreach net $above { lappend order $net/down }
    return $order
}

set channelbottom 0.0
set index 0
foreach row $rows {
    lassign $row well tap devices
    set below [expr {$index > 0 ? [upnets [expr {$index - 1}]] : {}}]
    set tracks($index) [order_tracks $below [downnets $tap $devices]]
    set base($index) [expr {$channelbottom + 0.4}]
    set channeltop [expr {$base($index) + [llength $tracks($index)] * $pitch + 0.3}]
    set extra [expr {$tap ne "" ? 1.6 : 0.5}]
    set currentrow $index
    place_row $index [expr {$channeltop + $extra + [maxdepth $devices]}] $well $tap $devices
    set channelbottom [expr {$rowtop($index) + 0.3}]
    incr index
}
set tracks($index) [order_tracks [upnets [expr {$index - 1}]] {}]
set base($index) [expr {$channelbottom + 0.4}]
set rowsend [expr {$base($index) + [llength $tracks($index)] * $pitch + 0.5}]
set lastchannel $index

proc tracky {channel net} {
    global tracks base pitch
    set k [lsearch -exact $tracks($channel) $net]
    if {$k < 0} { error "net $net has no track in channel $channel" }
    return [expr {$base($channel) + ($k + 0.5) * $pitch}]
}

# stubs and their vias
array set span {}
foreach pin $pins {
    lassign $pin net x y direction channel
    set net $net/$direction
    set yt [tracky $channel $net]
    rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $yt
    via 2 $x $yt
    set key "$channel $net"
    if {[info exists span($key)]} {
        lassign $span($key) low high
        set span($key) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set span($key) [list $x $x]
    }
}

# REFERENCE AND TRIM ARRAY
# Unit 2.235 um MIMs at a 3.9 um pitch, top plates on vss under one TopMetal1 sheet, bottom plates taken by
# Via4 to Metal4 tracks under each row. A and B alternate; the trim bits lie in the middle four rows,
# each bit of one half point-symmetric to the same bit of the other; D is a dummy on vss.
set arraymap {
    DDDDDDDDDDDDDDDDDD
    DABABABABABABABABD
    DBABABABABABABABAD
    DABABABABABABABABD
    DBABABABABABABABAD
    DABABABABABABABABD
    DBABdhdhbfdhdhABAD
    DABADcgDaDDgcDABBD
    DBABDcgDDeDgcDABAD
    DABAhdhdfbhdhdABBD
    DBABABABABABABABAD
    DABABABABABABABABD
    DBABABABABABABABAD
    DABABABABABABABABD
    DBABABABABABABABAD
    DDDDDDDDDDDDDDDDDD
}
array set unitnet {D vss A ca B cb a ta0 b ta1 c ta2 d ta3 e tb0 f tb1 g tb2 h tb3}
set unitpitch 3.9
set connectors {}
proc connect {net x y} { global connectors; lappend connectors [list $net $x $y] }

set arrayx [expr {$x0 + 2.0}]
set arrayy [expr {$rowsend + 3.0}]
set unitcell [kitcell cap_cmim w 2.235 l 2.235]
set rows_in_map [llength $arraymap]
set columns [string length [lindex $arraymap 0]]
set arrayright [expr {$arrayx + ($columns - 1) * $unitpitch + 2.5}]
for {set r 0} {$r < $rows_in_map} {incr r} {
    set line [lindex $arraymap [expr {$rows_in_map - 1 - $r}]]
    set yc [expr {$arrayy + $r * $unitpitch}]
    set nets {}
    foreach letter [split $line ""] { lappend nets $unitnet($letter) }
    set nets [lsort -unique $nets]
    set count [llength $nets]
    for {set c 0} {$c < $columns} {incr c} {
        set xc [expr {$arrayx + $c * $unitpitch}]
        set net $unitnet([string index $line $c])
        put $unitcell "c_${r}_$c" $xc $yc
        set k [lsearch -exact $nets $net]
        via 4 [expr {$xc - 1.42}] [expr {$yc + ($k - ($count - 1) / 2.0) * $pitch}]
    }
    for {set k 0} {$k < $count} {incr k} {
        set yt [expr {$yc + ($k - ($count - 1) / 2.0) * $pitch}]
        rect metal4 [expr {$arrayx - 1.42 - 0.1}] [expr {$yt - 0.1}] $arrayright [expr {$yt + 0.1}]
        via 3 $arrayright $yt
        connect [lindex $nets $k] $arrayright $yt
    }
}
set arraytop [expr {$arrayy + ($rows_in_map - 1) * $unitpitch + 1.72}]
rect metal6 [expr {$arrayx - 1.72}] [expr {$arrayy - 1.72}] [expr {$arrayx + ($columns - 1) * $unitpitch + 1.72}] $arraytop
set sheet [expr {$arraytop + 1.5}]
rect metal6 [expr {$arrayx + 10}] [expr {$arraytop - 0.5}] [expr {$arrayx + 11.64}] [expr {$sheet + 0.82}]
topvia [expr {$arrayx + 10.82}] $sheet
stack 3 5 [expr {$arrayx + 10.82}] $sheet
connect vss [expr {$arrayx + 10.82}] $sheet

# SINGLE CAPACITORS
# Bottom plate by a Metal5 tab on the right, top plate by a TopMetal1 tab above it and TopVia1 down.
proc mim {name x y size top bottom {length ""}} {
    if {$length eq ""} { set length $size }
    set cell [kitcell cap_cmim w $size l $length wmax 60 lmax 60]
    set half [expr {$size / 2.0}]
    set cx [expr {$x + $half + 0.6}]
    set cy [expr {$y + $length / 2.0 + 0.6}]
    put $cell $name $cx $cy
    set edge [expr {$cx + $half + 0.6}]
    rect metal5 [expr {$edge - 0.5}] [expr {$cy - 1.0}] [expr {$edge + 0.8}] [expr {$cy - 0.4}]
    stack 3 5 [expr {$edge + 0.5}] [expr {$cy - 0.7}]
    connect $bottom [expr {$edge + 0.5}] [expr {$cy - 0.7}]
    rect metal6 [expr {$cx + $half - 1.5}] [expr {$cy + 0.5}] [expr {$edge + 2.9}] [expr {$cy + 2.14}]
    topvia [expr {$edge + 2.1}] [expr {$cy + 1.32}]
    stack 3 5 [expr {$edge + 2.1}] [expr {$cy + 1.32}]
    connect $top [expr {$edge + 2.1}] [expr {$cy + 1.32}]
    return [expr {$edge + 4.5}]
}

set bandy [expr {$sheet + 4.0}]
set x [expr {$x0 + 1.0}]
set x [mim ci1 $x $bandy 54.1 vgm_p vctrl]
set x [mim ci2 $x [expr {$bandy + 3.0}] 54.1 vgm_n mo_p]
set x [mim cdm $x [expr {$bandy + 6.0}] 40 dump_m vss]
set x [mim cp1 $x [expr {$bandy + 9.0}] 8 slow vss]
set bandy [expr {$bandy + 63.0}]
set x [expr {$x0 + 1.0}]
set x [mim xa_ccp $x $bandy 31 xa_zp mo_p 35]
set x [mim xa_ccn $x [expr {$bandy + 3.0}] 31 xa_zn vctrl 35]
set x [mim xa_csp $x [expr {$bandy + 6.0}] 14 mo_p xa_cms]
set x [mim xa_csn $x [expr {$bandy + 9.0}] 14 vctrl xa_cms]
set rightmost $x

# SPINES
# One vertical Metal4 spine a net, right of every row and block; tracks and connectors end on it with Via3.
set ports {phi phib run trim0 trim1 trim2 trim3 vcm ibias vctrl vdd vss}
set spineorder {
    vss vdd lev_hi lev_lo ca cb ta0 ta1 ta2 ta3 tb0 tb1 tb2 tb3 trim0 trim1 trim2 trim3 trimb0 trimb1 trimb2 trimb3
    vgm_p vgm_n dump_m mo_p vctrl vcm ibias run runb phi phib p1 p2 slow phid nd nd1 a1 q1 q1m q2 q2m q1b q2b
    u1_x u2_x xa_tail xa_o1p xa_o1n xa_nbias xa_cmfb xa_cmr xa_cms xa_etail xa_zp xa_zn
}
array set channelcount {}
foreach key [array names span] {
    set net [lindex [split [lindex $key 1] /] 0]
    if {![info exists channelcount($net)]} { set channelcount($net) 0 }
    incr channelcount($net)
}
set needed $ports
foreach net [array names channelcount] { if {$channelcount($net) > 1} { lappend needed $net } }
foreach connection $connectors { lappend needed [lindex $connection 0] }
set needed [lsort -unique $needed]

set rightedge $rightmost
foreach key [array names span] { set rightedge [expr {max($rightedge, [lindex $span($key) 1])}] }
set spinex [expr {$rightedge + 4.0}]
array set spine {}
foreach net $spineorder {
    if {$net in $needed} {
        set spine($net) $spinex
        set spinex [expr {$spinex + 0.6}]
    }
}
foreach net $needed { if {![info exists spine($net)]} { error "net $net needs a spine and has none" } }

array set reach {}
proc extend {net y} {
    global reach
    if {[info exists reach($net)]} {
        lassign $reach($net) low high
        set reach($net) [list [expr {min($low, $y)}] [expr {max($high, $y)}]]
    } else {
        set reach($net) [list $y $y]
    }
}

foreach key [array names span] {
    lassign $key channel tagged
    lassign $span($key) low high
    set yt [tracky $channel $tagged]
    set net [lindex [split $tagged /] 0]
    if {[info exists spine($net)]} {
        set high $spine($net)
        via 3 $high $yt
        extend $net $yt
    }
    rect metal3 [expr {$low - 0.145}] [expr {$yt - 0.1}] [expr {$high + 0.145}] [expr {$yt + 0.1}]
}
foreach connection $connectors {
    lassign $connection net x y
    rect metal3 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$spine($net) + 0.145}] [expr {$y + 0.1}]
    via 3 $spine($net) $y
    extend $net $y
}
set top 0
foreach net [array names spine] {
    lassign $reach($net) low high
    set top [expr {max($top, $high)}]
}
foreach net [array names spine] {
    lassign $reach($net) low high
    if {$net in $ports} { set high [expr {$top + 2.0}] }
    rect metal4 [expr {$spine($net) - 0.1}] [expr {$low - 0.145}] [expr {$spine($net) + 0.1}] [expr {$high + 0.145}]
}

# PORTS
# labelled on their spines' Metal4 at the top edge of the block
set index 1
foreach net $ports {
    set x $spine($net)
    box [um [expr {$x - 0.1}]] [um [expr {$top + 1.6}]] [um [expr {$x + 0.1}]] [um [expr {$top + 2.1}]]
    label $net c metal4
    port make $index
    incr index
}

# OUTPUT
select top cell
puts "SIZE [box values]"
gds write sb_master.gds
puts "LAYOUT WRITTEN"
quit -noprompt
