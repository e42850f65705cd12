# Magic script: the drawn CCO pair (cells/cco_pair.spice)
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cco_pair.tcl
#
# Devices come from the kit's generators, one subcell for each size, each in its own
# tap ring. Devices of one row and one body net abut, so their rings merge. Every
# terminal leaves its device upwards on metal 1, drops a metal 2 stub to a metal 3
# track in the channel above its row, and tracks of one net meet on a metal 2 spine
# at the side of the block. No two stubs of a row share an x, so nothing crosses on
# one layer.

set out [expr {[info exists env(LAYOUT_DIR)] ? $env(LAYOUT_DIR) : "build/layout"}]
file mkdir $out
cd $out
# load would read an earlier run's cells back from disk
foreach f [glob -nocomplain *.mag *.gds] { file delete $f }
snap internal

# rules of the routing, um
set via_pitch 0.45 ;# closest two stubs of different nets
set track_pitch 1.0
set spine_pitch 0.8
set ring_spine_pitch 1.6
set group_gap 2.6   ;# between tap rings of different wells, room for a body tab

proc um {v} { return "[format %.3f $v]um" }
proc rect {layer x0 y0 x1 y1} {
    box [um $x0] [um $y0] [um $x1] [um $y1]
    paint $layer
}
proc via1 {x y} {
    box [um [expr {$x - 0.13}]] [um [expr {$y - 0.13}]] [um [expr {$x + 0.13}]] [um [expr {$y + 0.13}]]
    sky130::via1_draw
}
proc via2 {x y} {
    box [um [expr {$x - 0.14}]] [um [expr {$y - 0.14}]] [um [expr {$x + 0.14}]] [um [expr {$y + 0.14}]]
    sky130::via2_draw
}
proc mcon {x y} {
    box [um [expr {$x - 0.085}]] [um [expr {$y - 0.085}]] [um [expr {$x + 0.085}]] [um [expr {$y + 0.085}]]
    sky130::mcon_draw
}

# device geometry of the generators (topc 1, botc 0, guard 1), about the device origin
proc geometry {model w l} {
    set p [string match *pfet* $model]
    set off [expr {$p ? 0.18 : 0.155}]
    dict set g sdx [expr {$l / 2.0 + 0.145}]
    dict set g top [expr {$w / 2.0 - $off}]
    dict set g gate_top [expr {$w / 2.0 - $off + ($p ? 0.435 : 0.39)}]
    dict set g ring_x [expr {$l / 2.0 + 0.29 + 0.51}]
    dict set g ring_y [expr {$w / 2.0 + ($p ? 0.74 : 0.715)}]
    # source and drain jog outwards to clear the gate contact
    dict set g jog [expr {$l < 0.5 ? 0.25 : 0.12}]
    return $g
}

proc device_cell {model w l} {
    global cells
    set name [string map {. p} "cco_${model}_${w}_${l}"]
    if {![info exists cells($name)]} {
        load $name -force
        box 0 0 0 0
        set p [dict merge [sky130::sky130_fd_pr__${model}_defaults] \
                   [list w $w l $l nf 1 guard 1 topc 1 botc 0 full_metal 0]]
        sky130::sky130_fd_pr__${model}_draw $p
        save $name
        set cells($name) 1
    }
    return $name
}

# ------------------------------------------------------------------------------
# netlist by rows
# A device is {name model w l drain gate source}; bodies follow the row's group.
# A row is a list of groups {body devices}, placed about x = 0.

