# device sizes, as in the lnta, transconductor and quad schematics
set w_mh1 1872;   set l_mh1 0.5;    set nf_mh1 312
set w_mp1 228;    set l_mp1 0.35;   set nf_mp1 38
set w_mn1 222;    set l_mn1 0.15;   set nf_mn1 37
set w_mh2 660;    set l_mh2 0.5;    set nf_mh2 110
set w_mp2 144;    set l_mp2 0.35;   set nf_mp2 24
set w_mn2 80;     set l_mn2 0.15;   set nf_mn2 20
set w_mhead 1704; set l_mhead 0.5;  set nf_mhead 284
set w_mn 66.5;    set l_mn 0.15;    set nf_mn 14
set w_mp 264;     set l_mp 0.35;    set nf_mp 44
set w_minj 5;     set l_minj 0.5;   set nf_minj 1
set w_mdum 10;    set l_mdum 0.15;  set nf_mdum 2
set w_msw 20;     set l_msw 0.15;   set nf_msw 4
set w_mqref 2.5;  set l_mqref 2;    set nf_mqref 1
set w_mtail 140;  set l_mtail 2;    set nf_mtail 35
set w_mshunt 140; set l_mshunt 0.15; set nf_mshunt 28

# passive sizes, as in the block schematics; a resistor's width is in its model name
set l_rf1 8.41
set l_rf2 2.3
set l_rfb 52
set l_rsense 7.5
set l_rl 8.1
set w_cin 26.65;  set l_cin 30
set w_cc1 13.5;   set l_cc1 13.5
set w_cdiv 9;     set l_cdiv 9
set w_cc2 22.2;   set l_cc2 30

# wiring rules
set ring_gap 2.2
# short straps, because each strap runs beside a gate row over the whole device
set strap_max 0.5
set stub_width 0.4
set stub_pitch 15.0
set track_width 0.5
set wide_width 1.0
set rail_width 2.5
set track_space 0.4
set channel_clearance 1.2
set row_space 1.0
set riser_width 1.0
set riser_space 0.6
set riser_pitch 30.0

set nvt sky130_fd_pr__nfet_01v8_lvt
set pvt sky130_fd_pr__pfet_01v8_lvt
set nrv sky130_fd_pr__nfet_01v8
set r5 sky130_fd_pr__res_high_po_5p73
set r2 sky130_fd_pr__res_high_po_2p85
set r1 sky130_fd_pr__res_high_po_1p41
set r0 sky130_fd_pr__res_high_po_0p69
set mim sky130_fd_pr__cap_mim_m3_1

# gaps between passives, and the reach of a mim's pins past its bottom plate
set resistor_gap 1.0
set mim_gap 2.0
set pad_reach 3.4

# rows from the top, each device as name model size drain gate source body mirrored
# instances of one size on the same nets share out its fingers, so a wide device is split
# a resistor's drain is its upper end and a mim's drain its top plate; a resistor with both ends on
# its body is a dummy, shorted to its guard ring
# tracks are listed nearest the row first, and nets on one line share a track
set rows {}

# input caps, each side's units beside the other's, bottom plates on the balun side
lappend rows [dict create devices [list \
    xcin_p1 $mim cin in1_p - rf_p - 0 \
    xcin_p2 $mim cin in1_p - rf_p - 0 \
    xcin_n2 $mim cin in1_n - rf_n - 1 \
    xcin_n1 $mim cin in1_n - rf_n - 1 \
] upper {} lower {
    {rf_p rf_n} {in1_p in1_n}
}]

