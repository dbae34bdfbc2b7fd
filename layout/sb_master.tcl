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
set pinsink pins
set currentrow 0
proc pin {net x y direction} {
    global currentrow pinsink
    upvar #0 $pinsink sink
    if {$currentrow eq "local"} { return }
    set channel [expr {$direction eq "up" ? $currentrow + 1 : $currentrow}]
    lappend sink [list $net $x $y $direction $channel]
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

# TRACKS AND STUBS
proc trackat {table bases pitch channel net} {
    upvar #0 $table tracklist $bases basey
    set k [lsearch -exact $tracklist($channel) $net]
    if {$k < 0} { error "net $net has no track in channel $channel" }
    return [expr {$basey($channel) + ($k + 0.5) * $pitch}]
}

# A span is the low and high end of what a track or riser reaches.
proc widen {spans key value} {
    upvar #0 $spans span
    if {[info exists span($key)]} {
        lassign $span($key) low high
        set span($key) [list [expr {min($low, $value)}] [expr {max($high, $value)}]]
    } else {
        set span($key) [list $value $value]
    }
}

# Each pin drops a Metal2 stub to its track, and each track's span grows to take it in.
proc stubs {pinlist trackproc spans} {
    foreach pin $pinlist {
        lassign $pin net x y direction channel
        set tagged $net/$direction
        set yt [$trackproc $channel $tagged]
        rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $yt
        via 2 $x $yt
        widen $spans "$channel $tagged" $x
    }
}

# every track in a table must carry a pin
proc checktracks {table spans} {
    upvar #0 $table tracklist $spans span
    foreach channel [array names tracklist] {
        foreach tagged $tracklist($channel) {
            if {$tagged eq "shield"} { continue }
            set key "$channel $tagged"
            if {![info exists span($key)]} { error "track $tagged in channel $channel has no pin" }
        }
    }
}

# ROWS
# A row is {well tap devices}; devices sit side by side from x0, tops aligned.
set x0 0.0
set gap 0.6
proc place_row {index ytop well tap devices} {
    global x0 gap rowbottom rowtop rowend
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
    set rowend($index) $right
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
    lappend rows [list "" vss [list [list n $name 10 40 5 vss lev_hi vss]]]
}
foreach name {md5 md6 md7 md8} {
    lappend rows [list vdd vdd [list [list p $name 10 40 5 vdd lev_lo vdd]]]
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

# master NMOS: trim inverters, run inverter, switched units
set masterN {}
foreach bit {0 1 2 3} {
    lappend masterN [list n mi$bit 0.5 0.13 1 trimb$bit trim$bit vss]
}
lappend masterN \
    {n mr1 1 0.13 1 mo_p runb vctrl} {n mr2 1 0.13 1 vgm_p runb dump_m} {n mr5 1 0.13 1 vgm_n runb dump_m} \
    {n mr3 0.5 0.13 1 runb run vss} \
    {n u1_m1 0.5 1.6 1 u1_x phi vgm_p} {n u2_m1 0.5 1.6 1 u2_x phi vgm_n} \
    {n u1_m2 0.5 1.6 1 u1_x phib dump_m} {n u2_m2 0.5 1.6 1 u2_x phib dump_m}
lappend rows [list "" vss $masterN]

set masterP {}
foreach bit {0 1 2 3} { lappend masterP [list p mj$bit 1 0.13 1 trimb$bit trim$bit vdd] }
lappend masterP \
    {p mr4 1 0.13 1 runb run vdd}
lappend rows [list vdd vdd $masterP]

# level divider, switched-unit resistors and op-amp resistors, upper head first
lappend rows [list "" "" {
    {rhigh r1 1 37.25 vdd lev_hi} {rhigh r2 1 26.95 lev_hi lev_lo} {rhigh r3 1 5.48 lev_lo vss}
    {rhigh u1_r1 1 43.5 lev_hi u1_x} {rhigh u2_r1 1 43.5 lev_lo u2_x}
    {rppd xa_rzp 0.5 4.5 xa_o1p xa_zp} {rppd xa_rzn 0.5 4.5 xa_o1n xa_zn}
    {rhigh xa_rsp 0.5 120 mo_p xa_cms} {rhigh xa_rsn 0.5 120 vctrl xa_cms}
}]

# CHANNELS
# The channel under a row holds Metal3 tracks: low ones for the gates and heads that come up from the row
# below, high ones for the drains, sources and taps that come down from the row above, so no two Metal2
# stubs meet. A net in both halves is joined on its spine.
# The op-amp's differential pairs of nets and the two virtual grounds never share a pair of neighbouring
# tracks, so a quiet net or the tail lies between them.
set pitch 0.5

# TRACK TABLE
# channel: tracks from the bottom
# run and runb lie between vss shields, because run's fall kicked runb to -71 mV and trim0 to -53 mV,
# and runb's rise kicked trimb0 to 1.373 V, through up to 32 fF of neighbouring tracks. So do phi, phib
# and the virtual ground vgm_n, and the trim nets lie apart from the op-amp's nets, which jump as run falls.
array set tracks {
    0  {vss/down}
    1  {lev_hi/up vss/down}
    2  {lev_hi/up vss/down}
    3  {lev_hi/up vss/down}
    4  {lev_hi/up vdd/down}
    5  {lev_lo/up vdd/down}
    6  {lev_lo/up vdd/down}
    7  {lev_lo/up vdd/down}
    8  {lev_lo/up xa_o1p/down vss/down mo_p/down xa_cmfb/down xa_cmr/down vctrl/down xa_nbias/down xa_o1n/down}
    9  {xa_o1p/up xa_nbias/up xa_cmfb/up xa_cmr/up xa_o1n/up
        ibias/down mo_p/down vdd/down vctrl/down xa_etail/down xa_nbias/down xa_tail/down}
    10 {ibias/up xa_o1p/down xa_tail/down xa_o1n/down}
    11 {vgm_n/up vgm_p/up xa_cmfb/down xa_cmr/down xa_etail/down}
    12 {vcm/up xa_cms/up
        shield trimb0/down shield vgm_n/down shield trimb1/down shield dump_m/down mo_p/down shield runb/down shield vctrl/down
        shield trimb2/down trimb3/down
        u1_x/down u2_x/down vss/down vgm_p/down}
    13 {phi/up shield phib/up shield run/up shield runb/up shield trim0/up trim1/up trim2/up trim3/up
        shield runb/down shield trimb0/down trimb1/down trimb2/down trimb3/down vdd/down}
    14 {shield run/up shield trim0/up trim1/up trim2/up trim3/up
        lev_hi/down lev_lo/down u1_x/down u2_x/down vss/down xa_cms/down xa_zn/down xa_zp/down}
    15 {xa_o1p/up lev_hi/up mo_p/up vdd/up vctrl/up lev_lo/up xa_o1n/up}
}

set channelbottom 0.0
set index 0
foreach row $rows {
    lassign $row well tap devices
    set base($index) [expr {$channelbottom + 0.4}]
    set channeltop [expr {$base($index) + [llength $tracks($index)] * $pitch + 0.3}]
    set extra [expr {$tap ne "" ? 1.6 : 0.5}]
    set currentrow $index
    place_row $index [expr {$channeltop + $extra + [maxdepth $devices]}] $well $tap $devices
    set channelbottom [expr {$rowtop($index) + 0.3}]
    incr index
}
set base($index) [expr {$channelbottom + 0.4}]
set rowsend [expr {$base($index) + [llength $tracks($index)] * $pitch + 0.5}]

set connectors {}
proc connect {net x y} { global connectors; lappend connectors [list $net $x $y] }

# PHASE GENERATOR
# The phase generator is wired in three channels of its own under the switch column, so that its nets stay
# short and slow's wiring adds to CP1 a capacitance that the layout fixes. Only phi, p1, p2, vdd and vss
# leave the group.
# Each inner node carries the gates of an NMOS to vss and a PMOS to vdd (mc), and every track and strap
# of the group lies between vss shields. At fast the edges kicked the nodes up to 131 mV beyond a rail
# through the couplings between neighbouring nets.
set groupN {
    {n mc1 1 1.4 1 vss phid vss} {n mc2 1 0.7 1 vss nd vss}
    {n mp19 0.3 0.13 1 slow phi slow_tail} {n mp1 0.3 6 1 slow_tail vdd vss} {n mp3 0.5 0.13 1 phid slow vss}
    {n mp8 1 0.13 1 nd1 phi vss} {n mp7 0.5 0.13 1 nd phid nd1} {n mp9 0.5 0.13 1 a1 nd vss}
    {n mp13 0.5 0.13 1 q1 nd vss} {n mp14 0.5 0.13 1 q1 p2 vss} {n mb10 0.5 0.13 1 q1b q1 vss}
    {n mb12 0.5 0.13 1 p1 q1b vss} {n mp17 0.5 0.13 1 q2 a1 vss} {n mp18 0.5 0.13 1 q2 p1 vss}
    {n mb14 0.5 0.13 1 q2b q2 vss} {n mb16 0.5 0.13 1 p2 q2b vss}
    {n mc3 1 0.7 1 vss a1 vss} {n mc4 1 0.7 1 vss q1 vss} {n mc5 1 0.7 1 vss q1b vss}
    {n mc6 1 0.7 1 vss q2 vss} {n mc7 1 0.7 1 vss q2b vss} {n mc8 1 0.7 1 vss p1 vss}
    {n mc9 1 0.7 1 vss p2 vss}
}
set groupP {
    {p mc10 1 1.4 1 vdd phid vdd} {p mc11 1 0.7 1 vdd nd vdd}
    {p mp2 0.5 0.13 1 slow phi vdd} {p mp4 2 0.13 1 phid slow vdd} {p mp5 0.5 0.13 1 nd phi vdd}
    {p mp6 0.5 0.13 1 nd phid vdd} {p mp10 1 0.13 1 a1 nd vdd} {p mp11 2 0.13 1 q1m nd vdd}
    {p mp12 0.5 0.13 1 q1 p2 q1m} {p mb11 0.5 0.13 1 q1b q1 vdd} {p mb13 1 0.13 1 p1 q1b vdd}
    {p mp15 2 0.13 1 q2m a1 vdd} {p mp16 0.5 0.13 1 q2 p1 q2m} {p mb15 0.5 0.13 1 q2b q2 vdd}
    {p mb17 1 0.13 1 p2 q2b vdd}
    {p mc12 1 0.7 1 vdd a1 vdd} {p mc13 1 0.7 1 vdd q1 vdd} {p mc14 1 0.7 1 vdd q1b vdd}
    {p mc15 1 0.7 1 vdd q2 vdd} {p mc16 1 0.7 1 vdd q2b vdd} {p mc17 1 0.7 1 vdd p1 vdd}
    {p mc18 1 0.7 1 vdd p2 vdd}
}

# A shield is a vss track between every two tracks of the group and at both ends.
proc shielded {nets} {
    set tracks {shield}
    foreach net $nets { lappend tracks $net shield }
    return $tracks
}

# group channels 100 to 102, tracks from the bottom
array set gtracks [list \
    100 [shielded {vss/down slow/down slow_tail/down phid/down nd1/down nd/down a1/down q1/down q1b/down p1/down q2/down q2b/down p2/down}] \
    101 [shielded {phi/up vdd/up slow/up phid/up nd/up p2/up q1/up q1b/up a1/up p1/up q2/up q2b/up
         slow/down phid/down nd/down a1/down q1m/down q1/down q1b/down p1/down q2m/down q2/down q2b/down p2/down vdd/down}] \
    102 [shielded {phi/up slow/up phid/up nd/up p2/up q1/up q1b/up a1/up p1/up q2/up q2b/up}]]
set gpitch 0.5
set outside {vss vdd phi p1 p2}

set gpins {}
set pinsink gpins
set savedx0 $x0
set rowsright 0
foreach index [array names rowend] { set rowsright [expr {max($rowsright, $rowend($index))}] }
set x0 [expr {$rowsright - 24.0}]
set channelbottom [expr {$rowsend + 1.0}]
foreach index {100 101} devices [list $groupN $groupP] well {"" vdd} tap {vss vdd} {
    set gbase($index) [expr {$channelbottom + 0.4}]
    set channeltop [expr {$gbase($index) + [llength $gtracks($index)] * $gpitch + 0.3}]
    set currentrow $index
    place_row $index [expr {$channeltop + 1.6 + [maxdepth $devices]}] $well $tap $devices
    set channelbottom [expr {$rowtop($index) + 0.3}]
}
set gbase(102) [expr {$channelbottom + 0.4}]
set grouptop [expr {$gbase(102) + [llength $gtracks(102)] * $gpitch + 0.5}]
set groupleft [expr {$x0 - 1.9}]
set groupright [expr {max($rowend(100), $rowend(101)) + 0.5}]
set x0 $savedx0
set pinsink pins
set currentrow ""

proc gtracky {channel net} { global gpitch; return [trackat gtracks gbase $gpitch $channel $net] }
stubs $gpins gtracky gspan
checktracks gtracks gspan

# STRAPS
# A net on more than one group track is joined by a Metal4 strap beside the group, on the side nearer its
# pins; the outside nets take the right side and leave from there on Metal3. A vss shield strap runs
# beside every strap, joined to every shield track.
array set gkeys {}
array set gmean {}
foreach key [array names gspan] {
    lassign $key channel tagged
    set net [lindex [split $tagged /] 0]
    lappend gkeys($net) $key
}
foreach pin $gpins { lappend gmean([lindex $pin 0]) [lindex $pin 1] }
set groupleft [expr {round($groupleft * 100.0) / 100.0}]
set groupright [expr {round($groupright * 100.0) / 100.0}]
set middle [expr {($groupleft + $groupright) / 2.0}]
set strapstep 1.1
set leftx [expr {$groupleft - $strapstep}]
set rightx [expr {$groupright + $strapstep}]
set shieldx [list [expr {$groupleft - $strapstep / 2.0}] [expr {$groupright + $strapstep / 2.0}]]
set strapped {phid nd a1 q1 q1b q2 q2b p1 p2 phi vdd}
foreach net $strapped {
    set xs $gmean($net)
    set mean [expr {[tcl::mathop::+ {*}$xs] / [llength $xs]}]
    if {$net ni $outside && $mean < $middle} {
        set strapx($net) $leftx
        lappend shieldx [expr {$leftx - $strapstep / 2.0}]
        set leftx [expr {$leftx - $strapstep}]
    } else {
        set strapx($net) $rightx
        lappend shieldx [expr {$rightx + $strapstep / 2.0}]
        set rightx [expr {$rightx + $strapstep}]
    }
}
foreach net [array names gkeys] {
    if {[llength $gkeys($net)] > 1 && $net ni $strapped && $net ni {slow vss}} { error "net $net has no group strap" }
}
set shieldx [lsort -real $shieldx]
set groupright [expr {[lindex $shieldx end] + 0.5}]

# CP1 left of the group: bottom plate to vss at x = edge + 0.5, top plate to slow at x = edge + 2.1
set cpsize 5.9
set cpcell [kitcell cap_cmim w $cpsize l $cpsize wmax 60 lmax 60]
set cpedge [expr {min($groupleft - 6.0, [lindex $shieldx 0] - 2.8)}]
set cpx [expr {$cpedge - $cpsize / 2.0 - 0.6}]
set cpy [expr {[gtracky 101 slow/up] + 2.0}]
put $cpcell cp1 $cpx $cpy
rect metal5 [expr {$cpedge - 0.5}] [expr {$cpy - 1.0}] [expr {$cpedge + 0.8}] [expr {$cpy - 0.4}]
via 4 [expr {$cpedge + 0.5}] [expr {$cpy - 0.7}]
rect metal6 [expr {$cpx + $cpsize / 2.0 - 1.5}] [expr {$cpy + 0.5}] [expr {$cpedge + 2.9}] [expr {$cpy + 2.14}]
topvia [expr {$cpedge + 2.1}] [expr {$cpy + 1.32}]
via 4 [expr {$cpedge + 2.1}] [expr {$cpy + 1.32}]
set strapx(slow) [expr {$cpedge + 2.1}]
set strapx(vss) [expr {$cpedge + 0.5}]

# shield tracks from the vss strap across every shield strap
set shieldys {}
foreach channel {100 101 102} {
    set k 0
    foreach tagged $gtracks($channel) {
        if {$tagged eq "shield"} {
            set yt [expr {$gbase($channel) + ($k + 0.5) * $gpitch}]
            rect metal3 [expr {$strapx(vss) - 0.145}] [expr {$yt - 0.1}] [expr {[lindex $shieldx end] + 0.145}] [expr {$yt + 0.1}]
            via 3 $strapx(vss) $yt
            foreach xs $shieldx { via 3 $xs $yt }
            lappend shieldys $yt
        }
        incr k
    }
}
set shieldys [lsort -real $shieldys]
foreach xs $shieldx {
    rect metal4 [expr {$xs - 0.1}] [expr {[lindex $shieldys 0] - 0.145}] [expr {$xs + 0.1}] [expr {[lindex $shieldys end] + 0.145}]
}

foreach net [array names gkeys] {
    set ys {}
    foreach key $gkeys($net) {
        lassign $key channel tagged
        lassign $gspan($key) low high
        set yt [gtracky $channel $tagged]
        if {[info exists strapx($net)]} {
            set low [expr {min($low, $strapx($net))}]
            set high [expr {max($high, $strapx($net))}]
            via 3 $strapx($net) $yt
            lappend ys $yt
        }
        rect metal3 [expr {$low - 0.145}] [expr {$yt - 0.1}] [expr {$high + 0.145}] [expr {$yt + 0.1}]
    }
    if {$net eq "slow"} { lappend ys [expr {$cpy + 1.32}] }
    if {$net eq "vss"} { lappend ys [expr {$cpy - 0.7}] {*}$shieldys }
    if {[llength $ys] > 1} {
        set ys [lsort -real $ys]
        rect metal4 [expr {$strapx($net) - 0.1}] [expr {[lindex $ys 0] - 0.145}] [expr {$strapx($net) + 0.1}] [expr {[lindex $ys end] + 0.145}]
    }
}

# outside nets leave from their highest track, which lies nearest the switch column
foreach net $outside {
    set best ""
    foreach key $gkeys($net) {
        lassign $key channel tagged
        set yt [gtracky $channel $tagged]
        if {$best eq "" || $yt > $best} { set best $yt; set bestkey $key }
    }
    set xs [expr {[info exists strapx($net)] && $net ne "vss" ? $strapx($net) : [lindex $gspan($bestkey) 1]}]
    connect $net $xs $best
}

proc tracky {channel net} { global pitch; return [trackat tracks base $pitch $channel $net] }
stubs $pins tracky span
checktracks tracks span

# REFERENCE AND TRIM ARRAY
# Unit 2.235 um MIMs with their top plates on ca, cb and the trim nodes and their bottom plates on vss.
# Each block of one net is a single TopMetal1 sheet over units at the 2.84 um minimum pitch (the generator draws 2.24 um), and the
# Metal5 under it is vss, so the signal sees no edges inside a block and the substrate not at all.
# Blocks of different nets are 8.2 um apart, beyond the extractor's 8 um side halo, so they do not couple.
# Rows from the bottom; the centroid is shared along y: the A blocks and the B blocks are mirrored about
# the trim band at the centre, and the trim rows alternate the two halves bit by bit.
# Dummies on vss line the top, the bottom and the left side; the right side is left open for the tabs
# that take every net to its switch.
set unitpitch 2.84
set dummypitch 3.48
set blockgap 10.0
set columns 23
set contacthalf 0.92
set unitcell [kitcell cap_cmim w 2.235 l 2.235]

# ROW TABLE
# The first row of each A and B block is short by 2 or 3 units: 87 units a half, since the sheet's edges and
# wiring add about 40 fF a half. A short row keeps its dummy in the first column, and its sheet starts further in.
# {net first count tab} a row segment, y step to the row from the one below
set arrayrows {
    {0         {{vss 0 23 0}}}
    {3.48      {{ca 2 21 0}}}
    {2.84      {{ca 0 23 1}}}
    {10.0      {{cb 2 21 1}}}
    {2.84      {{cb 0 23 0}}}
    {10.0      {{ta1 21 2 1}}}
    {3.48      {{tb3 15 8 1}}}
    {3.48      {{ta2 19 4 1}}}
    {3.48      {{tb0 22 1 1}}}
    {3.48      {{ta0 22 1 1}}}
    {3.48      {{tb2 19 4 1}}}
    {3.48      {{ta3 15 8 1}}}
    {3.48      {{tb1 21 2 1}}}
    {10.0      {{cb 3 20 0}}}
    {2.84      {{cb 0 23 1}}}
    {10.0      {{ca 3 20 1}}}
    {2.84      {{ca 0 23 0}}}
    {3.48      {{vss 0 23 0}}}
}
set tabs {}

set arraywidth [expr {($columns - 1) * $unitpitch + 12.0}]
set rowright 0
foreach key [array names span] { set rowright [expr {max($rowright, [lindex $span($key) 1])}] }
set arrayx [expr {max($x0 + 8.0, $rowright - $arraywidth)}]
set arrayy [expr {$grouptop + 4.0}]
set lastx [expr {$arrayx + ($columns - 1) * $unitpitch}]
set tabx [expr {$lastx + 1.12 + 0.6 + 1.0 + 0.41}]
set dummyx [expr {$arrayx - $dummypitch}]
set viax [expr {$dummyx - $contacthalf - 1.53}]
set sheetleft [expr {$viax - 0.41 - 0.3}]

# units and their sheets
set y $arrayy
set previous ""
set rowys {}
foreach row $arrayrows {
    lassign $row step segments
    set y [expr {$y + $step}]
    lappend rowys $y
    foreach segment $segments {
        lassign $segment net first count tab
        for {set c $first} {$c < $first + $count} {incr c} {
            put $unitcell "c_[llength $rowys]_$c" [expr {$arrayx + $c * $unitpitch}] $y
        }
        set left [expr {$arrayx + $first * $unitpitch - $contacthalf}]
        set right [expr {$arrayx + ($first + $count - 1) * $unitpitch + $contacthalf}]
        set low [expr {$y - $contacthalf}]
        rect metal6 $left $low $right [expr {$y + $contacthalf}]
        if {$previous eq $net && $step < 3.0} {
            set low [expr {$y - $step}]
            rect metal6 [expr {max($left, $previousleft)}] $low [expr {min($right, $previousright)}] $y
        }

        # dummy at the left end, with its top plate dropped to the vss Metal5 by a TopVia1
        if {$net ne "vss"} {
            set xd $dummyx
            put $unitcell "d_[llength $rowys]" $xd $y
            rect metal6 [expr {$viax - 0.82}] [expr {$y - $contacthalf}] [expr {$xd + $contacthalf}] [expr {$y + $contacthalf}]
            if {$low < $y - $contacthalf} {
                rect metal6 [expr {$viax - 0.82}] $low [expr {$xd + $contacthalf}] $y
            }
        } else {
            put $unitcell "d_[llength $rowys]" $dummyx $y
            rect metal6 [expr {$viax - 0.82}] [expr {$y - $contacthalf}] $right [expr {$y + $contacthalf}]
        }
        topvia $viax $y

        if {$tab} {
            rect metal6 [expr {$right - 0.2}] [expr {$y - 0.82}] $tabx [expr {$y + 0.82}]
            topvia $tabx $y
            stack 3 5 $tabx $y
            lappend tabs [list $net $y]
        }
        set previous $net
        set previousleft $left
        set previousright $right
    }
}
set arraytop [expr {$y + 1.72}]

# vss Metal5: one band a block, joined by a strip down the left side
set bands {}
set bandlow [lindex $rowys 0]
set bandhigh $bandlow
foreach row [lrange $arrayrows 1 end] yr [lrange $rowys 1 end] {
    if {[lindex $row 0] > 5.0} {
        lappend bands [list $bandlow $bandhigh]
        set bandlow $yr
    }
    set bandhigh $yr
}
lappend bands [list $bandlow $bandhigh]
foreach band $bands {
    lassign $band low high
    rect metal5 $sheetleft [expr {$low - 1.72}] [expr {$lastx + 1.72}] [expr {$high + 1.72}]
}
rect metal5 $sheetleft [expr {[lindex $rowys 0] - 1.72}] [expr {$sheetleft + 1.6}] [expr {$y + 1.72}]
stack 3 5 $viax [lindex $rowys 0]
connect vss $viax [lindex $rowys 0]
set sheet [expr {$arraytop + 1.5}]

# REFERENCE SWITCHES
# The Cref and trim switches sit in a column beside the tabs, so every ca, cb, ta and tb connection is a
# stub of a few um. A slice is a pair of NMOS at one tab: the left one takes its outer terminal to vss or a
# spine, the middle node goes to the tab, the right one to the ca or cb riser or a spine. Gates, lev_hi,
# lev_lo and the virtual grounds go to their spines on Metal3.
# ca and cb rise on Metal4 with a vss Metal4 between them, and only cross each other at right angles.
set switchx [expr {$tabx + 1.8}]
set pairstep 1.3
set tiex [expr {$switchx - 1.305}]
set riser(ca) [expr {$switchx + $pairstep + 1.6}]
set riser(vss) [expr {$riser(ca) + 1.0}]
set riser(cb) [expr {$riser(vss) + 1.0}]
set columnright [expr {$riser(cb) + 1.0}]

# SLICE TABLE
# tab net: {left device} {right device}, each {name w left-net gate right-net}; the middle net is the tab's
array set slices {
    ca  {{ma1 1 lev_hi p1 ca} {ma2 1 ca p2 vgm_n}}
    cb  {{mb1 1 lev_lo p1 cb} {mb2 1 cb p2 vgm_p}}
}
foreach bit {0 1 2 3} {
    set slices(ta$bit) [list [list mga$bit 0.5 vss trimb$bit ta$bit] [list mta$bit 1 ta$bit trim$bit ca]]
    set slices(tb$bit) [list [list mgb$bit 0.5 vss trimb$bit tb$bit] [list mtb$bit 1 tb$bit trim$bit cb]]
}

# Metal3 line from a point to a riser, with Via3 on the riser
proc toriser {net x y} {
    global riser
    rect metal3 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$riser($net) + 0.145}] [expr {$y + 0.1}]
    via 3 $riser($net) $y
}