proc ring_devices {ring} {
    set s [expr {$ring eq "xrp" ? "sump" : "sumn"}]
    set ck [expr {$ring eq "xrp" ? "ckp" : "ckn"}]
    set n {}
    foreach i {1 2 3 4 5 6 7 8 9} { lappend n ${ring}_n$i }
    set d(enable_p) [list \
        [list xmep pfet_01v8_lvt 2 0.54 ${ring}_n1 en $s] \
        [list xmfp pfet_01v8_lvt 14.4 0.54 ${ring}_n1 ${ring}_n9 $s]]
    set d(enable_n) [list \
        [list xmen nfet_01v8_lvt 4 0.54 ${ring}_e1 en vss] \
        [list xmfn nfet_01v8_lvt 2.5 0.54 ${ring}_n1 ${ring}_n9 ${ring}_e1]]
    foreach i {2 3 4 5 6 7 8 9} {
        set d(p$i) [list xmp$i pfet_01v8_lvt 14.4 0.54 ${ring}_n$i ${ring}_n[expr {$i - 1}] $s]
        set d(n$i) [list xmn$i nfet_01v8_lvt 2 0.54 ${ring}_n$i ${ring}_n[expr {$i - 1}] vss]
    }
    set d(hold_lvt) [list xmhn nfet_01v8_lvt 2 0.54 $s $s ${ring}_h2]
    set d(ra) [list xmra nfet_01v8_lvt 2 0.15 ${ring}_ra ${ring}_n5 vss]
    set d(rb) [list xmrb nfet_01v8_lvt 2 0.15 ${ring}_rb ${ring}_n6 vss]
    set d(aux_p) [list \
        [list xmhip pfet_01v8 0.84 0.15 ${ring}_enb en vddd] \
        [list xmla pfet_01v8 0.42 0.5 ${ring}_ra ${ring}_rb vddd] \
        [list xmlb pfet_01v8 0.42 0.5 ${ring}_rb ${ring}_ra vddd] \
        [list xmop pfet_01v8 1.3 0.15 $ck ${ring}_ra vddd]]
    set d(aux_n) [list \
        [list xmhin nfet_01v8 0.42 0.15 ${ring}_enb en vss] \
        [list xmhs nfet_01v8 2 0.15 ${ring}_h2 ${ring}_enb vss] \
        [list xmon nfet_01v8 0.65 0.15 $ck ${ring}_ra vss]]
    return [array get d]
}

# swap drain and source, for the mirrored half
proc mirrored {devices} {
    set r {}
    foreach dev [lreverse $devices] {
        lassign $dev name model w l drain gate source
        lappend r [list $name $model $w $l $source $gate $drain]
    }
    return $r
}

array set rp [ring_devices xrp]
array set rn [ring_devices xrn]

# CCO_P on the left and CCO_N on the right, each row of one ring the mirror image of
# the other's, so that the two rings see the same wiring. Stages run in order along
# the rows and keep the ring nodes short.
set ring_pmos [concat $rp(enable_p) [list $rp(p2) $rp(p3) $rp(p4) $rp(p5) $rp(p6) $rp(p7) $rp(p8) $rp(p9)]]
set ring_nmos [concat $rp(enable_n) [list $rp(n2) $rp(n3) $rp(n4) $rp(n5) $rp(n6) $rp(n7) $rp(n8) $rp(n9) \
                   $rp(hold_lvt) $rp(ra) $rp(rb)]]
set mirror_pmos [concat $rn(enable_p) [list $rn(p2) $rn(p3) $rn(p4) $rn(p5) $rn(p6) $rn(p7) $rn(p8) $rn(p9)]]
set mirror_nmos [concat $rn(enable_n) [list $rn(n2) $rn(n3) $rn(n4) $rn(n5) $rn(n6) $rn(n7) $rn(n8) $rn(n9) \
                   $rn(hold_lvt) $rn(ra) $rn(rb)]]
proc pair_row {body_left body_right left right} {
    return [list [list $body_left $left] [list $body_right [mirrored $right]]]
}

set rows {}
lappend rows [list ring_pmos [pair_row sump sumn $ring_pmos $mirror_pmos]]
lappend rows [list ring_nmos [pair_row vss vss $ring_nmos $mirror_nmos]]
lappend rows [list ring_aux_p [pair_row vddd vddd $rp(aux_p) $rn(aux_p)]]
lappend rows [list ring_aux_n [pair_row vss vss $rp(aux_n) $rn(aux_n)]]

# trim switch drivers
set drv_p {}
set drv_n {}
foreach {in out} {trim0 trimb0 trim1 trimb1 trim2 trimb2 trim3 trimb3 trim4 trimb4} {
    lappend drv_p [list xmi${out}p pfet_01v8 0.84 0.15 $out $in vddd]
    lappend drv_n [list xmi${out}n nfet_01v8 0.42 0.15 $out $in vss]
}
lappend rows [list drivers_p [list [list vddd $drv_p]]]
lappend rows [list drivers_n [list [list vss $drv_n]]]