# the two feedback resistors sit in rows of their own, so in1 and ln never share a channel
lappend rows [dict create devices [list \
    xrf1_d1 $r5 rf1 vss - vss vss 0 \
    xrf1_p  $r5 rf1 in1_p - s1_p vss 0 \
    xrf1_n  $r5 rf1 in1_n - s1_n vss 1 \
    xrf1_d2 $r5 rf1 vss - vss vss 1 \
] upper {
    {in1_p in1_n}
} lower {
    {s1_p s1_n}
}]
lappend rows [dict create devices [list \
    xrf2_d1 $r2 rf2 vss - vss vss 0 \
    xrf2_p  $r2 rf2 s1_p - ln_p vss 0 \
    xrf2_n  $r2 rf2 s1_n - ln_n vss 1 \
    xrf2_d2 $r2 rf2 vss - vss vss 1 \
] upper {
    {s1_p s1_n}
} lower {
    {ln_p ln_n}
}]
lappend rows [dict create devices [list \
    xcc1_p $mim cc1  gate_p - ln_p   - 0 \
    xcdiv  $mim cdiv gate_p - gate_n - 0 \
    xcc1_n $mim cc1  gate_n - ln_n   - 1 \
] upper {
    {ln_p ln_n}
} lower {
    {gate_p gate_n}
}]
lappend rows [dict create devices [list \
    xrfb_d1 $r0 rfb vss - vss vss 0 \
    xrfb_p  $r0 rfb gate_p - gm_p vss 0 \
    xrfb_n  $r0 rfb gate_n - gm_n vss 1 \
    xrfb_d2 $r0 rfb vss - vss vss 1 \
] upper {
    {gate_p gate_n}
} lower {
    {gm_p} {gm_n}
}]
lappend rows [dict create devices [list \
    xrsense_d1 $r1 rsense vss - vss vss 0 \
    xrsense_a  $r1 rsense gm_p - sense vss 0 \
    xrsense_b  $r1 rsense gm_n - sense vss 1 \
    xrsense_d2 $r1 rsense vss - vss vss 1 \
] upper {
    {gm_p} {gm_n}
} lower {
    {sense}
}]
lappend rows [dict create devices [list \
    xlnta_xmh1_1   $pvt mh1   hdr1      hg_lnta1 vdd   vdd  1 \
    xlnta_xmh1_2   $pvt mh1   hdr1      hg_lnta1 vdd   vdd  0 \
] upper {
    {vdd}
} lower {
    {hdr1} {hg_lnta1}
}]
lappend rows [dict create devices [list \
    xgm_xmhead_1   $pvt mhead head      hg_gm    vdd   vdd  1 \
    xlnta_xmh2_1   $pvt mh2   hdr2      hg_lnta2 vdd   vdd  1 \
    xlnta_xmh2_2   $pvt mh2   hdr2      hg_lnta2 vdd   vdd  0 \
    xgm_xmhead_2   $pvt mhead head      hg_gm    vdd   vdd  0 \
] upper {
    {vdd}
} lower {
    {hdr2} {head} {hg_lnta2} {hg_gm}
}]
# the lnta inputs take the lower channel, so their track does not run beside the stage 1 outputs
lappend rows [dict create devices [list \
    xlnta_xmp1_p   $pvt mp1   s1_p      in1_p     hdr1  hdr1 0 \
    xlnta_xmn1_p   $nvt mn1   s1_p      in1_p     vss   vss  0 \
    xlnta_xmn2_p   $nvt mn2   ln_p      s1_p      vss   vss  0 \
    xlnta_xmp2_p   $pvt mp2   ln_p      s1_p      hdr2  hdr2 0 \
    xgm_xmp_p      $pvt mp    gm_p      gate_p    head  head 0 \
    xgm_xmn_p      $nvt mn    gm_p      gate_p    vss   vss  0 \
    xgm_xminj_p    $pvt minj  gate_p    hi_gm    vdd   vdd  0 \
    xgm_xminj_n    $pvt minj  gate_n    hi_gm    vdd   vdd  1 \
    xgm_xmn_n      $nvt mn    gm_n      gate_n    vss   vss  1 \
    xgm_xmp_n      $pvt mp    gm_n      gate_n    head  head 1 \
    xlnta_xmp2_n   $pvt mp2   ln_n      s1_n      hdr2  hdr2 1 \
    xlnta_xmn2_n   $nvt mn2   ln_n      s1_n      vss   vss  1 \
    xlnta_xmn1_n   $nvt mn1   s1_n      in1_n     vss   vss  1 \
    xlnta_xmp1_n   $pvt mp1   s1_n      in1_n     hdr1  hdr1 1 \
] upper {
    {ln_p ln_n} {gm_p} {gm_n} {s1_p s1_n} {vdd}
} lower {
    {in1_p in1_n} {gate_p gate_n} {hi_gm} {hdr1} {hdr2} {head} {vss}
}]
# drain and source straps share a height, so the shunt's two ends take opposite channels
lappend rows [dict create devices [list \
    xshunt_1 $nvt mshunt gm_p vgate gm_n vss 0 \
    xshunt_2 $nvt mshunt gm_p vgate gm_n vss 1 \
] upper {
    {gm_p}
} lower {
    {gm_n} {vgate} {vss}
}]

