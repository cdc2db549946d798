# selector delay stages (cx1, cx2, cy1, cy2) and test-mode settle stages (rs1..rs4)
set lsel 0.15
set lset 0.45

# gates: pmos chain, nmos chain, pmos w, nmos w, l
# a chain lists diffusion nets and gate nets in turn, so neighbouring devices share a contact
# ckx and cky are fingers of one width, two on qx_n and four on setx_n, which LVS merges. The hold
# fingers come first so that the rail contact between them is off the output strap.
set gates [dict create \
    ntest  {{VDD TEST ntest} {VSS TEST ntest} 0.84 0.42 0.15} \
    opa    {{VDD OUTPa opa_n} {VSS OUTPa opa_n} 0.84 0.84 0.15} \
    opb    {{VDD OUTPb opb_n} {VSS OUTPb opb_n} 0.84 0.84 0.15} \
    ea     {{VDD opa_n ea_1 TEST ea} {VSS opa_n ea TEST VSS} 1.75 0.42 0.15} \
    eb     {{VDD opb_n eb_1 TEST eb} {VSS opb_n eb TEST VSS} 1.75 0.42 0.15} \
    fa     {{VDD OUTPa fa_1 TEST fa} {VSS OUTPa fa TEST VSS} 1.75 0.42 0.15} \
    fb     {{VDD OUTPb fb_1 TEST fb} {VSS OUTPb fb TEST VSS} 1.75 0.42 0.15} \
    st1    {{VDD START st1} {VSS START st1} 0.84 0.42 0.5} \
    st2    {{VDD st1 st2} {VSS st1 st2} 0.84 0.42 0.5} \
    st3    {{VDD st2 st3} {VSS st2 st3} 0.84 0.42 0.5} \
    spx    {{spx_n START VDD st3 spx_n ntest VDD} {spx_n START spx_1 st3 spx_2 ntest VSS} 0.84 1.68 0.15} \
    rt     {{VDD RDYx rt_1 RDYy rt0} {VSS RDYx rt0 RDYy VSS} 1.26 0.42 0.15} \
    tx     {{tx_n TSa VDD rs_n tx_n START VDD TEST tx_n} {VSS TSa tx_3 rs_n tx_2 START tx_1 TEST tx_n} 0.84 0.84 0.15} \
    ty     {{ty_n TSb VDD rs_n ty_n START VDD TEST ty_n} {VSS TSb ty_3 rs_n ty_2 START ty_1 TEST ty_n} 0.84 0.84 0.15} \
    dx     {{VDD ea dx_m eb dx_n RDYb dx_m RDYa VDD} {dx_a ea VSS eb dx_b RDYb dx_n RDYa dx_a} 1.26 1.26 0.15} \
    dy     {{VDD fa dy_m fb dy_n RDYb dy_m RDYa VDD} {dy_a fa VSS fb dy_b RDYb dy_n RDYa dy_a} 1.26 1.26 0.15} \
    lx     {{lx dx_n VDD spx_n lx tx_n VDD} {lx dx_n lx_1 spx_n lx_2 tx_n VSS} 1.26 0.84 0.15} \
    ly     {{VDD dy_n ly ty_n VDD} {ly dy_n ly_1 ty_n VSS} 1.26 0.84 0.15} \
    gox    {{VDD CLK gox_1 STOP gox_2 RDYx gox} {VSS CLK gox STOP VSS RDYx gox} 1.26 0.42 0.15} \
    goy    {{VDD CLK goy_1 STOP goy_2 RDYy goy} {VSS CLK goy STOP VSS RDYy goy} 1.26 0.42 0.15} \
    setx   {{VDD cx2 setx_n cx5 VDD gox setx_n} {setx_n cx2 setx_1 cx5 setx_2 gox VSS} 0.84 1.68 0.15} \
    sety   {{VDD cy2 sety_n cy5 VDD goy sety_n} {sety_n cy2 sety_1 cy5 sety_2 goy VSS} 0.84 1.68 0.15} \
    rstx   {{VDD RDYx rstx_1 CLK rstx_n} {VSS RDYx rstx_n CLK VSS} 1.26 0.84 0.15} \
    rsty   {{VDD RDYy rsty_1 CLK rsty_n} {VSS RDYy rsty_n CLK VSS} 1.26 0.84 0.15} \
    qx     {{VDD CKx qx_n rstx_n VDD} {qx_n CKx qx_1 rstx_n VSS} 1.26 0.84 0.15} \
    qy     {{VDD CKy qy_n rsty_n VDD} {qy_n CKy qy_1 rsty_n VSS} 1.26 0.84 0.15} \
    ckx    {{VDD qx_n CKx qx_n VDD setx_n CKx setx_n VDD setx_n CKx setx_n VDD} \
            {ckx_1 qx_n VSS qx_n ckx_1 setx_n CKx setx_n ckx_1 setx_n CKx setx_n ckx_1} 1.75 0.84 0.15} \
    cky    {{VDD qy_n CKy qy_n VDD sety_n CKy sety_n VDD sety_n CKy sety_n VDD} \
            {cky_1 qy_n VSS qy_n cky_1 sety_n CKy sety_n cky_1 sety_n CKy sety_n cky_1} 1.75 0.84 0.15} \
]
proc inverter {in out l {wp 0.84} {wn 0.42}} {
    return [list [list VDD $in $out] [list VSS $in $out] $wp $wn $l]
}
# cx2 is wider than the other stages because it drives the set gate
foreach i {2 3 4 5} l [list $lsel 0.15 0.35 0.35] {
    set w [expr {$i == 2 ? {1.26 0.63} : {0.84 0.42}}]
    dict set gates cx$i [inverter cx[expr {$i - 1}] cx$i $l {*}$w]
    dict set gates cy$i [inverter cy[expr {$i - 1}] cy$i $l {*}$w]
}
# cx1 is a nand of the request and the enable, so the delay starts only once the slice is free
dict set gates cx1 [list {VDD lx cx1 gox VDD} {cx1 lx cx1_1 gox VSS} 0.84 0.84 $lsel]
dict set gates cy1 [list {VDD ly cy1 goy VDD} {cy1 ly cy1_1 goy VSS} 0.84 0.84 $lsel]
foreach i {1 2 3 4} {
    dict set gates rs$i [inverter [expr {$i == 1 ? "rt0" : "rs[expr {$i - 1}]"}] \
        [expr {$i == 4 ? "rs_n" : "rs$i"}] $lset]
}