# steering and trim switches, the SUMP side the mirror of the SUMN side. Each half-tail's
# cascode stands between its switches, and each input's two inverters at the row's end,
# so that the tail nodes and the switch gates stay local and their edges sharp. Tail A's
# switches and drivers are the mirror image of tail B's, so that both inputs see the same
# wiring: at first the switch order left UPB with 30 fF against 14 fF on DNB, and the two
# gains through zero 3.3% apart.
set sw_p {}
foreach b {4 3 2 1 0} w {6.72 3.36 1.68 0.84 0.42} {
    lappend sw_p [list xmb${b}p nfet_01v8 $w 0.15 sump trim$b tb$b]
}
lappend sw_p [list xmsap nfet_01v8 2 0.15 sump upb tca]
lappend sw_p [list xmsbp nfet_01v8 2 0.15 sump dnl tcb]
lappend sw_p [list xmtac nfet_01v8 8 1 tsa vbnc tca]
set sw_n [list [list xmtbc nfet_01v8 8 1 tcb vbnc tsb] \
              [list xmsan nfet_01v8 2 0.15 tca upl sumn] [list xmsbn nfet_01v8 2 0.15 tcb dnb sumn]]
foreach b {0 1 2 3 4} w {0.42 0.84 1.68 3.36 6.72} {
    lappend sw_n [list xmb${b}n nfet_01v8 $w 0.15 tb$b trimb$b sumn]
}
set up_p [list [list xmiuplp pfet_01v8 1.68 0.15 upl upb vddd] [list xmiupbp pfet_01v8 1.68 0.15 upb up_in vddd]]
set up_n [list [list xmiupln nfet_01v8 0.84 0.15 upl upb vss] [list xmiupbn nfet_01v8 0.84 0.15 upb up_in vss]]
set dn_p [list [list xmidnbp pfet_01v8 1.68 0.15 vddd dn_in dnb] [list xmidnlp pfet_01v8 1.68 0.15 vddd dnb dnl]]
set dn_n [list [list xmidnbn nfet_01v8 0.84 0.15 vss dn_in dnb] [list xmidnln nfet_01v8 0.84 0.15 vss dnb dnl]]
lappend rows [list switches [list [list vddd $up_p] [list vss [concat $up_n $sw_p $sw_n $dn_n]] \
                                 [list vddd $dn_p]]]

# centre sources, common centroid about the reference, dummies at the ends
proc dummy {model w l net} { return [list dummy $model $w $l $net $net $net] }
set order {d p n n p p n n r p p n n p p n d}
set cs {}
set cc {}
set ip 0
set in 0
foreach slot $order {
    switch $slot {
        d { lappend cs [dummy pfet_01v8_lvt 20 8 vdda]
            lappend cc [dummy pfet_01v8_lvt 14 1 vdda] }
        p { lappend cs [list xmcp$ip pfet_01v8_lvt 20 8 csp vbcs vdda]
            lappend cc [list xmccp pfet_01v8_lvt 14 1 sump vbcc csp]
            incr ip }
        n { lappend cs [list xmcn$in pfet_01v8_lvt 20 8 csn vbcs vdda]
            lappend cc [list xmccn pfet_01v8_lvt 14 1 sumn vbcc csn]
            incr in }
        r { lappend cs [list xmcr pfet_01v8_lvt 20 8 cr vbcs vdda]
            lappend cc [list xmcrc pfet_01v8_lvt 14 1 vbcs vbcc cr] }
    }
}
lappend rows [list centre_sources [list [list vdda $cs]]]
lappend rows [list centre_cascodes [list [list vdda $cc]]]

# trim reference diodes and the centre cascode's gate diode
set tr [list [dummy pfet_01v8_lvt 1 8 vdda]]
foreach i {0 1 2 3} { lappend tr [list xmtrd$i pfet_01v8_lvt 1 8 trd trd vdda] }
lappend tr [list xmtrm pfet_01v8_lvt 1 8 vtrim trd vdda]
foreach i {4 5 6 7} { lappend tr [list xmtrd$i pfet_01v8_lvt 1 8 trd trd vdda] }
lappend tr [dummy pfet_01v8_lvt 1 8 vdda]
lappend tr [list xmgd pfet_01v8_lvt 2 8 vbcc vbcc vdda]
lappend tr [dummy pfet_01v8_lvt 2 8 vdda]
lappend rows [list trim_reference [list [list vdda $tr]]]

# NMOS units of VBN: half-tails interdigitated ABBA ABBA between the centre units
proc unit {name drain} { return [list $name nfet_01v8 4 8 $drain vbn vss] }
set u8 [list [dummy nfet_01v8 4 8 vss] [unit xmcs0 css0] [unit xmcs1 css1] \
            [unit xmta0 tsa] [unit xmtb0 tsb] [unit xmtb1 tsb] [unit xmta1 tsa] \
            [unit xmgs gs] [unit xmtrs trs] \
            [unit xmta2 tsa] [unit xmtb2 tsb] [unit xmtb3 tsb] [unit xmta3 tsa] \
            [unit xmcs2 css2] [unit xmcs3 css3] [dummy nfet_01v8 4 8 vss]]