# output caps between the shunt and the quad, bottom plates on the quad sources
lappend rows [dict create devices [list \
    xcc2_p1 $mim cc2 gm_p - src_p - 0 \
    xcc2_p2 $mim cc2 gm_p - src_p - 0 \
    xcc2_p3 $mim cc2 gm_p - src_p - 0 \
    xcc2_n3 $mim cc2 gm_n - src_n - 1 \
    xcc2_n2 $mim cc2 gm_n - src_n - 1 \
    xcc2_n1 $mim cc2 gm_n - src_n - 1 \
] upper {
    {gm_p} {gm_n}
} lower {
    {src_p src_n}
}]
lappend rows [dict create devices [list \
    xquad_xmtail_p $nrv mtail srcq_p    ibn_quad  vss   vss  0 \
    xquad_xmdum_1  $nvt mdum  vss       vss       vss   vss  0 \
    xquad_xmsw_1_1 $nvt msw   if_p      lob_p     srcq_p vss  0 \
    xquad_xmsw_3_1 $nvt msw   if_n      lob_p     srcq_n vss  0 \
    xquad_xmsw_4_1 $nvt msw   if_p      lob_n     srcq_n vss  0 \
    xquad_xmsw_2_1 $nvt msw   if_n      lob_n     srcq_p vss  0 \
    xquad_xmsw_2_2 $nvt msw   if_n      lob_n     srcq_p vss  1 \
    xquad_xmsw_4_2 $nvt msw   if_p      lob_n     srcq_n vss  1 \
    xquad_xmsw_3_2 $nvt msw   if_n      lob_p     srcq_n vss  1 \
    xquad_xmsw_1_2 $nvt msw   if_p      lob_p     srcq_p vss  1 \
    xquad_xmdum_2  $nvt mdum  vss       vss       vss   vss  1 \
    xquad_xmtail_n $nrv mtail srcq_n    ibn_quad  vss   vss  1 \
    xquad_xmref    $nrv mqref ibn_quad  ibn_quad  vss   vss  1 \
] upper {
    {lob_p} {lob_n} {srcq_p} {srcq_n} {ibn_quad}
} lower {
    {if_p} {if_n} {vss}
}]

# quad loads, the two legs of each side around the other side's
lappend rows [dict create devices [list \
    xrl_d1 $r5 rl vss - vss vss 0 \
    xrl_p1 $r5 rl if_p - vdd vss 0 \
    xrl_n1 $r5 rl if_n - vdd vss 0 \
    xrl_n2 $r5 rl if_n - vdd vss 1 \
    xrl_p2 $r5 rl if_p - vdd vss 1 \
    xrl_d2 $r5 rl vss - vss vss 1 \
] upper {
    {if_p} {if_n}
} lower {
    {vdd}
}]
set rails {vdd vss}
set wide {hdr1 hdr2 head}
set quiet {mdum msw}

set ports {rf_p rf_n in1_p in1_n s1_p s1_n ln_p ln_n gate_p gate_n gm_p gm_n src_p src_n srcq_p srcq_n
    lob_p lob_n if_p if_n vgate sense hg_lnta1 hg_lnta2 hg_gm hi_gm hdr1 hdr2 head ibn_quad vdd vss}

proc grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    paint $layer
}

proc found {layer x0 y0 x1 y1} {
    box values [grid $x0] [grid $y0] [grid $x1] [grid $y1]
    select clear
    select area $layer
    set extent [select bbox]
    select clear
    return $extent
}

proc shift {name dx dy} {
    select cell $name
    if {$dx > 0} {move e [grid $dx]} elseif {$dx < 0} {move w [grid [expr {-$dx}]]}
    if {$dy > 0} {move n [grid $dy]} elseif {$dy < 0} {move s [grid [expr {-$dy}]]}
    select clear
}

proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc width_of {level} {
    global rails wide rail_width wide_width track_width
    set width $track_width
    foreach net $level {
        if {$net in $rails} {
            set width [expr {max($width, $rail_width)}]
        } elseif {$net in $wide} {
            set width [expr {max($width, $wide_width)}]
        }
    }
    return $width
}

proc depth_of {tracks} {
    global track_space
    set depth 0.0
    foreach level $tracks {
        set depth [expr {$depth + [width_of $level] + $track_space}]
    }
    return $depth
}

set stubs [dict create]

# stub from a pin on metal 2 to its net's track in the row's channel, closed at the track later
proc stub {row net x y} {
    global stubs
    dict lappend stubs $row,$net [list $x $y]
}

drc off
load rf_core -silent
units microns
box values 0 0 0 0

# fingers shared out between instances of one device
set parts [dict create]
foreach row $rows {
    foreach {name model size drain gate source body mirrored} [dict get $row devices] {
        dict incr parts [list $size $drain $gate $source $body]
    }
}
set dealt [dict create]