# rows from top to bottom: signal flow away from the spine (out) or towards it (in), then
# pairs of gates from the spine outward, x half and y half
# the y half mirrors the x half about the spine, so both clocks see the same wiring
set rows {
    T out {{{} rt} {st3 rs1} {st2 rs2} {st1 rs3} {ntest rs4} {tx ty} {opb {}} {eb fb}
           {gox goy} {rstx rsty} {qx qy}}
    M out {{opa {}} {ea fa} {spx {}} {dx dy} {lx ly} {cx1 cy1} {cx2 cy2} {cx3 cy3} {cx4 cy4}
           {cx5 cy5} {setx sety} {ckx cky}}
}

# nets that change rows, on a vertical metal2 riser
set shared {TEST START}
set spine_pairs {{st3 {}} {ntest {}} {eb fb} {tx_n ty_n}}
set edge_pairs {{CKx CKy} {qx_n qy_n} {gox goy}}

# nets kept within their row on a metal2 track under the gate contacts
set under {cx2 cy2 setx_n sety_n}

# row cross-section, from the VSS rail centre
# the rails are 5.57 um apart so that the 1.68 um set nfets clear the substrate tap
set ndiff_top 2.2
set pdiff_bottom 3.34
set vdd_rail 5.57
set contact_low [expr {$ndiff_top + 0.275}]
set contact_high [expr {$pdiff_bottom - 0.32}]
set under_track [expr {$contact_low - 0.46}]
set pitch 0.4