set currentrow local
array set riserspan {}

set placed {}
set phaseshields {}
foreach tab $tabs {
    lassign $tab middle y
    if {$middle in $placed} {
        toriser $middle $tabx $y
        widen riserspan $middle $y
        continue
    }
    lappend placed $middle
    lassign $slices($middle) leftdevice rightdevice
    lassign $leftdevice leftname leftw leftnet leftgate
    lassign $rightdevice rightname rightw - rightgate rightnet
    set xl $switchx
    set xr [expr {$switchx + $pairstep}]
    set ytop [expr {$y + min($leftw, $rightw) / 2.0}]
    mos nmos $leftname $xl $ytop $leftw 0.13 1 $leftnet $leftgate $middle
    mos nmos $rightname $xr $ytop $rightw 0.13 1 $middle $rightgate $rightnet

    # middle node: Metal2 between the inner terminals, Metal3 from the tab over the left device
    rect metal2 [expr {$xl + 0.255}] [expr {$y - 0.145}] [expr {$xr - 0.255}] [expr {$y + 0.145}]
    set xm [expr {($xl + $xr) / 2.0}]
    via 2 $xm $y
    if {[info exists riser($middle)]} {
        toriser $middle $tabx $y
        widen riserspan $middle $y
    } else {
        rect metal3 [expr {$tabx - 0.145}] [expr {$y - 0.1}] [expr {$xm + 0.145}] [expr {$y + 0.1}]
    }

    # outer terminals
    set xo [expr {$xr + 0.255}]
    via 2 $xo [expr {$y - 0.5}]
    if {[info exists riser($rightnet)]} {
        toriser $rightnet $xo [expr {$y - 0.5}]
        widen riserspan $rightnet [expr {$y - 0.5}]
    } else {
        connect $rightnet $xo [expr {$y - 0.5}]
    }
    set xo [expr {$xl - 0.255}]
    if {$leftnet eq "vss"} {
        rect metal1 $tiex [expr {$y - 0.1}] $xo [expr {$y + 0.1}]
        rect metal2 [expr {$xo - 0.1}] [expr {$y - 0.6}] [expr {$xo + 0.1}] [expr {$y + 0.2}]
    } else {
        rect metal2 [expr {$xo - 0.1}] [expr {$y - 1.0}] [expr {$xo + 0.1}] [expr {$y - 0.4}]
        via 2 $xo [expr {$y - 1.0}]
        connect $leftnet $xo [expr {$y - 1.0}]
    }

    # gates: the right one straight up to Metal3, the left one 0.6 um higher, or 1.2 um with a vss
    # shield between where the gates are the two phases
    set yg [expr {$ytop + 0.5}]
    set rise [expr {$leftgate in {p1 p2} ? 1.2 : 0.6}]
    stack 1 3 $xr $yg
    connect $rightgate $xr $yg
    rect metal2 [expr {$xl - 0.1}] $yg [expr {$xl + 0.1}] [expr {$yg + $rise}]
    via 2 $xl [expr {$yg + $rise}]
    connect $leftgate $xl [expr {$yg + $rise}]
    if {$rise > 1.0} { lappend phaseshields [list [expr {$xl - 0.3}] [expr {$yg + 0.6}] $leftgate $rightgate] }
}
foreach net [array names slices] {
    if {$net ni $placed} { error "switch slice $net has no tab" }
}