# place each row, centre it on the axis and hang it below the row above
set order {}
set row_top 0.0
for {set r 0} {$r < [llength $rows]} {incr r} {
    set row [lindex $rows $r]
    set channel($r) [dict create]
    foreach side {upper lower} {
        foreach net [concat {*}[dict get $row $side]] {
            if {[dict exists $channel($r) $net]} {error "$net has two channels in row $r"}
            dict set channel($r) $net $side
        }
    }

    set cursor 0.0
    set top 0.0
    set bottom 0.0
    set members {}
    foreach {name model size drain gate source body mirrored} [dict get $row devices] {
        set kind [expr {[string match *res_high_po* $model] ? "resistor" : [string match *cap_mim* $model] ? "mim" : "mos"}]
        box values $cursor 0 $cursor 0
        if {$kind eq "resistor"} {
            magic::gencell sky130::$model $name l [set l_$size]
        } elseif {$kind eq "mim"} {
            magic::gencell sky130::$model $name w [set w_$size] l [set l_$size]
        } else {
            set key [list $size $drain $gate $source $body]
            set count [dict get $parts $key]
            set part [expr {[dict exists $dealt $key] ? [dict get $dealt $key] : 0}]
            dict set dealt $key [expr {$part + 1}]
            set total [set nf_$size]
            set nf [expr {$total / $count + ($part < $total % $count ? 1 : 0)}]
            set finger [expr {double([set w_$size]) / $total}]
            set l [set l_$size]

            set contact [expr {$finger - 0.12}]
            set height [expr {max(0.32, min($strap_max, $contact / 2.0 - 0.2))}]
            set cover [format %.1f [expr {min(100.0, 100.0 * ($height + 0.1) / $contact)}]]

            # metal 1 covers each contact only at its own strap, so drain and source stripes never face
            # each other on metal 1 (that coupling cost 0.6 dB of conversion gain at ss_cold)
            # the generator's drains are the even contacts from the left
            if {!$mirrored || $nf % 2 == 0} {
                lassign [list $source $drain] even_net odd_net
            } else {
                lassign [list $drain $source] even_net odd_net
            }
            set anchor(upper) -
            set anchor(lower) +
            set viadrn $anchor([dict get $channel($r) $even_net])$cover
            set viasrc $anchor([dict get $channel($r) $odd_net])$cover
            magic::gencell sky130::$model $name w $finger l $l nf $nf guard 1 viadrn $viadrn viasrc $viasrc
        }

        select cell $name
        lassign [box values] bx0 by0 bx1 by1
        move s [grid [expr {($by0 + $by1) / 2.0}]]
        move e [grid [expr {$cursor - $bx0}]]
        select cell $name
        lassign [box values] bx0 by0 bx1 by1
        select clear

        set device($name) [dict create row $r kind $kind size $size drain $drain gate $gate source $source \
            body $body mirrored $mirrored cell [list $bx0 $by0 $bx1 $by1]]
        lappend members $name
        if {$kind eq "mos"} {
            dict set device($name) nf $nf
            dict set device($name) finger $finger
            dict set device($name) height $height
            set ring_left [expr {$bx0 + 0.265}]
            set cursor [expr {$bx1 + $ring_gap - 2 * ($ring_left - $bx0)}]
        } elseif {$kind eq "resistor"} {
            set cursor [expr {$bx1 + $resistor_gap}]
        } else {
            set cursor [expr {$bx1 + $mim_gap}]
            set by0 [expr {$by0 - $pad_reach}]
            set by1 [expr {$by1 + $pad_reach}]
        }
        set top [expr {max($top, $by1)}]
        set bottom [expr {min($bottom, $by0)}]
        set right $bx1
    }

    set dx [expr {-$right / 2.0}]
    set dy [expr {$row_top - [depth_of [dict get $row upper]] - $channel_clearance - $top}]
    set dx [grid $dx]
    set dy [grid $dy]
    foreach name $members {shift $name $dx $dy}
    set extent($r) [list [expr {$dx}] [expr {$dy + $bottom}] [expr {$right + $dx}] [expr {$dy + $top}]]
    set row_top [expr {$dy + $bottom - $channel_clearance - [depth_of [dict get $row lower]] - $row_space}]
    lappend order {*}$members
}