lappend rows [list vbn_units [list [list vss $u8]]]

set c1 [list [dummy nfet_01v8 2 1 vss] \
            [list xmcsc0 nfet_01v8 2 1 vbcs vbnc css0] [list xmcsc1 nfet_01v8 2 1 vbcs vbnc css1] \
            [list xmgsc nfet_01v8 2 1 vbcc vbnc gs] [list xmtrc nfet_01v8 2 1 trd vbnc trs] \
            [list xmcsc2 nfet_01v8 2 1 vbcs vbnc css2] [list xmcsc3 nfet_01v8 2 1 vbcs vbnc css3] \
            [dummy nfet_01v8 2 1 vss]]
lappend rows [list cascodes [list [list vss $c1]]]

# trim units: a 9 x 5 array, point symmetric, bit 0 at the centre
set columns 5
set rows_trim 9
set counts {4 8 3 4 2 2 1 1 diode 6 dummy 1}
set slots {}
for {set r 0} {$r < $rows_trim} {incr r} {
    for {set c 0} {$c < $columns} {incr c} { lappend slots [list $r $c] }
}
set half [lrange $slots 0 [expr {[llength $slots] / 2 - 1}]]
# interleave the groups over the first half, the largest share first
set left {}
dict for {k v} $counts { dict set left $k $v }
array set grid {}
foreach slot $half {
    set best ""
    set score -1
    dict for {k v} $left {
        set share [expr {double($v) / [dict get $counts $k]}]
        if {$v > 0 && $share > $score} { set best $k; set score $share }
    }
    dict incr left $best -1
    lassign $slot r c
    set grid($r,$c) $best
    set grid([expr {$rows_trim - 1 - $r}],[expr {$columns - 1 - $c}]) $best
}
set grid([expr {$rows_trim / 2}],[expr {$columns / 2}]) 0
for {set r 0} {$r < $rows_trim} {incr r} {
    set devs {}
    for {set c 0} {$c < $columns} {incr c} {
        set k $grid($r,$c)
        switch $k {
            dummy { lappend devs [dummy nfet_01v8 4 20 vss] }
            diode { lappend devs [list xmtd nfet_01v8 4 20 vtrim vtrim vss] }
            default { lappend devs [list xmu$k nfet_01v8 4 20 tb$k vtrim vss] }
        }
    }
    lappend rows [list trim_units_$r [list [list vss $devs]]]
}

# ------------------------------------------------------------------------------
# placement in x, each row about x = 0

# ring rows are aligned on their outer ends, so that the stages stand in columns
set ring_half 0.0
foreach row $rows {
    lassign $row row_name groups
    if {![string match ring_* $row_name]} { continue }
    set w 0
    foreach dev [lindex $groups 0 1] {
        lassign $dev name model dw dl
        set w [expr {$w + 2 * [dict get [geometry $model $dw $dl] ring_x] - 0.17}]
    }
    set ring_half [expr {max($ring_half, $w + 0.17 + $group_gap / 2.0)}]
}