proc grid {v} {
    return [format %.3f [expr {round($v * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc mcon {x y} {
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect m1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
}

proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
}

# one generator cell per device size
proc device {type w l} {
    set name [string map {. p} ${type}_${w}_$l]
    if {[lsearch [cellname list allcells] $name] < 0} {
        global editcell
        load $name -silent
        set defaults [sky130::sky130_fd_pr__${type}_01v8_defaults]
        sky130::sky130_fd_pr__${type}_01v8_draw [dict merge $defaults \
            [list w $w l $l guard 0 topc 0 botc 0 viasrc 0 viadrn 0 viagate 0]]
        load $editcell -silent
    }
    return $name
}

proc place {cell x y} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
}

# gate NAME at distance U from the spine on SIDE (-1 left, 1 right), its chain running
# outward for FLOW 1 and inward for -1, with the output column at the end of the chain
proc gate {name side flow u} {
    global gates spine ndiff_top pdiff_bottom vdd_rail contact_low contact_high pins
    lassign [dict get $gates $name] pchain nchain wp wn l
    set step [expr {$l + 0.29}]
    set ngate [expr {[llength $pchain] / 2}]
    set width [expr {$ngate * $step + 0.64}]
    set base [expr {$spine + $u + ($flow < 0 ? $width : 0)}]
    set a0 [expr {$base + $flow * 0.21}]
    set step [expr {$flow * $step}]
    set xout [expr {$side * ($a0 + $ngate * $step + $flow * 0.22)}]
    set yp [expr {$pdiff_bottom + $wp / 2.0}]
    set yn [expr {$ndiff_top - $wn / 2.0}]

    # output is the one net on both chains
    foreach chain {pchain nchain} {
        set contacts($chain) [lmap {net -} [set $chain] {set net}]
    }
    foreach net $contacts(pchain) {
        if {$net ne "VDD" && $net in $contacts(nchain)} {set out $net}
    }

    # devices and gate contacts
    set pcell [device pfet $wp $l]
    set ncell [device nfet $wn $l]
    set padw [expr {max($l, 0.27) / 2.0}]
    for {set i 0} {$i < $ngate} {incr i} {
        set x [expr {$side * ($a0 + ($i + 0.5) * $step)}]
        set net [lindex $pchain [expr {2 * $i + 1}]]
        place $pcell $x $yp
        place $ncell $x $yn
        rect poly [expr {$x - $l / 2.0}] $ndiff_top [expr {$x + $l / 2.0}] $pdiff_bottom
        # neighbouring contacts alternate between two heights to keep poly spacing at l = 0.15
        set y [expr {$i % 2 ? $contact_low : $contact_high}]
        rect poly [expr {$x - $padw}] [expr {$y - 0.165}] [expr {$x + $padw}] [expr {$y + 0.165}]
        rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        rect li [expr {$x - 0.165}] [expr {$y - 0.085}] [expr {$x + 0.165}] [expr {$y + 0.085}]
        mcon $x $y
        lappend pins [list $net $x $y $i]
    }

    # source and drain contacts
    # an inner net met more than once in a chain is joined by a local-interconnect jumper beyond
    # the diffusion, and a rail contact under that jumper reaches its rail on metal1 instead
    foreach chain {pchain nchain} rail {VDD VSS} w [list $wp $wn] ymid [list $yp $yn] \
            yrail [list $vdd_rail 0] dir {1 -1} {
        set list $contacts($chain)
        set yjump [expr {$ymid + $dir * ($w / 2.0 + 0.275)}]
        set first -1
        set last -1
        set jumper ""
        foreach net $list {
            set all [lsearch -all $list $net]
            if {$net ni [list $rail $out] && [llength $all] > 1} {
                set jumper $net
                set first [lindex $all 0]
                set last [lindex $all end]
                set x1 [expr {$side * ($a0 + $first * $step)}]
                set x2 [expr {$side * ($a0 + $last * $step)}]
                rect li [expr {min($x1, $x2) - 0.085}] [expr {$yjump - 0.085}] \
                    [expr {max($x1, $x2) + 0.085}] [expr {$yjump + 0.085}]
            }
        }
        set i 0
        foreach net $list {
            set x [expr {$side * ($a0 + $i * $step)}]
            if {$net eq $rail && $i > $first && $i < $last} {
                mcon $x $ymid
                rect m1 [expr {$x - 0.115}] $ymid [expr {$x + 0.115}] $yrail
            } elseif {$net eq $rail} {
                rect li [expr {$x - 0.085}] $ymid [expr {$x + 0.085}] $yrail
            } elseif {$net eq $out} {
                mcon $x $ymid
                rect m1 $x [expr {$ymid - 0.145}] $xout [expr {$ymid + 0.145}]
            } elseif {$net eq $jumper} {
                rect li [expr {$x - 0.085}] $ymid [expr {$x + 0.085}] $yjump
            }
            incr i
        }
    }

    # output column
    rect m1 [expr {$xout - 0.13}] [expr {$yn - 0.145}] [expr {$xout + 0.13}] [expr {$yp + 0.145}]
    lappend pins [list $out $xout $contact_high out]
    return [expr {$u + $width}]
}

# trunk spans of every net in the channel above each row
proc spans {pinlist} {
    global risers
    set result [dict create]
    foreach pin $pinlist {
        lassign $pin net x
        dict lappend result $net $x
    }
    foreach net [dict keys $result] {
        set xs [dict get $result $net]
        if {[dict exists $risers $net]} {lappend xs [dict get $risers $net]}
        dict set result $net [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    return $result
}

# left-edge track assignment, a mirrored pair of nets sharing one track
proc tracks {spans} {
    set items {}
    dict for {net span} $spans {
        lassign $span x1 x2
        if {$x2 < 0} {
            foreach {other mirror} $spans {
                lassign $mirror m1 m2
                if {abs($m1 + $x2) < 0.001 && abs($m2 + $x1) < 0.001} {
                    lappend items [list $x1 [list $net $other] [list $span $mirror]]
                    break
                }
            }
        }
    }
    foreach item $items {
        foreach net [lindex $item 1] {dict unset spans $net}
    }
    dict for {net span} $spans {
        lappend items [list [lindex $span 0] [list $net] [list $span]]
    }
    set used {}
    set result [dict create]
    foreach item [lsort -real -index 0 $items] {
        lassign $item - nets intervals
        set t 0
        while {$t < [llength $used]} {
            set free 1
            foreach taken [lindex $used $t] {
                foreach interval $intervals {
                    if {[lindex $interval 0] < [lindex $taken 1] + 0.5 && [lindex $taken 0] < [lindex $interval 1] + 0.5} {
                        set free 0
                    }
                }
            }
            if {$free} break
            incr t
        }
        if {$t == [llength $used]} {lappend used {}}
        lset used $t [concat [lindex $used $t] $intervals]
        foreach net $nets {dict set result $net $t}
    }
    return [list $result [llength $used]]
}

# riser positions, from the centre out
set risers [dict create]
set k 0
foreach net $shared {
    dict set risers $net [expr {($k - ([llength $shared] - 1) / 2.0) * $pitch}]
    incr k
}
set a [expr {([llength $shared] - 1) / 2.0 * $pitch}]
foreach pair $spine_pairs {
    set a [expr {$a + $pitch}]
    lassign $pair xnet ynet
    dict set risers $xnet [expr {-$a}]
    if {$ynet ne ""} {dict set risers $ynet $a}
}
set spine [expr {$a + 0.45}]

# cells of each row, drawn in their own frame
set umax 0
foreach {row flow list} $rows {
    set editcell clksel_row$row
    load $editcell -silent
    set pins {}
    set u 0
    foreach pair $list {
        set next $u
        foreach name $pair side {-1 1} {
            if {$name ne ""} {set next [expr {max($next, [gate $name $side [expr {$flow eq "out" ? 1 : -1}] $u])}]}
        }
        set u $next
    }
    set umax [expr {max($umax, $u)}]
    set rowpins($row) $pins
}

# an output that only feeds the first gate of the next cell takes a short metal1 link
set linked {}
foreach {row flow -} $rows {
    foreach pin $rowpins($row) {
        lassign $pin net x - kind
        set users {}
        foreach {other - -} $rows {
            foreach p $rowpins($other) {
                if {[lindex $p 0] eq $net} {lappend users [linsert $p end $other]}
            }
        }
        if {$kind ne "out" || [llength $users] != 2} continue
        set load [lindex $users [expr {[lindex $users 0 3] eq "out" ? 1 : 0}]]
        lassign $load - xload - index loadrow
        set ahead [expr {($xload - $x) * ($x < 0 ? -1 : 1) * ($flow eq "out" ? 1 : -1)}]
        if {$loadrow eq $row && $index eq "0" && $ahead > 0 && $ahead < 1.6} {
            lappend links($row) [list $x $xload]
            lappend linked $net
        }
    }
}
foreach {row - -} $rows {
    set underpins($row) {}
    set rowpins($row) [lmap pin $rowpins($row) {
        if {[lindex $pin 0] in $linked} continue
        if {[lindex $pin 0] in $under} {
            lappend underpins($row) $pin
            continue
        }
        set pin
    }]
    set taken {}
    dict for {net xs} [spans $underpins($row)] {
        foreach other $taken {
            if {[lindex $xs 0] < [lindex $other 1] + 0.5 && [lindex $other 0] < [lindex $xs 1] + 0.5} {
                error "net $net overlaps another net under row $row"
            }
        }
        lappend taken $xs
    }
}

# edge risers and power straps
set a [expr {$spine + $umax + 0.05}]
foreach pair $edge_pairs {
    set a [expr {$a + $pitch}]
    lassign $pair xnet ynet
    if {$xnet ne ""} {dict set risers $xnet [expr {-$a}]}
    if {$ynet ne ""} {dict set risers $ynet $a}
}
set avdd [expr {$a + 0.7}]
set avss [expr {$avdd + 1.0}]
set half [expr {$avss + 0.6}]

# rails, taps and wells
foreach {row - -} $rows {
    load clksel_row$row -silent
    if {[info exists links($row)]} {
        foreach link $links($row) {
            rect m1 [lindex $link 0] [expr {$contact_high - 0.115}] [lindex $link 1] [expr {$contact_high + 0.115}]
        }
    }
    dict for {net xs} [spans $underpins($row)] {
        rect m2 [expr {[lindex $xs 0] - 0.13}] [expr {$under_track - 0.13}] [expr {[lindex $xs 1] + 0.13}] [expr {$under_track + 0.13}]
    }
    foreach pin $underpins($row) {
        lassign $pin - x y
        via1 $x $y
        rect m2 [expr {$x - 0.13}] $under_track [expr {$x + 0.13}] $y
    }
    rect m1 -$half -0.24 $half 0.24
    rect li -$half -0.24 $half 0.24
    rect mcon [expr {0.3 - $half}] -0.085 [expr {$half - 0.3}] 0.085
    rect psd [expr {0.2 - $half}] -0.205 [expr {$half - 0.2}] 0.205
    rect psc [expr {0.3 - $half}] -0.085 [expr {$half - 0.3}] 0.085
    rect m1 -$half [expr {$vdd_rail - 0.24}] $half [expr {$vdd_rail + 0.24}]
    rect li -$half [expr {$vdd_rail - 0.24}] $half [expr {$vdd_rail + 0.24}]
    rect mcon [expr {0.3 - $half}] [expr {$vdd_rail - 0.085}] [expr {$half - 0.3}] [expr {$vdd_rail + 0.085}]
    rect nsd [expr {0.2 - $half}] [expr {$vdd_rail - 0.205}] [expr {$half - 0.2}] [expr {$vdd_rail + 0.205}]
    rect nsc [expr {0.3 - $half}] [expr {$vdd_rail - 0.085}] [expr {$half - 0.3}] [expr {$vdd_rail + 0.085}]
    rect nwell -$half [expr {$pdiff_bottom - 0.38}] $half [expr {$vdd_rail + 0.4}]
}

# every net that changes rows must have a riser
foreach {row - -} $rows {
    set span($row) [spans $rowpins($row)]
    foreach net [dict keys $span($row)] {lappend channels($net) $row}
}
foreach net [array names channels] {
    if {([llength $channels($net)] > 1) != [dict exists $risers $net]} {
        error "net $net is in channels $channels($net) but [expr {[dict exists $risers $net] ? {has} : {has no}}] riser"
    }
}

# rows and channels, bottom up from the last VSS rail
set order {}
foreach {row - -} $rows {
    lassign [tracks $span($row)] track($row) count($row)
    set order [linsert $order 0 $row]
}
load clksel_cells -silent
set y 0
foreach row $order {
    set yrow($row) $y
    place clksel_row$row 0 $y
    set y [expr {$y + $vdd_rail + 0.68 + $count($row) * $pitch}]
}

proc ytrack {row t} {
    global yrow vdd_rail pitch
    return [expr {$yrow($row) + $vdd_rail + 0.54 + $t * $pitch}]
}

# trunks and drops
set drops [dict create]
foreach row $order {
    dict for {net t} $track($row) {
        set yt [ytrack $row $t]
        lassign [dict get $span($row) $net] x1 x2
        rect m1 [expr {$x1 - 0.13}] [expr {$yt - 0.07}] [expr {$x2 + 0.13}] [expr {$yt + 0.07}]
    }
    foreach pin $rowpins($row) {
        lassign $pin net x yp
        set yp [expr {$yp + $yrow($row)}]
        set yt [ytrack $row [dict get $track($row) $net]]
        via1 $x $yp
        via1 $x $yt
        rect m2 [expr {$x - 0.13}] $yp [expr {$x + 0.13}] $yt
        if {![dict exists $drops $net]} {dict set drops $net [list $x [expr {($yp + $yt) / 2.0}]]}
    }
}

# risers
dict for {net x} $risers {
    set ys {}
    foreach row $order {
        if {[dict exists $track($row) $net]} {
            set yt [ytrack $row [dict get $track($row) $net]]
            via1 $x $yt
            lappend ys $yt
        }
    }
    rect m2 [expr {$x - 0.13}] [tcl::mathfunc::min {*}$ys] [expr {$x + 0.13}] [tcl::mathfunc::max {*}$ys]
}

# power straps on both edges
set ybot 0
set ytop [expr {$yrow([lindex $order end]) + $vdd_rail}]
foreach side {-1 1} {
    foreach a [list $avdd $avss] yoff [list $vdd_rail 0] {
        set x [expr {$side * $a}]
        rect m2 [expr {$x - 0.3}] [expr {$ybot - 0.24}] [expr {$x + 0.3}] [expr {$ytop + 0.24}]
        foreach row $order {
            set yr [expr {$yrow($row) + $yoff}]
            rect via1 [expr {$x - 0.2}] [expr {$yr - 0.13}] [expr {$x + 0.2}] [expr {$yr + 0.13}]
        }
    }
}

# flatten and label the ports, each on the metal2 drop from its first pin
flatten clksel
load clksel -silent
cellname delete clksel_cells
foreach net {CLK RDYa RDYb OUTPa OUTPb RDYx RDYy START STOP TEST TSa TSb CKx CKy} {
    lassign [dict get $drops $net] x y
    box values [grid [expr {$x - 0.07}]]um [grid [expr {$y - 0.07}]]um \
        [grid [expr {$x + 0.07}]]um [grid [expr {$y + 0.07}]]um
    label $net c metal2
    port make
}
foreach net {VDD VSS} yoff [list $vdd_rail 0] {
    set y $yoff
    box values [grid [expr {0.1 - $half}]]um [grid [expr {$y - 0.07}]]um \
        [grid [expr {0.24 - $half}]]um [grid [expr {$y + 0.07}]]um
    label $net c metal1
    port make
}

gds write clksel
quit -noprompt