# measure each transistor where it now sits
foreach name $order {
    if {[dict get $device($name) kind] ne "mos"} continue
    select cell $name
    lassign [box values] bx0 by0 bx1 by1
    select clear
    set finger [dict get $device($name) finger]
    set nf [dict get $device($name) nf]

    # the ring's centre line sits 0.265 inside the cell's bounding box
    set ring_left [expr {$bx0 + 0.265}]
    set ring_right [expr {$bx1 - 0.265}]
    set ring_bottom [expr {$by0 + 0.265}]
    set ring_top [expr {$by1 - 0.265}]

    set middle [expr {($ring_bottom + $ring_top) / 2.0}]
    set stripe_y0 [expr {$middle - $finger / 2.0}]
    set stripe_y1 [expr {$middle + $finger / 2.0}]
    set stripe_x0 {}
    set stripe_x1 {}
    foreach y [list [expr {$stripe_y0 + 0.1}] [expr {$stripe_y1 - 0.1}]] {
        lassign [found m1 [expr {$ring_left + 0.2}] [expr {$y - 0.005}] [expr {$ring_right - 0.2}] [expr {$y + 0.005}]] x0 y0 x1 y1
        if {$x1 > $x0 + 0.01} {
            lappend stripe_x0 $x0
            lappend stripe_x1 $x1
        }
    }
    set first [expr {[tcl::mathfunc::min {*}$stripe_x0] + 0.115}]
    set pitch [expr {([tcl::mathfunc::max {*}$stripe_x1] - $first - 0.115) / $nf}]
    set gate_top [found m1 [expr {$ring_left + 0.2}] [expr {$stripe_y1 + 0.01}] [expr {$ring_right - 0.2}] [expr {$ring_top - 0.2}]]
    set gate_bottom [found m1 [expr {$ring_left + 0.2}] [expr {$ring_bottom + 0.2}] [expr {$ring_right - 0.2}] [expr {$stripe_y0 - 0.01}]]

    dict set device($name) left $ring_left
    dict set device($name) right $ring_right
    dict set device($name) bottom $ring_bottom
    dict set device($name) top $ring_top
    dict set device($name) first $first
    dict set device($name) pitch $pitch
    dict set device($name) stripe_y0 $stripe_y0
    dict set device($name) stripe_y1 $stripe_y1
    dict set device($name) gate_top $gate_top
    dict set device($name) gate_bottom $gate_bottom
}

# device straps
foreach name $order {
    if {[dict get $device($name) kind] ne "mos"} continue
    dict with device($name) {}
    set lane $channel($row)
    set join_x [expr {$mirrored ? $right + 0.6 : $left - 0.6}]
    set leg_x [expr {$mirrored ? $left : $right}]

    # gate rows joined outside the ring
    foreach row_extent [list $gate_top $gate_bottom] {
        lassign $row_extent gx0 gy0 gx1 gy1
        rect m1 [expr {min($gx0, $join_x)}] $gy0 [expr {max($gx1, $join_x)}] $gy1
    }
    set join_y0 [lindex $gate_bottom 1]
    set join_y1 [lindex $gate_top 3]
    rect m1 [expr {$join_x - 0.2}] $join_y0 [expr {$join_x + 0.2}] $join_y1
    if {[dict get $lane $gate] eq "upper"} {
        via1 $join_x [expr {$join_y1 - 0.16}]
        stub $row $gate $join_x [expr {$join_y1 - 0.16}]
    } else {
        via1 $join_x [expr {$join_y0 + 0.16}]
        stub $row $gate $join_x [expr {$join_y0 + 0.16}]
    }

    # body ring on metal 1 along the far leg
    rect mcon [expr {$leg_x - 0.085}] [expr {$bottom + 0.3}] [expr {$leg_x + 0.085}] [expr {$top - 0.3}]
    rect m1 [expr {$leg_x - 0.16}] [expr {$bottom + 0.24}] [expr {$leg_x + 0.16}] [expr {$top - 0.24}]

    # source on the even contacts counted from the gate side, drain on the odd ones
    set stripes {}
    for {set k 0} {$k <= $nf} {incr k} {
        if {$mirrored} {
            lappend stripes [expr {$first + ($nf - $k) * $pitch}]
        } else {
            lappend stripes [expr {$first + $k * $pitch}]
        }
    }
    if {$drain eq $source} {
        set straps [list $source [lsort -real $stripes]]
    } else {
        set even {}
        set odd {}
        foreach x $stripes k [lsearch -all $stripes *] {
            if {$k % 2 == 0} {lappend even $x} else {lappend odd $x}
        }
        set straps [list $source [lsort -real $even] $drain [lsort -real $odd]]
    }
    foreach {net xs} $straps {
        set up [expr {[dict get $lane $net] eq "upper"}]
        if {$up} {
            set y1 [expr {$stripe_y1 - 0.03}]
            set y0 [expr {$y1 - $height}]
        } else {
            set y0 [expr {$stripe_y0 + 0.03}]
            set y1 [expr {$y0 + $height}]
        }
        set x0 [expr {[lindex $xs 0] - 0.23}]
        set x1 [expr {[lindex $xs end] + 0.23}]
        foreach x $xs {
            rect m1 [expr {$x - 0.13}] $y0 [expr {$x + 0.13}] $y1
            rect via1 [expr {$x - 0.13}] [expr {$y0 + 0.03}] [expr {$x + 0.13}] [expr {$y1 - 0.03}]
        }
        set count [expr {max(1, int(ceil(($x1 - $x0) / $stub_pitch)))}]
        for {set k 0} {$k < $count} {incr k} {
            set x [expr {$x0 + ($k + 0.5) * ($x1 - $x0) / $count}]
            stub $row $net $x [expr {$up ? $y1 - 0.1 : $y0 + 0.1}]
        }
        if {$net eq $body} {
            rect via1 [expr {$leg_x - 0.13}] [expr {$y0 + 0.03}] [expr {$leg_x + 0.13}] [expr {$y1 - 0.03}]
            set x0 [expr {min($x0, $leg_x - 0.2)}]
            set x1 [expr {max($x1, $leg_x + 0.2)}]
        }
        rect m2 $x0 $y0 $x1 $y1
    }
    if {$body ne $source && $body ne $drain} {
        set up [expr {[dict get $lane $body] eq "upper"}]
        set y [expr {$up ? $top - 0.4 : $bottom + 0.4}]
        rect via1 [expr {$leg_x - 0.13}] [expr {$y - 0.13}] [expr {$leg_x + 0.13}] [expr {$y + 0.13}]
        stub $row $body $leg_x $y
    }
}