set block_left 0.0
set block_right 0.0
set ring_left 0.0
set placed {}
set stubs {}
set row_index 0
foreach row [lreverse $rows] {
    lassign $row row_name groups
    set widths {}
    set ring_y 0
    foreach group $groups {
        lassign $group body devices
        set w 0
        foreach dev $devices {
            lassign $dev name model dw dl
            set g [geometry $model $dw $dl]
            set w [expr {$w + 2 * [dict get $g ring_x] - 0.17}]
            set ring_y [expr {max($ring_y, [dict get $g ring_y])}]
        }
        lappend widths [expr {$w + 0.17}]
    }
    set total [expr {[tcl::mathop::+ {*}$widths] + $group_gap * ([llength $widths] - 1)}]
    set x [expr {-$total / 2.0}]
    if {[string match ring_* $row_name]} { set x [expr {-$ring_half}] }
    set block_left [expr {min($block_left, $x - 1.0)}]
    set block_right [expr {max($block_right, -$x)}]
    if {[string match ring_* $row_name]} { set ring_left [expr {min($ring_left, $x - 1.0)}] }
    set row_ring_y($row_index) $ring_y
    set row_name_of($row_index) $row_name

    # stubs are {row net x kind dy}: kind sd sits at the row's via level, gate and
    # body at dy from the row centre
    set gi 0
    foreach group $groups {
        lassign $group body devices
        if {[string match ring_* $row_name]} {
            set x [expr {$gi == 0 ? -$ring_half : $ring_half - [lindex $widths 1]}]
        }
        incr gi
        set gx0 $x
        set first 1
        foreach dev $devices {
            lassign $dev name model dw dl drain gate source
            set g [geometry $model $dw $dl]
            set rx [dict get $g ring_x]
            set xc [expr {$x + $rx}]
            if {$first} { set tab_dy [expr {0.085 - [dict get $g ring_y]}]; set first 0 }
            set last_dy [expr {0.085 - [dict get $g ring_y]}]
            lappend placed [list $row_index $xc $model $dw $dl]
            set sdx [dict get $g sdx]
            set jog [dict get $g jog]
            foreach side {-1 1} net [list $source $drain] {
                lappend stubs [list $row_index $net [expr {$xc + $side * ($sdx + $jog)}] sd 0]
            }
            lappend stubs [list $row_index $gate $xc gate [expr {[dict get $g gate_top] + 0.25}]]
            set x [expr {$x + 2 * $rx - 0.17}]
        }
        set x [expr {$x + 0.17}]
        set well [string match pfet* [lindex $devices 0 1]]
        # a group right of the axis takes its body tab on its right, so that the mirror
        # images of a pair row are mirror images in their taps too
        set tab_side [expr {$gx0 + $x > 2.0 ? 1 : -1}]
        if {$tab_side > 0} { set tab_dy $last_dy }
        lappend placed [list $row_index $gx0 tab $tab_dy $x $ring_y $well $tab_side]
        set tab_x [expr {$tab_side < 0 ? $gx0 - 0.55 : $x + 0.55}]
        lappend stubs [list $row_index $body $tab_x body $tab_dy]
        set x [expr {$x + $group_gap}]
    }
    incr row_index
}
set rows_placed $row_index

# Ring nodes of the PMOS row drop through the row to the channel below, which they
# share with the NMOS row of the same columns, wherever no NMOS stub of another net
# stands at that x. A node that also keeps a stub up is linked by one stub through.
foreach k [array names row_name_of] {
    if {$row_name_of($k) eq "ring_pmos"} { set upper $k }
    if {$row_name_of($k) eq "ring_nmos"} { set lower $k }
}
set routed {}
foreach s $stubs {
    lassign $s r n x kind dy
    set dir up
    if {$r == $upper && [regexp {^xr[pn]_n[0-9]$} $n]} {
        set dir down
        foreach o [lsearch -all -inline -index 0 $stubs $lower] {
            if {[lindex $o 1] ne $n && abs([lindex $o 2] - $x) < $via_pitch} { set dir up }
        }
    }
    lappend routed [list $r $n $x $kind $dy $dir]
}
# The link is the node's outermost dropping stub, so that the two rings stay mirror images.
foreach s $routed {
    lassign $s r n x kind dy dir
    if {$dir eq "down" && (![info exists outer($n)] || abs($x) > abs($outer($n)))} { set outer($n) $x }
}
set stubs {}
foreach s $routed {
    lassign $s r n x kind dy dir
    if {$dir eq "down" && $x == $outer($n)} {
        set kept [lsearch -all -inline -index 5 [lsearch -all -inline -index 1 \
                      [lsearch -all -inline -index 0 $routed $upper] $n] up]
        if {[llength $kept] > 0} {
            set dir through
        }
    }
    lappend stubs [list $r $n $x $kind $dy $dir]
}
# the channels that a stub reaches: its own row's, the one below, or both
set members {}
foreach s $stubs {
    lassign $s r n x kind dy dir
    if {$dir ne "down"} { lappend members [list $r $n $x] }
    if {$dir ne "up"} { lappend members [list [expr {$r - 1}] $n $x] }
}

# stubs of different nets must keep apart in x
foreach s $stubs {
    lassign $s r n x
    foreach o [lsearch -all -inline -index 0 $stubs $r] {
        lassign $o r2 n2 x2
        if {$n2 ne $n && abs($x2 - $x) < $via_pitch} {
            error "stubs of $n and $n2 in row $row_name_of($r) are [format %.3f [expr {abs($x2 - $x)}]] um apart"
        }
    }
}