# body tie down the column, joined to the vss riser and the vss spine halfway between the two lowest tabs
set tielow [expr {[lindex [lsort -real -index 1 $tabs] 0 1] - 1.5}]
set tiehigh [expr {[lindex [lsort -real -index 1 $tabs] end 1] + 2.0}]
rect psd [expr {$tiex - 0.18}] $tielow [expr {$tiex + 0.18}] $tiehigh
rect metal1 [expr {$tiex - 0.13}] $tielow [expr {$tiex + 0.13}] $tiehigh
rect psc [expr {$tiex - 0.08}] [expr {$tielow + 0.1}] [expr {$tiex + 0.08}] [expr {$tiehigh - 0.1}]
set sorted [lsort -real [lmap tab $tabs {lindex $tab 1}]]
set yv [expr {([lindex $sorted 0] + [lindex $sorted 1]) / 2.0}]
stack 1 3 $tiex $yv
via 3 $riser(vss) $yv
connect vss $tiex $yv
set riserspan(vss) [list [lindex $riserspan(ca) 0] [lindex $riserspan(ca) 1]]

foreach net {ca vss cb} {
    lassign $riserspan($net) low high
    rect metal4 [expr {$riser($net) - 0.1}] [expr {$low - 0.145}] [expr {$riser($net) + 0.1}] [expr {$high + 0.145}]
}
set currentrow ""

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
# run lies between the supplies and each phase of the reference switches between quiet spines. A shield
# is a vss spine of the block's full height: phi and phib lie between shields, and so do the virtual grounds,
# whose kicks reached the trim nets.
set spineorder {
    vss run vdd p1 lev_hi p2 lev_lo trim0 trim1 trim2 trim3 trimb0 trimb1 trimb2 trimb3
    shield vgm_p shield vgm_n shield mo_p vcm vctrl ibias dump_m runb shield phi shield phib shield
    u1_x u2_x xa_o1p xa_tail xa_o1n xa_nbias xa_cmfb xa_cmr xa_cms xa_etail xa_zp xa_zn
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

set rightedge [expr {max($rightmost, $columnright, $groupright)}]
foreach key [array names span] { set rightedge [expr {max($rightedge, [lindex $span($key) 1])}] }
set spinex [expr {$rightedge + 4.0}]
array set spine {}
set shieldspines {}
foreach net $spineorder {
    if {$net eq "shield"} {
        lappend shieldspines $spinex
        set spinex [expr {$spinex + 0.6}]
    } elseif {$net in $needed} {
        set spine($net) $spinex
        set spinex [expr {$spinex + 0.6}]
    }
}
foreach net $needed { if {![info exists spine($net)]} { error "net $net needs a spine and has none" } }

array set reach {}

foreach key [array names span] {
    lassign $key channel tagged
    lassign $span($key) low high
    set yt [tracky $channel $tagged]
    set net [lindex [split $tagged /] 0]
    if {[info exists spine($net)]} {
        set high $spine($net)
        via 3 $high $yt
        widen reach $net $yt
    }
    rect metal3 [expr {$low - 0.145}] [expr {$yt - 0.1}] [expr {$high + 0.145}] [expr {$yt + 0.1}]
}
foreach connection $connectors {
    lassign $connection net x y
    rect metal3 [expr {$x - 0.145}] [expr {$y - 0.1}] [expr {$spine($net) + 0.145}] [expr {$y + 0.1}]
    via 3 $spine($net) $y
    widen reach $net $y
}

# SHIELDS
# Shield tracks of the channels run from the rows' left edge to the vss spine; the shield between the
# phases at the reference switches runs past both phase spines.
foreach channel [array names tracks] {
    set k 0
    foreach tagged $tracks($channel) {
        if {$tagged eq "shield"} {
            set yt [expr {$base($channel) + ($k + 0.5) * $pitch}]
            rect metal3 [expr {$x0 - 1.4}] [expr {$yt - 0.1}] [expr {$spine(vss) + 0.145}] [expr {$yt + 0.1}]
            via 3 $spine(vss) $yt
            widen reach vss $yt
        }
        incr k
    }
}
foreach shield $phaseshields {
    lassign $shield xs y first second
    set end [expr {max($spine($first), $spine($second)) + 0.5}]
    rect metal3 $xs [expr {$y - 0.1}] $end [expr {$y + 0.1}]
    via 3 $spine(vss) $y
    widen reach vss $y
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

# shield spines, joined to the vss spine at its foot, where no other spine reaches
set foot [lindex $reach(vss) 0]
rect metal3 $spine(vss) [expr {$foot - 0.1}] [expr {[lindex $shieldspines end] + 0.145}] [expr {$foot + 0.1}]
foreach xs $shieldspines {
    via 3 $xs $foot
    rect metal4 [expr {$xs - 0.1}] [expr {$foot - 0.145}] [expr {$xs + 0.1}] [expr {$top + 2.145}]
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