# passive pins
foreach name $order {
    dict with device($name) {}
    if {$kind eq "mos"} continue
    select cell $name
    lassign [box values] bx0 by0 bx1 by1
    select clear
    dict set device($name) left $bx0
    dict set device($name) right $bx1
    set lane $channel($row)
    set middle_x [expr {($bx0 + $bx1) / 2.0}]
    set middle_y [expr {($by0 + $by1) / 2.0}]

    if {$kind eq "resistor"} {
        foreach end {upper lower} net [list $drain $source] {
            if {$end eq "upper"} {
                lassign [found m1 $bx0 $middle_y $bx1 $by1] tx0 ty0 tx1 ty1
            } else {
                lassign [found m1 $bx0 $by0 $bx1 $middle_y] tx0 ty0 tx1 ty1
            }
            if {$net eq $body} {
                # dummy end tied to its guard ring
                set y [expr {$end eq "upper" ? $by1 - 0.265 : $by0 + 0.265}]
                rect mcon [expr {$middle_x - 1.0}] [expr {$y - 0.085}] [expr {$middle_x + 1.0}] [expr {$y + 0.085}]
                rect m1 [expr {$middle_x - 1.06}] [expr {$end eq "upper" ? $ty0 : $y - 0.115}] \
                    [expr {$middle_x + 1.06}] [expr {$end eq "upper" ? $y + 0.115 : $ty1}]
                continue
            }
            if {[dict get $lane $net] ne $end} {error "$name: $net is not in the $end channel of row $row"}
            rect via1 [expr {$tx0 + 0.1}] [expr {$ty0 + 0.1}] [expr {$tx1 - 0.1}] [expr {$ty1 - 0.1}]
            rect m2 $tx0 $ty0 $tx1 $ty1
            stub $row $net $middle_x [expr {($ty0 + $ty1) / 2.0}]
        }
        continue
    }

    # mim: the top plate leaves on metal 4 past the bottom plate and drops to metal 2, the bottom
    # plate drops to metal 2 under its own edge; each pin sits a quarter width from the middle
    lassign [found m3 $bx0 $by0 $bx1 $by1] px0 py0 px1 py1
    lassign [found mimcapcontact $bx0 $by0 $bx1 $by1] kx0 ky0 kx1 ky1
    set quarter [expr {($kx1 - $kx0) / 4.0 * ($mirrored ? 1 : -1)}]
    set centre [expr {($kx0 + $kx1) / 2.0}]
    foreach plate {top bottom} net [list $drain $source] {
        set up [expr {[dict get $lane $net] eq "upper"}]
        set s [expr {$up ? 1 : -1}]
        set edge [expr {$up ? $py1 : $py0}]
        if {$plate eq "top"} {
            set x [expr {$centre + $quarter}]
            set inner [expr {$up ? $ky1 - 0.5 : $ky0 + 0.5}]
            rect m4 [expr {$x - 1.0}] $inner [expr {$x + 1.0}] [expr {$edge + $s * 2.25}]
            rect m3 [expr {$x - 0.6}] [expr {$edge + $s * 1.4}] [expr {$x + 0.6}] [expr {$edge + $s * 3.15}]
            rect via3 [expr {$x - 0.3}] [expr {$edge + $s * 1.5}] [expr {$x + 0.3}] [expr {$edge + $s * 2.1}]
            set y [expr {$edge + $s * 2.7}]
        } else {
            # no via may sit under the cap, so the bottom plate gets a tab
            set x [expr {$centre - $quarter}]
            rect m3 [expr {$x - 0.6}] $edge [expr {$x + 0.6}] [expr {$edge + $s * 1.3}]
            set y [expr {$edge + $s * 0.8}]
        }
        rect via2 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
        rect m2 [expr {$x - 0.45}] [expr {$y - 0.45}] [expr {$x + 0.45}] [expr {$y + 0.45}]
        stub $row $net $x $y
    }
}