# ------------------------------------------------------------------------------
# spines: ring nets beside the ring rows on the side of their devices, the rest at
# the left edge, with SUMN, CSN and TSB mirrored to the right, and the inputs at the ends of
# their row. A bank is filled in an order that is the same for a net and its mirror image.

proc partner {n} {
    foreach {a b} {xrp_ xrn_ xrn_ xrp_} {
        if {[string match ${a}* $n]} { return $b[string range $n 4 end] }
    }
    switch $n {
        sump { return sumn } sumn { return sump }
        ckp { return ckn } ckn { return ckp }
        csp { return csn } csn { return csp }
        upb { return dnb } dnb { return upb }
        upl { return dnl } dnl { return upl }
        tca { return tcb } tcb { return tca }
        tsa { return tsb } tsb { return tsa }
        up_in { return dn_in } dn_in { return up_in }
    }
    return ""
}
proc mirror_key {n} { return [string map {xrp_ xr_ xrn_ xr_ ckp ck ckn ck} $n] }

set ports {EN UP_IN DN_IN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 SUMP SUMN CKP CKN VBP VBPC VBN VBNC VDDA VDDD VSS}
set all_nets {}
foreach m $members {
    lassign $m c n x
    if {$n ni $all_nets} { lappend all_nets $n }
    lappend xat($n) $x
    if {![info exists chans($n)] || $c ni $chans($n)} { lappend chans($n) $c }
}
# the input pulses and the switch gates that follow them
set pulsed {up_in dn_in upb dnb upl dnl}
set spined {}
foreach n $all_nets {
    if {[llength $chans($n)] > 1 || [string toupper $n] in $ports} { lappend spined $n }
}
foreach bank {ring_left ring_right left right row_left row_right} { set count($bank) 0 }
# the summing nodes and the centre source drains take the first places of their banks,
# so that SUMP and SUMN, and CSP and CSN, lie alike
set first {sump sumn csp csn}
set rest [lsort -command {apply {{a b} {string compare [mirror_key $a] [mirror_key $b]}}} \
              [lmap n $spined {expr {$n in $first ? [continue] : $n}}]]
foreach n [concat [lmap n $first {expr {$n in $spined ? $n : [continue]}}] $rest] {
    set sum [tcl::mathop::+ {*}$xat($n)]
    if {[regexp {^(xrp|xrn)_|^ck[pn]$} $n]} {
        set bank [expr {$sum < 0 ? "ring_left" : "ring_right"}]
    } elseif {$n in {up_in dn_in}} {
        set bank [expr {$n eq "up_in" ? "row_left" : "row_right"}]
    } elseif {$n in {sumn csn tsb}} {
        set bank right
    } else {
        set bank left
    }
    set i $count($bank)
    incr count($bank)
    # the inputs' spines stand just beyond the ends of their row, so that no long input
    # track runs beside the half-tail sources
    if {[string match row_* $bank]} {
        set row_x [lmap m $members {expr {[lindex $m 0] in $chans($n) ? [lindex $m 2] : [continue]}}]
    }
    switch $bank {
        row_left { set spine($n) [expr {[tcl::mathfunc::min {*}$row_x] - 1.5}] }
        row_right { set spine($n) [expr {[tcl::mathfunc::max {*}$row_x] + 1.5}] }
        ring_left { set spine($n) [expr {$ring_left - $ring_spine_pitch * $i}] }
        ring_right { set spine($n) [expr {-$ring_left + $ring_spine_pitch * $i}] }
        left { set spine($n) [expr {$block_left - 2.0 - $spine_pitch * $i}] }
        right { set spine($n) [expr {$block_right + 2.0 + $spine_pitch * $i}] }
    }
}

# ------------------------------------------------------------------------------
# tracks: left-edge packing of each channel. Nets that span the whole row go first,
# then mirror pairs, which share a track where they do not overlap, then the rest.

proc fits {occupied t x0 x1} {
    foreach o [dict get $occupied $t] {
        lassign $o a b
        if {$x0 < $b + 1.0 && $x1 > $a - 1.0} { return 0 }
    }
    return 1
}

