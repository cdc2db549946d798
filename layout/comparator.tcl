load comparator
box 0 0 0 0

proc area {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc hwire {layer y x1 x2 {half 0.14}} {
    area $layer [expr {min($x1, $x2) - $half}] [expr {$y - $half}] [expr {max($x1, $x2) + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {half 0.115}} {
    area $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# vias for vertical m1 and m3 and horizontal m2, with the long enclosures along each wire
proc via1 {x y} {
    area via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    area metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    area metal2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}

# on a gate pad both enclosures run along the pad
proc padvia {x y} {
    area via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    area metal1 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
    area metal2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    area via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    area metal2 [expr {$x - 0.19}] [expr {$y - 0.14}] [expr {$x + 0.19}] [expr {$y + 0.14}]
    area metal3 [expr {$x - 0.165}] [expr {$y - 0.19}] [expr {$x + 0.165}] [expr {$y + 0.19}]
}

proc via3 {x y} {
    box [expr {$x - 0.16}]um [expr {$y - 0.16}]um [expr {$x + 0.16}]um [expr {$y + 0.16}]um
    sky130::via3_draw
}

proc via12 {x y} {
    via1 $x $y
    via2 $x $y
}

# two metal2 runs that swap sides at x = 0: the first runs along y1 from x1 to the centre,
# jogs on metal1 to y2 and runs on to x2; the second runs along y3 from x3 to the centre,
# steps over the jog on metal3 to y4 and runs on to x4 (x3 on the left, x4 on the right)
proc crossing {y1 x1 y2 x2 y3 x3 y4 x4} {
    hwire metal2 $y1 $x1 0
    via1 0 $y1
    vwire metal1 0 $y1 $y2 0.13
    via1 0 $y2
    hwire metal2 $y2 0 $x2
    hwire metal2 $y3 $x3 -0.6
    via2 -0.6 $y3
    area metal3 -0.765 [expr {$y3 - 0.15}] 0.765 [expr {$y3 + 0.15}]
    vwire metal3 0.6 $y3 $y4 0.165
    via2 0.6 $y4
    hwire metal2 $y4 0.6 $x4
}

proc bridge {y x1 x2} {
    area metal1 [expr {$x1 - 0.115}] [expr {$y - 0.18}] [expr {$x2 + 0.115}] [expr {$y + 0.18}]
}

proc mid {pair} {
    expr {([lindex $pair 0] + [lindex $pair 1]) / 2.0}
}

proc pin {name layer x y} {
    box ${x}um ${y}um ${x}um ${y}um
    label $name FreeSans 0.2 0 0 0 c $layer
    port make
}

# tap strip with its m1 rail
proc tap {diff contact x1 y1 x2 y2} {
    area $diff $x1 $y1 $x2 $y2
    area locali [expr {$x1 + 0.085}] [expr {$y1 + 0.085}] [expr {$x2 - 0.085}] [expr {$y2 - 0.085}]
    area $contact [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
    area mcon [expr {$x1 + 0.165}] [expr {$y1 + 0.165}] [expr {$x2 - 0.165}] [expr {$y2 - 0.165}]
    area metal1 $x1 $y1 $x2 $y2
}

proc place {name type w l nf x y contacts {orient {}}} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__${type}_01v8 \
        w $w l $l nf $nf guard 0 {*}$contacts]
    getcell $cell {*}$orient child 0 0 parent ${x}um ${y}um
    identify $name
}

# single-finger devices with their gate pads facing a channel, so every pad of a row is at one
# height and the diffusions hang away from the channel by their own widths
# side: n_up (nfet, pad above), n_down, p_up, p_down; edge: the diffusion edge at the pad
proc device {name side w l x edge} {
    global pad
    switch $side {
        n_up {place $name nfet $w $l 1 $x [expr {$edge - $w / 2.0 + 0.155}] {topc 1 botc 0}; set y [expr {$edge + 0.275}]}
        n_down {place $name nfet $w $l 1 $x [expr {$edge + $w / 2.0 - 0.155}] {topc 0 botc 1}; set y [expr {$edge - 0.275}]}
        p_up {place $name pfet $w $l 1 $x [expr {$edge - $w / 2.0 + 0.18}] {topc 1 botc 0}; set y [expr {$edge + 0.32}]}
        p_down {place $name pfet $w $l 1 $x [expr {$edge + $w / 2.0 - 0.18}] {topc 0 botc 1}; set y [expr {$edge - 0.32}]}
    }
    set pad($x,$side) $y
}

# gate poly bar along the contacted side of a multi-finger device, so one pad reaches every finger
proc bar {x y half dir} {
    if {$dir > 0} {
        area poly [expr {$x - $half}] [expr {$y + 1.11}] [expr {$x + $half}] [expr {$y + 1.44}]
    } else {
        area poly [expr {$x - $half}] [expr {$y - 1.44}] [expr {$x + $half}] [expr {$y - 1.11}]
    }
}

# heights: quad rows, then rows N1 and P1 around their channel, then rows P2 and N2 around theirs
set quad(bot) 0
set quad(top) 2.9
set gtrack(hi) -1.275
set gtrack(lo) -1.8
set gtrack(top) 4.175
set rail(vss0) {-2.75 -2.25}
set rail(vss1) {4.75 5.25}
set n1 8.4
set p1 [expr {$n1 + 1.6}]
set ch1(a) [expr {$n1 + 0.45}]
set ch1(b) [expr {$n1 + 0.89}]
set rail(vdd) [list [expr {$p1 + 5.5}] [expr {$p1 + 6.0}]]
set p2 [expr {[lindex $rail(vdd) 1] + 6.3}]
set n2 [expr {$p2 + 3.86}]
set rail(vss2) [list [expr {$n2 + 4.08}] [expr {$n2 + 4.58}]]
set k 0
foreach net {OUTN xph upn xnh OUTP xpl xnl} {
    set chtrack($net) [expr {$p2 + 0.45 + 0.5 * $k}]
    incr k
}
set chtrack(dnn) $chtrack(upn)
set xl -7.5
set xr 7.5

# input cross-quad
# A devices (INP, dp) and B devices (INN, dn) of 6 fingers each, left devices unflipped and right
# ones flipped, so INP and INN are mirror images. Each row is contacted on its outer side.
foreach {level y dir left right} [list bot $quad(bot) -1 xin_n2 xin_p2 top $quad(top) 1 xin_p1 xin_n1] {
    place $left nfet 2 0.25 6 -2.05 $y {topc 1 botc 1}
    place $right nfet 2 0.25 6 2.05 $y {topc 1 botc 1} h
    place ${level}_dummy_l nfet 2 0.25 2 -4.95 $y {topc 1 botc 1}
    place ${level}_dummy_r nfet 2 0.25 2 4.95 $y {topc 1 botc 1} h
    foreach x {-2.05 2.05} {
        bar $x $y 1.475 $dir
    }
    foreach x {-4.95 4.95} {
        bar $x $y 0.395 $dir
    }
}

# every gate pad of the quad grows outward to the m1 minimum area, used or not
foreach {x y flip fingers} [list -2.05 $quad(bot) 0 6 2.05 $quad(bot) 1 6 -2.05 $quad(top) 0 6 2.05 $quad(top) 1 6 \
        -4.95 $quad(bot) 0 2 4.95 $quad(bot) 1 2 -4.95 $quad(top) 0 2 4.95 $quad(top) 1 2] {
    for {set i 1} {$i <= $fingers} {incr i} {
        set fx [expr {$x - 0.27 * ($fingers - 1) + 0.54 * ($i - 1)}]
        if {($i % 2 == 0) != $flip} {
            area metal1 [expr {$fx - 0.145}] [expr {$y + 1.16}] [expr {$fx + 0.145}] [expr {$y + 1.49}]
        } else {
            area metal1 [expr {$fx - 0.145}] [expr {$y - 1.49}] [expr {$fx + 0.145}] [expr {$y - 1.16}]
        }
    }
}

# quad tracks: dp and dn each take one inner and one outer track, tail the middle ones
# dp's column runs down to the lowest track, as dn's does, so both columns see the same metal.
set qtracks [list dn -0.65 tail 0 dp 0.65 dn 2.25 tail 2.9 dp 3.55]
foreach {net y} $qtracks {
    if {$net eq "tail"} {
        hwire metal2 $y -4.0 4.0
        foreach x {-2.05 2.05} {
            foreach dx {-1.62 -0.54 0.54 1.62} {via1 [expr {$x + $dx}] $y}
        }
        foreach x {-4.0 4.0} {via2 $x $y}
    } else {
        hwire metal2 $y -3.13 3.13
        set owner [expr {($net eq "dp") == ($y > 1.45) ? -2.05 : 2.05}]
        foreach dx {-1.08 0 1.08} {via1 [expr {$owner + $dx}] $y}
        via2 [expr {$net eq "dp" ? -1.4 : 1.4}] $y
    }
}

# gates: top row straight out to the input columns, bottom row crossing at the centre
# The bottom-row INP run jogs up on m1 at x = 0 and the INN run steps over it on m3.
foreach {x net} {-2.05 INP 2.05 INN} {
    set px [expr {$x + ($x < 0 ? 1.35 : -1.35)}]
    padvia $px $gtrack(top)
    hwire metal2 $gtrack(top) $px [expr {$x < 0 ? -6.2 : 6.2}]
}
padvia 1.24 $gtrack(hi)
padvia -1.24 $gtrack(hi)
crossing $gtrack(hi) 1.24 $gtrack(lo) -6.2 $gtrack(hi) -1.24 $gtrack(lo) 6.2
foreach {x net} {-6.2 INP 6.2 INN} {
    foreach y [list $gtrack(lo) $gtrack(top)] {via2 $x $y}
    vwire metal3 $x $gtrack(lo) $gtrack(top) 0.15
    pin $net metal3 $x [expr {($gtrack(lo) + $gtrack(top)) / 2}]
}

# dummies: diffusion, gates and sources on VSS through their outer stripes
foreach {y dir} [list $quad(bot) -1 $quad(top) 1] {
    foreach side {-1 1} {
        set x [expr {4.95 * $side}]
        set padx [expr {$x - 0.27 * $side * $dir}]
        set outer [expr {$x + 0.54 * $side * $dir}]
        hwire metal1 $y [expr {$x - 0.54}] [expr {$x + 0.54}] 0.115
        set py [expr {$y + 1.275 * $dir}]
        hwire metal1 $py $padx $outer 0.115
        set rl [expr {$dir > 0 ? [lindex $rail(vss1) 0] : [lindex $rail(vss0) 1]}]
        vwire metal1 $outer $y $rl
    }
}

# row N1: latch nfets, first node-state inverters and the tail, pads up
# each entry: device, width, x, left and right diffusion nets, gate net
set row(n1) {
    xlat_np1 2 -0.5 dp xp xn
    xlat_np2 2 -1.5 xp dp xn
    xxpl_n 2.52 -2.5 xpl VSS xp
    xtail_0 2.67 -3.5 tail VSS CK
    xtail_1 2.67 -4.5 VSS tail CK
    xtail_2 2.67 -5.5 tail VSS CK
}
# row P1: latch pfets, inverters and precharge, pads down
set row(p1) {
    xlat_pp1 0.5 -0.5 VDD xp xn
    xlat_pp2 0.5 -1.5 xp VDD xn
    xxpl_p 5.2 -2.5 xpl VDD xp
    xpre_xp 1 -3.5 xp VDD CK
    xpre_dp 2.5 -4.5 dp VDD CK
    xpre_tail 2 -5.5 tail VDD CK
}
# row P2: completion and output pfets, pads up
set row(p2) {
    xrd_p1 3.5 -0.5 VDD RDY upn
    xup_p1 1.26 -1.5 VDD upn OUTP
    xup_p2 1.26 -2.5 VDD upn xpl
    xup_p3 1.26 -3.5 VDD upn xnh
    xkp_p 0.42 -4.5 OUTP VDD OUTN
    xop_p 6 -5.5 VDD OUTP xph
    xxph_p 0.84 -6.5 VDD xph xpl
}
# row N2: completion and output nfets, pads down
set row(n2) {
    xrd_n1 3 -0.5 RDY rds upn
    xup_n1 2.52 -1.5 up1 upn OUTP
    xup_n2 2.52 -2.5 up2 up1 xpl
    xup_n3 2.52 -3.5 VSS up2 xnh
    xkp_n 0.42 -4.5 OUTP VSS OUTN
    xop_n 2.5 -5.5 VSS OUTP xnl
    xxph_n 3.78 -6.5 VSS xph xpl
}

# the right half is the mirror image with every p-side net swapped for its n-side twin
proc twin {net} {
    set pairs {dp dn xp xn xpl xnl xph xnh OUTP OUTN upn dnn up1 dn1 up2 dn2}
    foreach {a b} $pairs {
        if {$net eq $a} {return $b}
        if {$net eq $b} {return $a}
    }
    return $net
}

proc mirrored {name} {
    foreach {a b} {xup xdn xop xon xkp xkn xpl xnl xph xnh _np _nn _pp _pn _xp _xn _dp _dn _p1 _p2} {
        if {[string first $a $name] >= 0} {return [string map [list $a $b] $name]}
    }
    return ${name}_r
}

foreach {key side edge} [list n1 n_up $n1 p1 p_down $p1 p2 p_up $p2 n2 n_down $n2] {
    set list {}
    foreach {name w x left right gate} $row($key) {
        lappend list $name $w $x $left $right $gate
        if {$name eq "xrd_n1"} {
            lappend list xrd_n2 3 0.5 rds VSS dnn
        } else {
            lappend list [mirrored $name] $w [expr {-$x}] [twin $right] [twin $left] [twin $gate]
        }
    }
    set row($key) $list
    foreach {name w x left right gate} $list {
        device $name $side $w 0.15 $x $edge
        set dx 0.22
        set far [expr {$side eq "n_up" || $side eq "p_up" ? $edge - $w : $edge + $w}]
        set stripe($key,[expr {$x - $dx}]) [list $left $edge $far]
        set stripe($key,[expr {$x + $dx}]) [list $right $edge $far]
    }
}

# supplies straight to the rails
foreach {key rl} [list n1 [lindex $rail(vss1) 1] p1 [lindex $rail(vdd) 0] p2 [lindex $rail(vdd) 1] n2 [lindex $rail(vss2) 0]] {
    foreach name [array names stripe $key,*] {
        lassign $stripe($name) net edge far
        if {$net eq "VSS" || $net eq "VDD"} {
            vwire metal1 [lindex [split $name ,] 1] $far $rl
        }
    }
}

# tracks over the rows, left half as net, height and the stripes and columns it joins
# dp and dn columns rise from the quad, xp and xn join N1 to P1, xpl and xnl climb to the logic.
proc tracks {list} {
    foreach {net y stripes columns} $list {
        foreach side {1 -1} {
            set xs {}
            foreach x $stripes {
                via1 [expr {$x * $side}] $y
                lappend xs [expr {$x * $side}]
            }
            foreach x $columns {
                via2 [expr {$x * $side}] $y
                lappend xs [expr {$x * $side}]
            }
            hwire metal2 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
        }
    }
}
tracks [list \
    tail [expr {$n1 - 1.65}] {-5.72 -4.28 -3.72} {-4.0} \
    dp [expr {$n1 - 1.0}] {-1.28 -0.72} {-1.4} \
    xp [expr {$n1 - 0.35}] {-1.72 -0.28} {-2.05} \
    xpl [expr {$n1 - 0.35}] {-2.72} {-3.0} \
    xp [expr {$p1 + 0.25}] {-3.72 -1.72 -0.28} {-2.05} \
    dp [expr {$p1 + 0.75}] {-4.72} {-1.4} \
    xpl [expr {$p1 + 1.25}] {-2.72} {-3.0} \
    tail [expr {$p1 + 1.25}] {-5.72} {-4.0}]
foreach side {1 -1} {
    foreach {x y1 y2} [list -1.4 -0.65 [expr {$p1 + 0.75}] -4.0 0 [expr {$p1 + 1.25}] \
            -2.05 [expr {$n1 - 0.35}] [expr {$p1 + 0.25}]] {
        vwire metal3 [expr {$x * $side}] $y1 $y2 0.165
    }
}
vwire metal3 -3.0 [expr {$n1 - 0.35}] $chtrack(xpl) 0.165
vwire metal3 3.0 [expr {$n1 - 0.35}] $chtrack(xnl) 0.165

# gate lines of rows N1 and P1, and the channel between them
foreach {name w x left right gate} $row(n1) {
    vwire metal1 $x $pad($x,n_up) $pad($x,p_down) 0.145
}

# CK reaches each side on m2 and crosses the centre on m4, away from xp and xn
foreach side {1 -1} {
    hwire metal2 $ch1(a) [expr {-5.5 * $side}] [expr {-3.5 * $side}]
    foreach x {3.5 4.5 5.5} {
        via1 [expr {$x * $side}] $ch1(a)
    }
    via2 [expr {5.0 * $side}] $ch1(a)
    via3 [expr {5.0 * $side}] $ch1(a)
    area metal3 [expr {5.0 * $side - 0.25}] [expr {$ch1(a) - 0.25}] [expr {5.0 * $side + 0.25}] [expr {$ch1(a) + 0.25}]
}
hwire metal4 $ch1(a) -5.0 5.0 0.165

# cross-coupling: xp feeds the right gates and the left inverter, xn the mirror image
# xp jogs from track a to track b on m1 at the centre, and xn steps over it on m3.
foreach side {1 -1} {
    via1 [expr {-2.5 * $side}] $ch1(a)
    via2 [expr {-2.05 * $side}] $ch1(a)
    foreach x {0.5 1.5} {
        via1 [expr {$x * $side}] $ch1(b)
    }
}
crossing $ch1(a) -2.5 $ch1(b) 1.5 $ch1(b) -1.5 $ch1(a) 2.5

# logic tracks over P2 and N2
tracks [list \
    upn [expr {$p2 - 0.21}] {-3.28 -2.28 -1.28} {-1.0} \
    xph [expr {$p2 - 0.42}] {-6.28} {-6.0} \
    upn [expr {$n2 + 0.35}] {-1.28} {-1.0} \
    xph [expr {$n2 + 0.7}] {-6.28} {-6.0}]

# diffusion bridges between neighbours that share a net
foreach {y x1 x2} [list [expr {$p2 - 0.21}] -5.28 -4.72 [expr {$n2 + 0.21}] -5.28 -4.72 \
        [expr {$n2 + 1.0}] -2.28 -1.72 [expr {$n2 + 1.0}] -3.28 -2.72] {
    bridge $y $x1 $x2
    bridge $y [expr {-$x2}] [expr {-$x1}]
}
bridge [expr {$p2 - 1.5}] -0.28 0.28
bridge [expr {$n2 + 1.0}] -0.28 0.28

# outputs: a column per output from its pfet pair to its nfet pair, and RDY up the centre
foreach side {1 -1} {
    foreach y [list [expr {$p2 - 0.21}] [expr {$n2 + 0.21}]] {
        via12 [expr {-4.95 * $side}] $y
    }
    vwire metal3 [expr {-4.95 * $side}] [expr {$p2 - 0.21}] [expr {$n2 + 0.21}] 0.165
    vwire metal3 [expr {-6.0 * $side}] [expr {$p2 - 0.42}] [expr {$n2 + 0.7}] 0.165
    vwire metal3 [expr {-1.0 * $side}] [expr {$p2 - 0.21}] [expr {$n2 + 0.35}] 0.165
}
via12 0 [expr {$p2 - 1.5}]
via1 -0.72 [expr {$n2 + 1.6}]
hwire metal2 [expr {$n2 + 1.6}] -0.72 0
via2 0 [expr {$n2 + 1.6}]
vwire metal3 0 [expr {$p2 - 1.5}] [expr {$n2 + 1.6}] 0.165

# gate lines of rows P2 and N2 and the channel tracks
# Tracks that switch the same way in a decision lie next to each other, to keep Miller coupling down.
# The output driver columns have separate gates, reached from their pads.
foreach {name w x left right gate} $row(p2) {
    if {abs($x) != 5.5} {
        vwire metal1 $x $pad($x,p_up) $pad($x,n_down) 0.145
    }
}
set spans {
    xph {-6.0 3.5} xnh {-3.5 6.0} OUTP {-4.95 4.5} OUTN {-4.5 4.95} xpl {-6.5 5.5} xnl {-5.5 6.5}
    upn {-1.0 -0.5} dnn {0.5 1.0}
}
foreach {net span} $spans {
    hwire metal2 $chtrack($net) {*}$span
}
foreach {name w x left right gate} $row(p2) {
    if {abs($x) != 5.5} {
        via1 $x $chtrack($gate)
    }
}
foreach side {1 -1} {
    set x [expr {-5.5 * $side}]
    set p [expr {$side > 0 ? "xph" : "xnh"}]
    set n [expr {$side > 0 ? "xnl" : "xpl"}]
    padvia $x $pad($x,p_up)
    hwire metal2 $pad($x,p_up) $x [expr {-6.0 * $side}]
    via2 [expr {-6.0 * $side}] $pad($x,p_up)
    via2 [expr {-6.0 * $side}] $chtrack($p)
    vwire metal1 $x $chtrack($n) $pad($x,n_down)
    via1 $x $chtrack($n)
    via2 [expr {-4.95 * $side}] $chtrack([expr {$side > 0 ? "OUTP" : "OUTN"}])
    via2 [expr {-3.0 * $side}] $chtrack([expr {$side > 0 ? "xpl" : "xnl"}])
    via2 [expr {-1.0 * $side}] $chtrack([expr {$side > 0 ? "upn" : "dnn"}])
}

# supply rails, taps, straps and the well
foreach {y1 y2} [concat $rail(vss0) $rail(vss1) $rail(vss2)] {
    tap psubdiff psubdiffcont $xl $y1 $xr $y2
}
tap nsubdiff nsubdiffcont $xl [lindex $rail(vdd) 0] $xr [lindex $rail(vdd) 1]
area nwell [expr {$xl - 0.2}] [expr {$p1 - 0.55}] [expr {$xr + 0.2}] [expr {$p2 + 0.6}]
foreach x {-7.3 7.3} {
    vwire metal1 $x [lindex $rail(vss0) 0] [lindex $rail(vss1) 1] 0.2
    foreach y [list [mid $rail(vss1)] [mid $rail(vss2)]] {
        via1 $x $y
    }
    vwire metal2 $x [lindex $rail(vss1) 0] [lindex $rail(vss2) 1] 0.2
}

# ports
pin VDD metal1 0 [mid $rail(vdd)]
pin VSS metal1 0 [mid $rail(vss1)]
pin CK metal2 -4.5 $ch1(a)
pin OUTP metal3 -4.95 $chtrack(OUTP)
pin OUTN metal3 4.95 $chtrack(OUTN)
pin RDY metal3 0 $chtrack(upn)

select top cell
port renumber
gds write comparator.gds
quit -noprompt