# channel tracks on metal 3, rails across the whole core
# each track spans its stubs, and where the next track of its net down does not overlap it, the
# track nearer the axis reaches out to the other, so that the riser between them stays clear of
# the centred quad and mims and each net runs across only once
set span [dict create]
set overlap 12.0
for {set r 0} {$r < [llength $rows]} {incr r} {
    foreach net [concat {*}[dict get [lindex $rows $r] upper] {*}[dict get [lindex $rows $r] lower]] {
        if {$net in $rails} continue
        set xs [lmap pin [dict get $stubs $r,$net] {lindex $pin 0}]
        dict set span $net $r [list [expr {[tcl::mathfunc::min {*}$xs] - 0.5}] [expr {[tcl::mathfunc::max {*}$xs] + 0.5}]]
    }
}
dict for {net spans} $span {
    set previous {}
    foreach r [lsort -integer [dict keys $spans]] {
        if {$previous ne ""} {
            lassign [dict get $spans $previous] a0 a1
            lassign [dict get $spans $r] b0 b1
            if {min($a1, $b1) - max($a0, $b0) < $overlap} {
                set a_out [expr {max(abs($a0), abs($a1))}]
                set b_out [expr {max(abs($b0), abs($b1))}]
                lassign [expr {$a_out < $b_out ? [list $previous $r] : [list $r $previous]}] inner outer
                lassign [dict get $spans $inner] i0 i1
                lassign [dict get $spans $outer] o0 o1
                if {$o0 + $o1 < 0} {
                    lassign [list [expr {$o1 - $overlap}] $o1] c0 c1
                } else {
                    lassign [list $o0 [expr {$o0 + $overlap}]] c0 c1
                }
                dict set spans $inner [list [expr {min($i0, $c0)}] [expr {max($i1, $c1)}]]
                dict set spans $outer [list [expr {min($o0, $c0)}] [expr {max($o1, $c1)}]]
            }
        }
        set previous $r
    }
    dict set span $net $spans
}
set core_left 0.0
set core_right 0.0
for {set r 0} {$r < [llength $rows]} {incr r} {
    lassign $extent($r) x0 - x1 -
    set core_left [expr {min($core_left, $x0)}]
    set core_right [expr {max($core_right, $x1)}]
}
set tracks [dict create]
proc channel {row levels start direction} {
    global stubs rails stub_width track_space tracks span core_left core_right
    set edge $start
    foreach level $levels {
        set width [width_of $level]
        set y [expr {$edge + $direction * $width / 2.0}]
        set edge [expr {$edge + $direction * ($width + $track_space)}]
        set spans {}
        foreach net $level {
            foreach pin [dict get $stubs $row,$net] {
                lassign $pin x y0
                rect m2 [expr {$x - $stub_width / 2.0}] [expr {min($y0, $y) - 0.2}] [expr {$x + $stub_width / 2.0}] [expr {max($y0, $y) + 0.2}]
                rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
            }
            if {$net in $rails} {
                set xs [lmap pin [dict get $stubs $row,$net] {lindex $pin 0}]
                set x0 [expr {min([tcl::mathfunc::min {*}$xs] - 0.5, $core_left)}]
                set x1 [expr {max([tcl::mathfunc::max {*}$xs] + 0.5, $core_right)}]
            } else {
                lassign [dict get $span $net $row] x0 x1
            }
            foreach taken $spans {
                lassign $taken other a b
                if {$x0 < $b + 0.5 && $x1 > $a - 0.5} {
                    error "tracks of $net and $other overlap in row $row"
                }
            }
            lappend spans [list $net $x0 $x1]
            rect m3 $x0 [expr {$y - $width / 2.0}] $x1 [expr {$y + $width / 2.0}]
            dict lappend tracks $net [list $y $width $x0 $x1]
        }
    }
}
for {set r 0} {$r < [llength $rows]} {incr r} {
    lassign $extent($r) - row_bottom - row_top
    channel $r [dict get [lindex $rows $r] upper] [expr {$row_top + $channel_clearance}] 1
    channel $r [dict get [lindex $rows $r] lower] [expr {$row_bottom - $channel_clearance}] -1
}