# The summing nodes keep the tracks beside their own clear, because an input pulse on a
# neighbouring track kicked SUMP by 80 mV through 10 fF. So do the input pulses: DN_IN
# beside TSB for 7 fF cut each DN pulse's charge by that of 1.4 ns of half-tail current,
# and 3.5 fF two tracks away still half that, so they keep two tracks clear on each side.
# TSB has its spine on the right, the mirror image of TSA.
proc guard {n} { return [expr {$n in $::pulsed ? 2 : ($n in {sump sumn} ? 1 : 0)}] }
proc free {occupied t n x0 x1} {
    set g [guard $n]
    if {$t - $g < 0} { return 0 }
    for {set k [expr {$t - $g}]} {$k <= $t + $g} {incr k} {
        if {![fits $occupied $k $x0 $x1]} { return 0 }
    }
    return 1
}
proc claim {occupiedName t n x0 x1} {
    upvar $occupiedName occupied
    set g [guard $n]
    for {set k [expr {$t - $g}]} {$k <= $t + $g} {incr k} { dict lappend occupied $k [list $x0 $x1] }
}

load cco_pair -force
set y_bottom 0.0
for {set r 0} {$r < $rows_placed} {incr r} {
    set ring_y $row_ring_y($r)
    set yc [expr {$y_bottom + $ring_y + 0.8}]
    set sd_y [expr {$yc + $ring_y + 0.55}]
    set channel [expr {$sd_y + 0.75}]

    set nets {}
    foreach m [lsearch -all -inline -index 0 $members $r] {
        set n [lindex $m 1]
        lappend sx($r,$n) [lindex $m 2]
        if {$n ni $nets} { lappend nets $n }
    }
    foreach n $nets {
        set ends $sx($r,$n)
        if {[info exists spine($n)]} { lappend ends $spine($n) }
        set span($n) [list [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]]
    }
    set order {}
    foreach n $nets { if {[partner $n] eq ""} { lappend order [list 0 [expr {-([lindex $span($n) 1] - [lindex $span($n) 0])}] $n] } }
    set order [lsort -real -index 1 $order]
    set pairs {}
    foreach n $nets {
        set m [partner $n]
        if {$m ne "" && [lindex $span($n) 0] <= [lindex $span($m) 0 ] && $m in $nets} {
            lappend pairs [list [lindex $span($n) 0] $n $m]
        } elseif {$m ne "" && $m ni $nets} {
            lappend pairs [list [lindex $span($n) 0] $n ""]
        }
    }
    set occupied {}
    for {set t 0} {$t < 200} {incr t} { dict set occupied $t {} }
    foreach item $order {
        set n [lindex $item 2]
        lassign $span($n) x0 x1
        for {set t 0} {![free $occupied $t $n $x0 $x1]} {incr t} {}
        claim occupied $t $n $x0 $x1
        set tidx($r,$n) $t
    }
    foreach item [lsort -real -index 0 $pairs] {
        lassign $item - n m
        lassign $span($n) a0 a1
        if {$m eq ""} {
            for {set t 0} {![free $occupied $t $n $a0 $a1]} {incr t} {}
            claim occupied $t $n $a0 $a1
            set tidx($r,$n) $t
            continue
        }
        lassign $span($m) b0 b1
        if {$a1 + 1.0 < $b0} {
            for {set t 0} {!([free $occupied $t $n $a0 $a1] && [free $occupied $t $m $b0 $b1])} {incr t} {}
            claim occupied $t $n $a0 $a1
            claim occupied $t $m $b0 $b1
            set tidx($r,$n) $t
            set tidx($r,$m) $t
        } else {
            for {set t 0} {![free $occupied $t $n $a0 $a1]} {incr t} {}
            claim occupied $t $n $a0 $a1
            for {set u [expr {$t + 1}]} {![free $occupied $u $m $b0 $b1]} {incr u} {}
            claim occupied $u $m $b0 $b1
            set tidx($r,$n) $t
            set tidx($r,$m) $u
        }
    }
    set top_track 0
    foreach n $nets {
        set track($r,$n) [expr {$channel + $track_pitch * $tidx($r,$n)}]
        set top_track [expr {max($top_track, $tidx($r,$n))}]
    }

    # devices and their escapes
    foreach p [lsearch -all -inline -index 0 $placed $r] {
        lassign $p - xc model dw dl
        if {$model eq "tab"} { continue }
        set g [geometry $model $dw $dl]
        set cell [device_cell $model $dw $dl]
        load cco_pair
        box [um $xc] [um $yc] [um $xc] [um $yc]
        getcell $cell child 0 0
        set sdx [dict get $g sdx]
        set jog [dict get $g jog]
        set top [expr {$yc + [dict get $g top]}]
        # source left, drain right, each jogged out and up to its via
        foreach side {-1 1} {
            set xs [expr {$xc + $side * $sdx}]
            set xv [expr {$xs + $side * $jog}]
            rect metal1 [expr {min($xs - 0.115, $xv - 0.13)}] [expr {$top - 0.26}] \
                [expr {max($xs + 0.115, $xv + 0.13)}] $top
            rect metal1 [expr {$xv - 0.13}] [expr {$top - 0.26}] [expr {$xv + 0.13}] $sd_y
            via1 $xv $sd_y
        }
        set gt [expr {$yc + [dict get $g gate_top]}]
        rect metal1 [expr {$xc - 0.18}] [expr {$gt - 0.2}] [expr {$xc + 0.18}] [expr {$gt + 0.25}]
        via1 $xc [expr {$gt + 0.25}]
    }
    # body tabs from the bottom side of the merged rings, out to the side
    foreach p [lsearch -all -inline -index 0 $placed $r] {
        lassign $p - gx0 model tab_dy gx1 ry well tab_side
        if {$model ne "tab"} { continue }
        # one well over the whole group, so that devices of different heights leave no notch
        if {$well} {
            rect nwell [expr {$gx0 - 0.18}] [expr {$yc - $ry - 0.18}] [expr {$gx1 + 0.18}] [expr {$yc + $ry + 0.18}]
        }
        set ty [expr {$yc + $tab_dy}]
        if {$tab_side < 0} {
            set tab [expr {$gx0 - 0.55}]
            set contact [expr {$gx0 + 0.6}]
        } else {
            set tab [expr {$gx1 + 0.55}]
            set contact [expr {$gx1 - 0.6}]
        }
        mcon $contact $ty
        rect metal1 [expr {min($tab, $contact) - 0.13}] [expr {$ty - 0.13}] \
            [expr {max($tab, $contact) + 0.13}] [expr {$ty + 0.13}]
        via1 $tab $ty
    }
    # stubs to the tracks
    foreach s [lsearch -all -inline -index 0 $stubs $r] {
        lassign $s - n x kind dy dir
        set y [expr {$kind eq "sd" ? $sd_y : $yc + $dy}]
        if {$dir ne "down"} {
            set ty $track($r,$n)
            rect metal2 [expr {$x - 0.13}] $y [expr {$x + 0.13}] $ty
            via2 $x $ty
        }
        if {$dir ne "up"} {
            set ty $track([expr {$r - 1}],$n)
            rect metal2 [expr {$x - 0.13}] $ty [expr {$x + 0.13}] $y
            via2 $x $ty
        }
    }
    set y_bottom [expr {$channel + $track_pitch * $top_track + 1.2}]
}
set y_free [expr {$y_bottom + 1.0}]