# no riser crosses the quad's switches and dummies, or a mim's plates
set keepouts {}
for {set r 0} {$r < [llength $rows]} {incr r} {
    set xs {}
    foreach name $order {
        if {[dict get $device($name) row] == $r && ([dict get $device($name) size] in $quiet
                || [dict get $device($name) kind] eq "mim")} {
            lappend xs [dict get $device($name) left] [dict get $device($name) right]
        }
    }
    if {[llength $xs]} {
        lassign $extent($r) - ky0 - ky1
        lappend keepouts [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] $ky0 $ky1]
    }
}

# risers on metal 4 join a net's tracks from row to row, the narrowest overlap placed first
set links {}
dict for {net levels} $tracks {
    set levels [lsort -real -decreasing -index 0 $levels]
    for {set k 1} {$k < [llength $levels]} {incr k} {
        lassign [lindex $levels [expr {$k - 1}]] ya wa a0 a1
        lassign [lindex $levels $k] yb wb b0 b1
        set lo [expr {max($a0, $b0) + $riser_width / 2.0 + 0.1}]
        set hi [expr {min($a1, $b1) - $riser_width / 2.0 - 0.1}]
        if {$hi < $lo} {error "tracks of $net do not overlap"}
        lappend links [list [expr {$hi - $lo}] $net $lo $hi [expr {$yb - $wb / 2.0}] [expr {$ya + $wa / 2.0}] $ya $wa $yb $wb]
    }
}
set risers {}
foreach link [lsort -real -index 0 $links] {
    lassign $link length net lo hi y0 y1 ya wa yb wb
    # one riser a link for signals, to keep their capacitance down
    set count [expr {$net in $rails || $net in $wide ? max(1, int(ceil($length / $riser_pitch))) : 1}]
    for {set k 0} {$k < $count} {incr k} {
        set want [expr {$lo + ($k + 0.5) * $length / $count}]
        set placed 0
        for {set step 0} {$step < 2000 && !$placed} {incr step} {
            set x [expr {$want + (($step % 2) ? 1 : -1) * (($step + 1) / 2) * 0.2}]
            if {$x < $lo || $x > $hi} continue
            set free 1
            foreach keepout $keepouts {
                lassign $keepout kx0 kx1 ky0 ky1
                if {$x + $riser_width / 2.0 + 1.0 > $kx0 && $x - $riser_width / 2.0 - 1.0 < $kx1 && $y0 < $ky1 && $y1 > $ky0} {
                    set free 0
                }
            }
            foreach other $risers {
                lassign $other ox oy0 oy1
                if {abs($x - $ox) < $riser_width + $riser_space && $y0 < $oy1 + $riser_space && $y1 > $oy0 - $riser_space} {
                    set free 0
                    break
                }
            }
            if {$free} {
                lappend risers [list $x $y0 $y1]
                rect m4 [expr {$x - $riser_width / 2.0}] $y0 [expr {$x + $riser_width / 2.0}] $y1
                foreach {y w} [list $ya $wa $yb $wb] {
                    rect via3 [expr {$x - $riser_width / 2.0 + 0.03}] [expr {$y - $w / 2.0 + 0.05}] [expr {$x + $riser_width / 2.0 - 0.03}] [expr {$y + $w / 2.0 - 0.05}]
                }
                set placed 1
            }
        }
        if {!$placed} {error "no room for a riser of $net"}
    }
}

# port labels on the tracks
foreach net $ports {
    lassign [lindex [dict get $tracks $net] 0] y width x0 x1
    set x [expr {$x0 + 0.25}]
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $net c metal3
    port make
}

select top cell
file mkdir build/gds
gds write build/gds/rf_core.gds
quit -noprompt