# tracks and spines
foreach n $all_nets {
    set ys {}
    foreach key [array names track *,$n] {
        set ty $track($key)
        set ends $sx($key)
        if {[info exists spine($n)]} { lappend ends $spine($n) }
        set x0 [tcl::mathfunc::min {*}$ends]
        set x1 [tcl::mathfunc::max {*}$ends]
        rect metal3 [expr {$x0 - 0.2}] [expr {$ty - 0.2}] [expr {$x1 + 0.2}] [expr {$ty + 0.2}]
        if {[info exists spine($n)]} { via2 $spine($n) $ty }
        lappend ys $ty
    }
    if {![info exists spine($n)]} { continue }
    set y0 [tcl::mathfunc::min {*}$ys]
    set y1 [expr {max([tcl::mathfunc::max {*}$ys], $y0 + 2.0)}]
    rect metal2 [expr {$spine($n) - 0.13}] [expr {$y0 - 0.19}] [expr {$spine($n) + 0.13}] [expr {$y1 + 0.19}]
    set spine_top($n) $y1
}

# ports, labelled on their spines; VBP and VBPC reach no device here
set i 0
foreach p $ports {
    set n [string tolower $p]
    if {![info exists spine($n)]} {
        set spine($n) [expr {$block_left - 2.0 - $spine_pitch * $count(left)}]
        incr count(left)
        set spine_top($n) $y_free
        rect metal2 [expr {$spine($n) - 0.13}] [expr {$y_free - 2.0}] [expr {$spine($n) + 0.13}] $y_free
    }
    box [um [expr {$spine($n) - 0.13}]] [um [expr {$spine_top($n) - 0.26}]] \
        [um [expr {$spine($n) + 0.13}]] [um $spine_top($n)]
    label $p c metal2
    port make [incr i]
}

select top cell
puts "cco_pair: [llength $stubs] stubs, [llength $all_nets] nets, box [box values]"
save cco_pair
gds write cco_pair.gds
quit -noprompt
